* etagear zero-load supply current at 2.4 V
* ----------------------------------------------------------------------------
* quiescent.sp   steady currents, output leakage and one pulse
* ----------------------------------------------------------------------------
* The reference steps up by 8 mV at 1.8 us to draw exactly the pulses that
* the leakage would call for, and the pulse term scales their charge. The
* logic's own current is added from its gate-level run (logic_current.sp).

.include $ROOT/spice/etagear.spice
.include $ROOT/spice/etagear_logic_cosim.spice
.model ratio_sel_cosim d_cosim simulation="$ROOT/build/rtl/ratio_sel_cosim.so" delay=10p
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/steady_state.spice

vsrc vsrc 0 {vin}
.param vinit={vin}
.param vstart=1.004
vprog iprog 0 0
* The reference steps 16 mV above Vout to force pulses. The Vout comparator's
* threshold sits up to 6 mV off vref at code 8, so an 8 mV step fired none.
vrefsrc vref_s 0 pwl(0 1.000 1.8u 1.000 1.81u 1.020 2.4u 1.020)

* Looser tolerances than the configuration's, because the converter runs set
* CI's time. They took a quarter off a 0.8 us run of the walk at tt.
.options reltol=2e-3 vntol=1e-4 abstol=1e-9

.control
set num_threads=1
save v(vout) v(vin) v(vdd) i(vmvin) i(vmvdd) v(xdut.g1)
tran 1n 2.4u
set wr_singlescale
set wr_vecnames
wrdata quiescent.txt v(vout) v(vin) v(vdd) i(vmvin) i(vmvdd) v(xdut.g1)
.endc
.end
