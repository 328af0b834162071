* etagear supply split at 2 mA
* ----------------------------------------------------------------------------
* losses.sp   current of every block from vin, vdd, vdbl and vtri
* ----------------------------------------------------------------------------
* The top level with a zero-volt probe in each block's supply pins
* (etagear_probed.spice) is written into the run folder before this deck runs.

.include etagear_probed.spice
.include $ROOT/spice/etagear_logic_cosim.spice
.model ratio_sel_cosim d_cosim simulation="$ROOT/build/rtl/ratio_sel_cosim.so" delay=10p
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/steady_state.spice

vsrc vsrc 0 {vin}
vrefsrc vref_s 0 1.000
.param vinit={vin}
.param vstart=1.0
vprog iprog 0 pwl(0 0.2m 0.6u 0.2m 0.61u 2m 2.1u 2m)

.options reltol=2e-3 vntol=1e-4 abstol=1e-9

.control
set num_threads=1
save v(vout) v(vin) v(vdd) v(xdut.vdbl) v(xdut.vtri) i(vmvin) i(vmvdd) i(vmload) v(xdut.g1)
+ v(xdut.xdrv.fire) v(ratio1) v(ratio0) PROBES
tran 1n 2.1u
set wr_singlescale
set wr_vecnames
wrdata losses.txt v(vout) v(vin) v(vdd) v(xdut.vdbl) v(xdut.vtri) i(vmvin) i(vmvdd) i(vmload) v(xdut.g1)
+ v(xdut.xdrv.fire) v(ratio1) v(ratio0) PROBES
.endc
.end
