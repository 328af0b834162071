etagear_drv non-overlap, pattern change, delay and energy
* ----------------------------------------------------------------------------
* nonoverlap.sp   switch driver gap, overlap, delay and energy
* ----------------------------------------------------------------------------

.csparam vddc = {vdd}

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Clock edge k is at 10k + 1.05 ns. The logic moves its outputs 0.2 ns after
* an edge: reset pattern until edge 4, then 1/2 with hold low after edge 6.
* Edges 6 to 16 are idle. Hold rises after edge 47, the 2/5 pattern follows
* after edge 49 and hold falls after edge 50. A second hold (edges 65 to 68)
* switches to half pulses. Cycle 74 has only a late decision, 3 ns after clk.
.param tpat = 491.2n

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
vsup    vdd      0        {vdd}
vlog    vlogic   0        {vdd}
vdbls   vdbl_src 0        2.2
rdbl    vdbl_src vdbl_c   10
cdbl    vdbl_c   0        100p
vdblp   vdbl_c   vdbl     0
vclk    clk_src  0        pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk    clk_src  clk      50
ven     en_src   0        pwl(0 0 20n 0 20.1n {vdd})
ren     en_src   en       1k

* ----------------------------------------------------------------------------
* Comparator decision
* ----------------------------------------------------------------------------
* dp rises 0.6 ns after clk on requested cycles and falls with clk.
vreq    req      0        pulse(0 {vdd} 1.65n 100p 100p 4.4n 10n)
vreql   reql     0        pulse(0 {vdd} 4.05n 100p 100p 2.0n 10n)
vsel    sel      0        pwl(0 0 159n 0 159.1n 1 399n 1 399.1n 0 419n 0 419.1n 1
+                             649n 1 649.1n 0 679n 0 679.1n 1 729n 1 729.1n 0
+                             759n 0 759.1n 1 799n 1 799.1n 0)
vsell   sell     0        pwl(0 0 739n 0 739.1n 1 749n 1 749.1n 0)
bdp     dp_src   0        v = v(req) * v(sel) + v(reql) * v(sell)
rdp     dp_src   dp       1k

* ----------------------------------------------------------------------------
* Ratio logic outputs
* ----------------------------------------------------------------------------
* Each output is a kit inverter, as in the logic. Values: reset, 1/2, 2/5.
.subckt bit out supply r=0 a=0 b=0
vin in 0 pwl(0 {vdd * (1 - r)} 41.2n {vdd * (1 - r)} 41.3n {vdd * (1 - a)}
+            491.2n {vdd * (1 - a)} 491.3n {vdd * (1 - b)})
xinv out in supply 0 sg13g2_inv_1
.ends

vhold   hold_in  0        pwl(0 0 61.2n 0 61.3n {vdd} 471.2n {vdd} 471.3n 0
+                             501.2n 0 501.3n {vdd} 651.2n {vdd} 651.3n 0
+                             681.2n 0 681.3n {vdd})
xhold   hold     hold_in  vlogic 0 sg13g2_inv_1
vhalf   half_in  0        pwl(0 {vdd} 671.2n {vdd} 671.3n 0)
xhalf   half     half_in  vlogic 0 sg13g2_inv_1

*        bit          supply  r  a  b
xp1_3    p1_3  vlogic bit r=1 a=0 b=0
xp2_3    p2_3  vlogic bit r=1 a=1 b=1
xp1_4    p1_4  vlogic bit r=0 a=1 b=0
xp2_4    p2_4  vlogic bit r=0 a=1 b=1
xp1_5    p1_5  vlogic bit r=0 a=0 b=1
xp2_5    p2_5  vlogic bit r=0 a=1 b=0
xp1_6    p1_6  vlogic bit r=1 a=0 b=0
xp2_6    p2_6  vlogic bit r=1 a=1 b=0
xp1_7    p1_7  vlogic bit r=0 a=1 b=0
xp2_7    p2_7  vlogic bit r=0 a=0 b=1
xp1_8    p1_8  vlogic bit r=0 a=1 b=0
xp2_8    p2_8  vlogic bit r=0 a=1 b=1
xp1_10   p1_10 vlogic bit r=1 a=0 b=1
xp2_10   p2_10 vlogic bit r=1 a=0 b=0
xp2_12   p2_12 vlogic bit r=0 a=0 b=0

* ----------------------------------------------------------------------------
* Driver and its loads
* ----------------------------------------------------------------------------
xdrv clk en dp hold half p1_3 p2_3 p1_4 p2_4 p1_5 p2_5 p1_6 p2_6 p1_7 p2_7
+    p1_8 p2_8 p1_10 p2_10 p2_12 g1 g1n g3 g4 g4n g5 g5n g6 g7 g7n g8 g8n
+    g10 g10n g11 g12 pump clkc vdd vdbl 0 etagear_drv

