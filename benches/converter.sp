* etagear converter at 1 mA, 0.2 mA, a load step and 2 mA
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
.param vstart=1.0

* ----------------------------------------------------------------------------
* Load sequence
* ----------------------------------------------------------------------------
* 0.2 mA while the logic scans, 1 mA for the untrimmed error, 0.2 mA for
* 3.34 us, then a 10 ns step to 2 mA. The post-processing finds every window
* from this program. Light-load pulses come up to 0.75 us apart, so 3.2 us
* after settling holds at least three whole periods.

vprog iprog 0 pwl(0 0.2m 0.6u 0.2m 0.61u 1m 1.2u 1m 1.21u 0.2m 4.55u 0.2m 4.56u 2m 5.95u 2m)

* Looser tolerances than the configuration's, because the converter runs set
* CI's time. They took a quarter off a 0.8 us run of the walk at tt.
.options reltol=2e-3 vntol=1e-4 abstol=1e-9

.control
set num_threads=1
save v(vout) v(vin) v(vdd) i(vmvin) i(vmvdd) i(vmload) v(iprog) v(xdut.g1) v(xdut.xdrv.fire) v(ratio1) v(ratio0)
+ v(xdut.xpt.n1t) v(xdut.xpt.n1b) v(xdut.xpt.n2t) v(xdut.xpt.n2b) v(xdut.xpt.n3t) v(xdut.xpt.n3b)
tran 1n 5.95u
set wr_singlescale
set wr_vecnames
wrdata converter.txt v(vout) v(vin) v(vdd) i(vmvin) i(vmvdd) i(vmload) v(iprog) v(xdut.g1) v(xdut.xdrv.fire)
+ v(ratio1) v(ratio0)
+ v(xdut.xpt.n1t) v(xdut.xpt.n1b) v(xdut.xpt.n2t) v(xdut.xpt.n2b) v(xdut.xpt.n3t) v(xdut.xpt.n3b)
.endc
.end
