* etagear held off: the DC state with en low
* ----------------------------------------------------------------------------
* idle.sp   gate-drive rails before enable
* ----------------------------------------------------------------------------
* The converter's own operating point with en held low and no initial
* condition, the state of a disabled part. vtri must not sit below vdbl
* here, because the box of the vtri stage's NMOS has its p-well on vdbl and
* its deep n-well on vtri.

.include $ROOT/spice/etagear.spice
.include $ROOT/spice/etagear_logic_cosim.spice
.model ratio_sel_cosim d_cosim simulation="$ROOT/build/rtl/ratio_sel_cosim.so" delay=10p
.include $ROOT/benches/include/supplies.spice

vsrc vsrc 0 {vin}
vrefsrc vref_s 0 1.000
vprog iprog 0 0.2m

* 10 Gohm from every node to ground (0.1 nA at 1 V), because the flying
* capacitors, bootstrap rails and pump plates have no DC path of their own.
.options rshunt=1e10

* vtri and vdbl are guided to vdd, where a part powered up with en low finds
* them. Without the guide the solver at ss_cold can land on a point that is
* no DC state, and a transient from it throws vtri to -0.71 V in 2 ps. A
* nodeset is let go before the solution, so a rail that nothing holds still
* settles where its leakage leaves it.
.nodeset v(xdut.vtri)={vdd} v(xdut.vdbl)={vdd}

.control
set num_threads=1
op
let vtri_idle = v(xdut.vtri)
let vdbl_idle = v(xdut.vdbl)
let vtri_over_vdbl = vtri_idle - vdbl_idle
echo "vtri_over_vdbl_v = $&vtri_over_vdbl"
echo "vdbl_idle_v = $&vdbl_idle"
echo "vtri_idle_v = $&vtri_idle"
.endc
.end
