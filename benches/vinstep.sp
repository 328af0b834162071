* etagear ratio tracking while vin walks at 2 mA
* ----------------------------------------------------------------------------
* vinstep.sp   vin 3.0, 2.4, 3.0, 3.4 then 2.0 V at 2 mA
* ----------------------------------------------------------------------------

.include $ROOT/spice/etagear.spice
.include $ROOT/spice/etagear_logic_cosim.spice
.model ratio_sel_cosim d_cosim simulation="$ROOT/build/rtl/ratio_sel_cosim.so" delay=10p
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/steady_state.spice

* ----------------------------------------------------------------------------
* Input walk and load
* ----------------------------------------------------------------------------
* The walk replaces the corner's input and starts in 2/5 at 3.0 V, so its
* first step is the fall from 3.0 to 2.4 V. The post-processing finds the
* dwells from vsrc and judges each from its step plus a settling time.

.param vinit=3.0
.param vstart=1.0
vrefsrc vref_s 0 1.000
vsrc vsrc 0 pwl(0 3.0 1.15u 3.0 1.2u 2.4 2.35u 2.4 2.4u 3.0 3.7u 3.0 3.75u 3.4 5.05u 3.4 5.1u 2.0 6.0u 2.0)
vprog iprog 0 pwl(0 0.2m 0.6u 0.2m 0.61u 2m 6.0u 2m)

* The walk keeps the configuration's reltol. With 2e-3 it stopped in the
* solver at n1b at tt while the ground switches were half closed; later
* stops fell at the same instants with 5e-4, 1e-3 and 2e-3 alike.
.options vntol=1e-4 abstol=1e-9

.control
set num_threads=1
save v(vout) v(vin) v(vsrc) v(vdd) i(vmload) v(ratio1) v(ratio0)
+ v(xdut.xpt.n1t) v(xdut.xpt.n1b) v(xdut.xpt.n2t) v(xdut.xpt.n2b) v(xdut.xpt.n3t) v(xdut.xpt.n3b)
tran 1n 6.0u
set wr_singlescale
set wr_vecnames
wrdata vinstep.txt v(vout) v(vin) v(vsrc) v(vdd) i(vmload) v(ratio1) v(ratio0)
+ v(xdut.xpt.n1t) v(xdut.xpt.n1b) v(xdut.xpt.n2t) v(xdut.xpt.n2b) v(xdut.xpt.n3t) v(xdut.xpt.n3b)
.endc
.end