* level-shifter coupling caps at vdbl levels, thin-oxide S3, S6 and S11 at
* vdd levels, thick-oxide S12 at vdbl levels
cg1    g1    0  0.5p
cg1n   g1n   0  0.5p
cg3    g3    0  0.4p
cg4    g4    0  0.5p
cg4n   g4n   0  0.5p
cg5    g5    0  0.5p
cg5n   g5n   0  0.5p
cg6    g6    0  0.4p
cg7    g7    0  0.5p
cg7n   g7n   0  0.5p
cg8    g8    0  0.5p
cg8n   g8n   0  0.5p
cg10   g10   0  0.5p
cg10n  g10n  0  0.5p
cg11   g11   0  0.6p
cg12   g12   0  1.5p
cpump  pump  0  250f
cclkc  clkc  0  20f

.control
set num_threads=1
save v(g1) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g10) v(g11) v(g12) v(dp) v(vdbl)
save i(vsup) i(vdblp) v(xdrv.fire)
tran 100p 810n
let vh = 1.1
let vl = vddc / 2
let tpat = 491.2e-9

* ----------------------------------------------------------------------------
* Channel states
* ----------------------------------------------------------------------------
* Gates at vdbl levels count as closed above 1.1 V, and the thin-oxide
* ground switches (S3, S6, S11) above half of vdd.
let on1 = v(g1) gt vh
let on3 = v(g3) gt vl
let on4 = v(g4) gt vh
let on5 = v(g5) gt vh
let on6 = v(g6) gt vl
let on7 = v(g7) gt vh
let on8 = v(g8) gt vh
let on10 = v(g10) gt vh
let on11 = v(g11) gt vl
let on12 = v(g12) gt vh

* pulsed channels of each phase, 1/2 before the change and 2/5 after it
let before = time lt tpat
let after = 1 - before
let ph1a = on1 or on7
let ph2a = on3 or on5 or on6
let ph1b = on1 or on5 or on10 or on11
let ph2b = on3 or on4 or on7 or on8
let ph1 = before * ph1a + after * ph1b
let ph2 = before * ph2a + after * ph2b
let phany = (ph1 + ph2) gt 0.5

* the same phases as analog levels, each gate over its own threshold, so
* that edges interpolate between samples
let n1 = v(g1) / vh
let n3 = v(g3) / vl
let n4 = v(g4) / vh
let n5 = v(g5) / vh
let n6 = v(g6) / vl
let n7 = v(g7) / vh
let n8 = v(g8) / vh
let n10 = v(g10) / vh
let n11 = v(g11) / vl
let m17 = 0.5 * (n1 + n7 + abs(n1 - n7))
let m35 = 0.5 * (n3 + n5 + abs(n3 - n5))
let m356 = 0.5 * (m35 + n6 + abs(m35 - n6))
let m15 = 0.5 * (n1 + n5 + abs(n1 - n5))
let m1011 = 0.5 * (n10 + n11 + abs(n10 - n11))
let m151011 = 0.5 * (m15 + m1011 + abs(m15 - m1011))
let m34 = 0.5 * (n3 + n4 + abs(n3 - n4))
let m78 = 0.5 * (n7 + n8 + abs(n7 - n8))
let m3478 = 0.5 * (m34 + m78 + abs(m34 - m78))
let level1 = before * m17 + after * m151011
let level2 = before * m356 + after * m3478

* ----------------------------------------------------------------------------
* Gap between phases
* ----------------------------------------------------------------------------
* Each fall of one phase is paired with the next rise of the other. Counts
* come from the vectors, so no measurement runs past the last edge.
let points = length(time)
let high1 = level1 gt 1
let high2 = level2 gt 1
let early1 = high1[0, points - 2]
let late1 = high1[1, points - 1]
let early2 = high2[0, points - 2]
let late2 = high2[1, points - 1]
let falls1 = floor(mean(early1 gt late1) * (points - 1) + 0.5)
let falls2 = floor(mean(early2 gt late2) * (points - 1) + 0.5)

