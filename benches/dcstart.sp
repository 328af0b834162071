* etagear start-up from enable out of its DC state with en held low, at 0.2 mA
* ----------------------------------------------------------------------------
* dcstart.sp   vout and vdbl from enable, out of the converter's own DC state
* ----------------------------------------------------------------------------
* The run starts from the operating point with en low and no initial
* condition, and en rises at 20 ns. vtri and vdbl start where their holds
* keep them, the pump and flying capacitors where their leakage leaves them.

.include $ROOT/spice/etagear.spice
.include $ROOT/spice/etagear_logic_cosim.spice
.model ratio_sel_cosim d_cosim simulation="$ROOT/build/rtl/ratio_sel_cosim.so" delay=10p
.include $ROOT/benches/include/supplies.spice

vsrc vsrc 0 {vin}
vrefsrc vref_s 0 1.000
vprog iprog 0 0.2m

.include $ROOT/benches/include/dc_state.spice

* Looser tolerances than the configuration's, because the converter runs set
* CI's time. They took a quarter off a 0.8 us run of the walk at tt.
.options reltol=2e-3 vntol=1e-4 abstol=1e-9

.control
set num_threads=1
save v(vout) v(xdut.vdbl) v(vdd) v(xdut.xdrv.fire) v(en) v(xdut.vtri) v(xdut.xpt.b1t) v(xdut.xpt.n1t)
+ v(xdut.xpt.b2t) v(xdut.xpt.n2t) v(xdut.xpt.b1b) v(xdut.xpt.n1b) v(ratio1) v(ratio0)
tran 1n 4.5u
set wr_singlescale
set wr_vecnames
wrdata dcstart.txt v(vout) v(xdut.vdbl) v(vdd) v(xdut.xdrv.fire) v(en) v(xdut.vtri) v(xdut.xpt.b1t)
+ v(xdut.xpt.n1t) v(xdut.xpt.b2t) v(xdut.xpt.n2t) v(xdut.xpt.b1b) v(xdut.xpt.n1b) v(ratio1) v(ratio0)
.endc
.end
