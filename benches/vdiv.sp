etagear_vdiv ratio, thin-oxide voltage and settling
* ----------------------------------------------------------------------------
* vdiv.sp   divider ratio, thin-oxide voltage and settling
* ----------------------------------------------------------------------------

.csparam vddc = {vdd}

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
vsup    vdd_src  0        {vdd}
rsup    vdd_src  vdd      1
vvin    vin_src  0        dc 3.6 pwl(0 3.6 1n 3.6)
rvin    vin_src  vin      0.2
vref    ref      0        1.000
rref    ref      inn      1k
vclk    clk_src  0        pulse(0 {vdd} 20n 100p 100p 79.9n 160n)
rclk    clk_src  clk      50

* selects, as the kit inverters that drive them
vsel7   sel7_src 0        pwl(0 {vdd} 300n {vdd} 300.1n 0)
vsel6   sel6_src 0        pwl(0 0 300n 0 300.1n {vdd})
vsel5   sel5_src 0        pwl(0 0 1n 0)
vsel4   sel4_src 0        pwl(0 0 1n 0)
vsel3   sel3_src 0        pwl(0 0 1n 0)
vsel2   sel2_src 0        pwl(0 0 1n 0)
vsel1   sel1_src 0        0
rsel7   sel7_src vsel7    1k
rsel6   sel6_src vsel6    1k
rsel5   sel5_src vsel5    1k
rsel4   sel4_src vsel4    1k
rsel3   sel3_src vsel3    1k
rsel2   sel2_src vsel2    1k
rsel1   sel1_src vsel1    1k

* ----------------------------------------------------------------------------
* Divider and the Vin comparator
* ----------------------------------------------------------------------------
xdut vin sense inn vrefs vsel7 vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 0 etagear_vdiv
xcmp sense vrefs clk vdd 0 0 0 q qb dp dn vdd 0 etagear_cmp

* the same comparator on ideal sources, for the trip point without kickback
eideal ideal 0 vin 0 0.303030
xcmpi ideal ref clk vdd 0 0 0 qi qbi dpi dni vdd 0 etagear_cmp
cdpi dpi 0  20f
cdni dni 0  20f
cqi  qi  0  10f
cqbi qbi 0  10f

cdp  dp  0  20f
cdn  dn  0  20f
cq   q   0  10f
cqb  qb  0  10f
.ic v(q)=0 v(qb)={vdd} v(qi)=0 v(qbi)={vdd}

.control
set num_threads=1
option noinit
save v(sense) v(q) v(qi) v(xdut.j1) v(xdut.j2) v(xdut.j3) v(xdut.j4) v(xdut.j5) v(xdut.j6) v(xdut.j7)

* ----------------------------------------------------------------------------
* Thin-oxide voltage at 3.6 V, vsel7 then vsel6
* ----------------------------------------------------------------------------
* At 3.6 V the logic holds the 1/3 ratio and reads only its falling
* threshold, so these two settings are the ones held there.
tran 100p 600n
let junctions = vecmax(v(xdut.j1))
let junctions = max(junctions, vecmax(v(xdut.j2)))
let junctions = max(junctions, vecmax(v(xdut.j3)))
let junctions = max(junctions, vecmax(v(xdut.j4)))
let junctions = max(junctions, vecmax(v(xdut.j5)))
let junctions = max(junctions, vecmax(v(xdut.j6)))
let junctions = max(junctions, vecmax(v(xdut.j7)))
meas tran sense_peak max v(sense) from=100n to=600n
meas tran sense_before avg v(sense) from=170n to=178n
meas tran sense_kick max v(sense) from=180n to=260n
let vmax_thin_v = max(junctions, sense_peak)
let kick_mv = (sense_kick - sense_before) * 1000
echo "vmax_thin_v = $&vmax_thin_v"
echo "kick_mv = $&kick_mv"


* ----------------------------------------------------------------------------
* Ratio at each threshold
* ----------------------------------------------------------------------------
* Operating points only, with the comparator precharged, so every setting
* reads the plain divider ratio. The closed switch against the leg above it
* is the drop across it over the drop across that leg.
alter vclk dc = 0
alter @vclk[pulse] = [ 0 0 20n 100p 100p 79.9n 160n ]
alter @vsel7[pwl] = [ 0 0 1n 0 ]
alter @vsel6[pwl] = [ 0 0 1n 0 ]
setplot const
compose thresholds values 2.180 2.210 2.500 2.725 2.755 3.125 3.270 3.300
let ratio_err_max_pct = 0
let ron_leg_max_pct = 0
let setting = 0
while setting lt 8
  let level = thresholds[setting]
  alter vvin dc = $&level
  alter @vvin[pwl] = [ 0 $&level 1n $&level ]
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel3 dc = 0
  alter vsel4 dc = 0
  alter vsel5 dc = 0
  alter vsel6 dc = 0
  alter vsel7 dc = 0
  if setting = 1
    alter vsel1 dc = vddc
  end
  if setting = 2
    alter vsel2 dc = vddc
  end
  if setting = 3
    alter vsel3 dc = vddc
  end
  if setting = 4
    alter vsel4 dc = vddc
  end
  if setting = 5
    alter vsel5 dc = vddc
  end
  if setting = 6
    alter vsel6 dc = vddc
  end
  if setting = 7
    alter vsel7 dc = vddc
  end
  op
  let error_pct = abs(v(sense) - 1.000) * 100
  set error_text = "$&error_pct"
  let switch_pct = 0
  if setting = 1
    let switch_pct = v(xdut.j1) / (v(sense) - v(xdut.j1)) * 100
  end
  if setting = 2
    let switch_pct = v(xdut.j2) / (v(sense) - v(xdut.j2)) * 100
  end
  if setting = 3
    let switch_pct = v(xdut.j3) / (v(sense) - v(xdut.j3)) * 100
  end
  if setting = 4
    let switch_pct = v(xdut.j4) / (v(sense) - v(xdut.j4)) * 100
  end
  if setting = 5
    let switch_pct = v(xdut.j5) / (v(sense) - v(xdut.j5)) * 100
  end
  if setting = 6
    let switch_pct = v(xdut.j6) / (v(sense) - v(xdut.j6)) * 100
  end
  if setting = 7
    let switch_pct = v(xdut.j7) / (v(sense) - v(xdut.j7)) * 100
  end
  set switch_text = "$&switch_pct"
  setplot const
  let ratio_err_max_pct = max(ratio_err_max_pct, $error_text)
  let ron_leg_max_pct = max(ron_leg_max_pct, $switch_text)
  destroy all
  let setting = setting + 1