* Each rise is interpolated from the samples around it, because meas with
* td= returned -inf on a rise one sample after td. A rise that straddles
* the fall gives a negative gap.
let t_early = time[0, points - 2]
let t_late = time[1, points - 1]
let up1 = late1 gt early1
let up2 = late2 gt early2
let before1 = level1[0, points - 2]
let after1 = level1[1, points - 1]
let before2 = level2[0, points - 2]
let after2 = level2[1, points - 1]
let gap = 1
let count = 0
let edge = 1
while edge le falls1
  let tfall = -1
  meas tran tfall when level1=1 fall=$&edge
  if tfall > 0
    let pick = (t_late gt tfall) * up2
    let t_first = vecmin(t_late + 1 - pick)
    if t_first < 1
      let step = pick * (t_late lt t_first + 1e-15)
      let t_lo = vecmax(t_early * step)
      let t_hi = vecmax(t_late * step)
      let v_lo = vecmax(before2 * step)
      let v_hi = vecmax(after2 * step)
      let trise = t_lo + (t_hi - t_lo) * (1 - v_lo) / (v_hi - v_lo)
      if trise - tfall < gap
        let gap = trise - tfall
      end
      let count = count + 1
    end
  end
  let edge = edge + 1
end
let edge = 1
while edge le falls2
  let tfall = -1
  meas tran tfall when level2=1 fall=$&edge
  if tfall > 0
    let pick = (t_late gt tfall) * up1
    let t_first = vecmin(t_late + 1 - pick)
    if t_first < 1
      let step = pick * (t_late lt t_first + 1e-15)
      let t_lo = vecmax(t_early * step)
      let t_hi = vecmax(t_late * step)
      let v_lo = vecmax(before1 * step)
      let v_hi = vecmax(after1 * step)
      let trise = t_lo + (t_hi - t_lo) * (1 - v_lo) / (v_hi - v_lo)
      if trise - tfall < gap
        let gap = trise - tfall
      end
      let count = count + 1
    end
  end
  let edge = edge + 1
end
echo "phase_changes = $&count"
if count > 20
  let gap_ns = gap * 1e9
  echo "gap_min_ns = $&gap_ns"
end

* ----------------------------------------------------------------------------
* Overlap on shared nodes
* ----------------------------------------------------------------------------
* A pair of channels that share a node may be closed together only where a
* pattern closes both in the same phase. Around a change either pattern's
* rule applies, so only a channel turning on against one turning off counts.
let seg_r = time lt 41.2e-9
let seg_ra = (time ge 41.2e-9) and (time lt 61.2e-9)
let seg_a = (time ge 61.2e-9) and (time lt tpat)
let seg_ab = (time ge tpat) and (time lt 501.2e-9)
let seg_b = time ge 501.2e-9
let bad_r = 1 - seg_r - seg_ra
let bad_a = 1 - seg_ra - seg_a - seg_ab
let bad_b = 1 - seg_ab - seg_b
let bad_ab = 1 - seg_ra - seg_a - seg_ab - seg_b
let bad_none = time ge 0
let cross = on1 * on3 * bad_r
let cross = cross + on1 * on4 * bad_a
let cross = cross + on1 * on5 * bad_b
let cross = cross + on1 * on7 * bad_a
let cross = cross + on1 * on12 * bad_none
let cross = cross + on3 * on12 * bad_none
let cross = cross + on4 * on5 * bad_a
let cross = cross + on4 * on8 * bad_ab
let cross = cross + on5 * on7 * bad_none
let cross = cross + on5 * on8 * bad_a
let cross = cross + on6 * on7 * bad_none
let cross = cross + on6 * on8 * bad_a
let cross = cross + on6 * on10 * bad_r
let cross = cross + on6 * on12 * bad_none
let cross = cross + on7 * on8 * bad_ab
let cross = cross + on7 * on10 * bad_none
let cross = cross + on7 * on12 * bad_none
let cross = cross + on8 * on10 * bad_none
let cross = cross + on8 * on11 * bad_none
let cross = cross + on8 * on12 * bad_none
let cross = cross + on10 * on12 * bad_none
let conflict = cross gt 0.5
let overlap = -1
meas tran overlap integ conflict from=30n to=810n
if overlap ge 0
  let overlap_ns = overlap * 1e9
  echo "overlap_max_ns = $&overlap_ns"
end

* ----------------------------------------------------------------------------
* Channels that pulse
* ----------------------------------------------------------------------------
* A level shifter that loses to its gating cell leaves its channel stuck and
* still passes both rows above. Every channel of the pattern must close at
* least five times in cycles 18 to 37 (1/2) and 52 to 63 (2/5).
let window12 = (time ge 181.05e-9) and (time lt 381.05e-9)
let window25 = (time ge 521.05e-9) and (time lt 641.05e-9)
let mask12 = window12[1, points - 1]
let mask25 = window25[1, points - 1]
let stuck = 0
foreach channel 1 3 4 5 6 7 8
  let closes = -1
  let state = on$channel
  let present = state[1, points - 1]
  let previous = state[0, points - 2]
  let closes = floor(mean((present gt previous) * mask12) * (points - 1) + 0.5)
  if closes < 5
    let stuck = stuck + 1
  end
