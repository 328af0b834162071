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

.include $ROOT/benches/include/dc_state.spice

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
