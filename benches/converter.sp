* etagear converter at 0.2 mA, a load step and 2 mA
* ----------------------------------------------------------------------------
* converter.sp   regulation, ripple, load step and efficiency
* ----------------------------------------------------------------------------

.include $ROOT/spice/etagear.spice
.include $ROOT/spice/etagear_logic_cosim.spice
.model ratio_sel_cosim d_cosim simulation="$ROOT/build/rtl/ratio_sel_cosim.so" delay=10p
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/steady_state.spice

vsrc vsrc 0 {vin}
vrefsrc vref_s 0 1.000
.param vinit={vin}

* ----------------------------------------------------------------------------
* Load: 0.2 mA while the logic scans, 1 mA (untrimmed error), 0.2 mA, step to 2 mA at 1.8 us
* ----------------------------------------------------------------------------

cload vout 0 2n
vmload vout vout_l 0
iload vout_l 0 pwl(0 0.2m 0.6u 0.2m 0.61u 1m 1.0u 1m 1.01u 0.2m 1.8u 0.2m 1.81u 2m 3.05u 2m)

.control
set num_threads=1
save v(vout) v(vin) v(vdd) i(vmvin) i(vmvdd) i(vmload) v(xdut.g1) v(xdut.xdrv.fire) v(ratio1) v(ratio0)
tran 1n 3.05u
set wr_singlescale
set wr_vecnames
wrdata converter.txt v(vout) v(vin) v(vdd) i(vmvin) i(vmvdd) i(vmload) v(xdut.g1) v(xdut.xdrv.fire) v(ratio1) v(ratio0)
.endc
.end
