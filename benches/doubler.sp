etagear_dbl rails under load, ripple, feed and rise time
* ----------------------------------------------------------------------------
* doubler.sp   vdbl and vtri under pulsed load
* ----------------------------------------------------------------------------

.csparam vddc = {vdd}

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* en rises at 100 ns and vout steps from 0 to 1 V at 200 ns. The loads start
* with en. Figures come from the last 200 ns of the 2 us run.
.param ten   = 100n
.param tstep = 200n
.ic v(vdbl)={vdd} v(vtri)={vdd} v(xdbl.top_a)={vdd} v(xdbl.top_b)=0 v(xdbl.boost_a)={vdd} v(xdbl.boost_b)=0
.ic v(xdbl.top_c)={vdd} v(xdbl.top_d)={vdd} v(xdbl.boost_c)={vdd} v(xdbl.boost_d)={vdd}

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
vsup    vdd_src  0        {vdd}
rsup    vdd_src  vdd      1
vvout   vout_src 0        pwl(0 0 {tstep} 0 {tstep + 1n} 1.0)
rvout   vout_src vout     1
cvout   vout     0        5n
vclk    clk_src  0        pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk    clk_src  clk      50
ven     en_src   0        pwl(0 0 {ten} 0 {ten + 0.1n} {vdd})
ren     en_src   en       1k

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* vdbl: 4 pC every 40 ns (100 uA), vtri: 6 pC every 40 ns (150 uA), in the
* first nanoseconds of a clock cycle like the switch drives they stand for.
idbl    vdbl     0        pulse(0 2m {ten + 1.2n} 200p 200p 1.8n 40n)
itri    vtri     0        pulse(0 3m {ten + 1.2n} 200p 200p 1.8n 40n)

xdbl vout vdbl vtri clk en vdd 0 etagear_dbl

.control
set num_threads=1
save v(vdbl) v(vtri) v(vout) i(vsup) i(vvout)
tran 100p 2u

* ----------------------------------------------------------------------------
* Feed with en low
* ----------------------------------------------------------------------------
let held = -1
meas tran held avg v(vdbl) from=50n to=100n
if held > 0
  echo "vdbl_en_low_v = $&held"
end

* ----------------------------------------------------------------------------
* Rise after the vout step
* ----------------------------------------------------------------------------
let reached = -1
meas tran reached when v(vdbl)=1.8 rise=1 td=200n
if reached > 200e-9
  let rise_ns = (reached - 200e-9) * 1e9
  echo "vdbl_rise_ns = $&rise_ns"
end

* ----------------------------------------------------------------------------
* Rails under load, last 200 ns
* ----------------------------------------------------------------------------
let dbl = -1
let tri = -1
let swing = -1
meas tran dbl avg v(vdbl) from=1.8u to=2u
meas tran tri avg v(vtri) from=1.8u to=2u
meas tran swing pp v(vdbl) from=1.8u to=2u
if dbl > 0
  echo "vdbl_v = $&dbl"
end
if tri > 0
  echo "vtri_v = $&tri"
end
if swing ge 0
  let ripple_mv = swing * 1e3
  echo "vdbl_ripple_mv = $&ripple_mv"
end
.endc