end
echo "ratio_err_max_pct = $&ratio_err_max_pct"
echo "ron_leg_max_pct = $&ron_leg_max_pct"

* ----------------------------------------------------------------------------
* Trip point through the divider
* ----------------------------------------------------------------------------
* Vin rises by 1 mV a decision through the 3.300 V threshold, with the
* comparator clocked as the logic clocks it (two clocks in sixteen). The
* shift is what the kickback leaves after the reference leg has taken the
* same kick, against a second comparator on ideal sources. The trip is read
* to 1 mV, so the ramp takes a tighter reltol. At 1e-3 the shift moved by
* several millivolts with the time points, and some corners stopped in the
* solver at a decision.
option reltol=1e-4
alter vsel1 dc = 0
alter vsel2 dc = 0
alter vsel3 dc = 0
alter vsel4 dc = 0
alter vsel5 dc = 0
alter vsel6 dc = 0
alter vsel7 dc = vddc
alter @vsel7[pwl] = [ 0 $&vddc 1n $&vddc ]
alter @vclk[pulse] = [ 0 $&vddc 20n 100p 100p 19.9n 160n ]
alter @vvin[pwl] = [ 0 3.27 9.6u 3.33 ]
tran 200p 9.6u
let half = vddc / 2
meas tran trip_time when v(q)=$&half rise=1 td=100n
meas tran trip_time_ideal when v(qi)=$&half rise=1 td=100n
let trip_err_mv = (3.27 + trip_time / 9.6u * 0.06 - 3.300) * 1000
let kick_shift_mv = (trip_time - trip_time_ideal) / 9.6u * 0.06 * 1000
echo "trip_err_mv = $&trip_err_mv"
echo "kick_shift_mv = $&kick_shift_mv"
destroy all

* ----------------------------------------------------------------------------
* Settling after a select change
* ----------------------------------------------------------------------------
* At 2.75 V through the changes the logic makes there: tracking in 1/2
* (none, vsel4, vsel2), the step to 2/5 and tracking in it (vsel3, vsel7,
* vsel5), and a start-up scan (vsel6, vsel3, none). Each change comes 0.5 ns
* after the comparator clock falls, then 250 ns to the next. The band is
* 0.05 % of the final level, so the run takes a tighter reltol.
option reltol=1e-5
alter vvin dc = 2.75
alter @vvin[pwl] = [ 0 2.75 1n 2.75 ]
alter vsel1 dc = 0
alter @vsel5[pwl] = [ 0 0 1270.5n 0 1270.6n $&vddc 1520.5n $&vddc 1520.6n 0 ]
alter @vclk[pulse] = [ 0 $&vddc 15n 100p 100p 4.9n 250n ]
alter @vsel4[pwl] = [ 0 0 20.5n 0 20.6n $&vddc 270.5n $&vddc 270.6n 0 ]
alter @vsel2[pwl] = [ 0 0 270.5n 0 270.6n $&vddc 520.5n $&vddc 520.6n 0 ]
alter @vsel3[pwl] = [ 0 0 770.5n 0 770.6n $&vddc 1020.5n $&vddc 1020.6n 0 1520.5n 0 1520.6n $&vddc 1770.5n $&vddc 1770.6n 0 2020.5n 0 2020.6n $&vddc 2270.5n $&vddc 2270.6n 0 ]
alter @vsel7[pwl] = [ 0 0 1020.5n 0 1020.6n $&vddc 1270.5n $&vddc 1270.6n 0 ]
alter @vsel6[pwl] = [ 0 0 1770.5n 0 1770.6n $&vddc 2020.5n $&vddc 2020.6n 0 ]
tran 100p 2520n
compose changes values 20.5n 270.5n 520.5n 770.5n 1020.5n 1270.5n 1520.5n 1770.5n 2020.5n 2270.5n
let settle_ns = 0
let error_140ns_pct = 0
let change = 0
while change lt 10
  let start = changes[change]
  let final = mean(v(sense) * (time gt start + 200n) * (time lt start + 240n)) / mean((time gt start + 200n) * (time lt start + 240n))
  let tolerance = 0.0005 * final
  let outside = (abs(v(sense) - final) gt tolerance) * (time gt start) * (time lt start + 240n)
  let last_out = vecmax(outside * time)
  let settle_ns = max(settle_ns, (last_out - start) * 1e9)
  let at_140ns = abs(v(sense) - final) * (time gt start + 139.5n) * (time lt start + 140.5n)
  let error_140ns_pct = max(error_140ns_pct, vecmax(at_140ns) / final * 100)
  let change = change + 1
end
echo "settle_ns = $&settle_ns"
echo "error_140ns_pct = $&error_140ns_pct"
.endc

.end