end
foreach channel 1 3 4 5 7 8 10 11
  let closes = -1
  let state = on$channel
  let present = state[1, points - 1]
  let previous = state[0, points - 2]
  let closes = floor(mean((present gt previous) * mask25) * (points - 1) + 0.5)
  if closes < 5
    let stuck = stuck + 1
  end
end
echo "stuck_channels = $&stuck"

* ----------------------------------------------------------------------------
* First phase after hold
* ----------------------------------------------------------------------------
let first = 2
let fails = 0
foreach tfree 61.2e-9 501.2e-9 681.2e-9
  let t1 = -1
  let t2 = -1
  meas tran t1 when ph1=0.5 rise=1 td=$tfree
  meas tran t2 when ph2=0.5 rise=1 td=$tfree
  if t2 < 0
    let fails = fails + 1
  else
    if t1 > 0
      if t1 < t2
        let first = 1
      end
    end
  end
end
if fails = 0
  echo "first_phase_after_hold = $&first"
end

* ----------------------------------------------------------------------------
* Ground switches open last
* ----------------------------------------------------------------------------
* The power train's level shifters delay the floating switches by 0.4 to
* 0.6 ns, so a ground gate must fall at least 0.6 ns after the last floating
* gate of its phase. Three pulses of each case: 1/2 phase 2, 2/5 phase 1 and
* 2/5 phase 2.
let float2a = on4 or on5 or on8
let ground2a = on3 and on6
let float1b = on1 or on5 or on10
let ground1b = on11
let float2b = on4 or on7 or on8
let ground2b = on3
let lag = 1
let lags = 0
foreach case 2a 2a 2a 1b 1b 1b 2b 2b 2b
  let tstart = 181.05e-9 + 40e-9 * (lags % 3)
  if lags ge 3
    let tstart = tstart + 340e-9
  end
  let tground = -1
  let tfloat = -1
  meas tran tground when ground$case=0.5 fall=1 td=$&tstart
  if tground > 0
    let tback = tground - 4e-9
    meas tran tfloat when float$case=0.5 fall=1 td=$&tback
    if tfloat > 0
      if tground - tfloat < lag
        let lag = tground - tfloat
      end
      let lags = lags + 1
    end
  end
end
if lags = 9
  let lag_ns = lag * 1e9
  echo "ground_lag_ns = $&lag_ns"
end

* ----------------------------------------------------------------------------
* Delay, pulse widths and the late decision
* ----------------------------------------------------------------------------
let tdp = -1
let tgate = -1
meas tran tdp when v(dp)=vddc/2 rise=1 td=150n
meas tran tgate when phany=0.5 rise=1 td=150n
if tdp > 0
  if tgate > tdp
    let delay_ns = (tgate - tdp) * 1e9
    echo "dp_to_gate_ns = $&delay_ns"
  end
end

let tup = -1
let tdown = -1
meas tran tup when v(g1)=vh rise=1 td=300n
if tup > 0
  meas tran tdown when v(g1)=vh fall=1 td=$&tup
  if tdown > tup
    let full_ns = (tdown - tup) * 1e9
    echo "conduct_full_ns = $&full_ns"
  end
end
let tup = -1
let tdown = -1
meas tran tup when v(g1)=vh rise=1 td=690n
if tup > 0
  meas tran tdown when v(g1)=vh fall=1 td=$&tup
  if tdown > tup
    let half_ns = (tdown - tup) * 1e9
    echo "conduct_half_ns = $&half_ns"
  end
end

let late = -1
meas tran late max phany from=741.1n to=751n
if late ge 0
  echo "late_pulses = $&late"
end

* ----------------------------------------------------------------------------
* Idle current and energy per pulse
* ----------------------------------------------------------------------------
let idle = 1
meas tran idle avg i(vsup) from=71.05n to=161.05n
if idle < 0
  let idle_ua = -idle * 1e6
  echo "idle_ua = $&idle_ua"
end

* cycles 18 to 37: twenty pulses, ten of each phase
let power_vdd = -vddc * i(vsup)
let power_vdbl = v(vdbl) * i(vdblp)
let energy_vdd = -1
let energy_vdbl = -1
meas tran energy_vdd integ power_vdd from=181.05n to=381.05n
meas tran energy_vdbl integ power_vdbl from=181.05n to=381.05n
if energy_vdd > 0
  if energy_vdbl > 0
    let e_vdd_pj = energy_vdd / 20 * 1e12
    let e_vdbl_pj = energy_vdbl / 20 * 1e12
    let e_pulse_pj = e_vdd_pj + e_vdbl_pj
    echo "e_vdd_pj = $&e_vdd_pj"
    echo "e_vdbl_pj = $&e_vdbl_pj"
    echo "e_pulse_pj = $&e_pulse_pj"
  end
end
.endc
.end
