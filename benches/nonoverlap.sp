etagear_drv non-overlap at the power switches, pattern change and energy
* ----------------------------------------------------------------------------
* nonoverlap.sp   switch gap, overlap, delay and energy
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
* From 812 ns the bench replays start-up: full pulses again, vdbl down to
* 0.95 V and a pulse requested on edges 83 to 106 with dp 0.3 ns after clk.
.param tpat = 491.2n

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
vsup    vdd      0        {vdd}
vlog    vlogic   0        {vdd}

* vdbl and vtri at the doubler's loaded levels of each corner, then vdbl at
* its start-up level, where vout is still low
vdbls   vdbl_src 0        pwl(0 {vdd + 0.9} 812n {vdd + 0.9} 816n 0.95)
rdbl    vdbl_src vdbl_c   10
cdbl    vdbl_c   0        100p
vdblp   vdbl_c   vdbl     0
vtris   vtri_src 0        {2 * vdd + 0.75}
rtri    vtri_src vtri_c   10
ctri    vtri_c   0        15p
vtrip   vtri_c   vtri     0

* input 2.4 V in 1/2, 2.8 V in 2/5, through 0.2 ohm and 1 nH
vvin    vin_src  0        pwl(0 2.4 440n 2.4 480n 2.8)
rvin    vin_src  vin_l    0.2
lvin    vin_l    vin      1n

* output held at 1.0 V with the on-chip and load capacitance
vvout   vout_src 0        1.0
rvout   vout_src vout     1
cvout   vout     0        5n
vclk    clk_src  0        pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk    clk_src  clk      50
ven     en_src   0        pwl(0 0 20n 0 20.1n {vdd})
ren     en_src   en       1k

* ----------------------------------------------------------------------------
* Comparator decision
* ----------------------------------------------------------------------------
* dp rises 0.6 ns after clk on requested cycles and falls with clk. In the
* start-up run it rises 0.3 ns after clk, before the set window opens, as the
* comparator's does with a large overdrive at a fast corner.
vreq    req      0        pulse(0 {vdd} 1.65n 100p 100p 4.4n 10n)
vreqs   reqs     0        pulse(0 {vdd} 1.3n 100p 100p 4.75n 10n)
vreql   reql     0        pulse(0 {vdd} 4.05n 100p 100p 2.0n 10n)
vsel    sel      0        pwl(0 0 159n 0 159.1n 1 399n 1 399.1n 0 419n 0 419.1n 1
+                             649n 1 649.1n 0 679n 0 679.1n 1 729n 1 729.1n 0
+                             759n 0 759.1n 1 799n 1 799.1n 0)
vsell   sell     0        pwl(0 0 739n 0 739.1n 1 749n 1 749.1n 0)
vsels   sels     0        pwl(0 0 829n 0 829.1n 1 1069n 1 1069.1n 0)
bdp     dp_src   0        v = v(req) * v(sel) + v(reql) * v(sell) + v(reqs) * v(sels)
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
vhalf   half_in  0        pwl(0 {vdd} 671.2n {vdd} 671.3n 0 811.2n 0 811.3n {vdd})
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
* Driver and power train
* ----------------------------------------------------------------------------
xdrv clk en dp hold half p1_3 p2_3 p1_4 p2_4 p1_5 p2_5 p1_6 p2_6 p1_7 p2_7
+    p1_8 p2_8 p1_10 p2_10 p2_12 g1 g1n g3 g4 g4n g5 g5n g6 g7 g7n g8 g8n
+    g10 g10n g11 g12 pump clkc vdd vdbl 0 etagear_drv
cpump   pump     0        250f
xpt  vin vout vdbl vtri 0 g1 g1n g3 g4 g4n g5 g5n g6 g7 g7n g8 g8n g10 g10n
+    g11 g12 etagear_pt

* comparator clock load
cclkc   clkc     0        20f

* Start from the 1/2 levels at 1.0 V: C1, C2 and C3 hold 1 V with their
* bottom plates on vss, rails one vdbl step above their node.
.ic v(xpt.n1t)=1 v(xpt.n1b)=0 v(xpt.n2t)=1 v(xpt.n2b)=0 v(xpt.n3t)=1 v(xpt.n3b)=0
+   v(xpt.b1t)={vdd + 1.9} v(xpt.b1b)={vdd + 0.9} v(xpt.b2t)={vdd + 1.9}
+   v(xpt.b2b)={vdd + 0.9} v(xpt.b3t)={vdd + 1.9} v(xpt.b3b)={vdd + 0.9}

* Every floating switch starts open. The level-shifter latches are bistable
* with their inputs at rest, so the operating point alone could leave one
* closed until its first pulse.
.ic v(xpt.xls1.a)=1 v(xpt.xls1.ab)={vdd + 1.9} v(xpt.xls2.a)=0 v(xpt.xls2.ab)={vdd + 0.9}
+   v(xpt.xls4.a)=1 v(xpt.xls4.ab)={vdd + 1.9} v(xpt.xls5.a)=1 v(xpt.xls5.ab)={2 * vdd + 0.75}
+   v(xpt.xls7.a)=0 v(xpt.xls7.ab)={vdd + 0.9} v(xpt.xls8.a)=1 v(xpt.xls8.ab)={vdd + 1.9}
+   v(xpt.xls9.a)=0 v(xpt.xls9.ab)={vdd + 0.9} v(xpt.xls10.a)=0 v(xpt.xls10.ab)={vdd + 0.9}

* The configuration's reltol of 1e-3 let the run at ff_hot stop on a time
* step too small at 523 ns, as the 2/5 pattern's first phase-2 window opened.
* At 5e-4 a run at ss, 100 C and 1.08 V still stops at 765 ns, and 2e-4 runs
* through there too.
.options reltol=5e-4

.control
set num_threads=1
save v(g1) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g10) v(g11) v(g12) v(dp) v(vdbl)
save v(xpt.gs1) v(xpt.gs2) v(xpt.gs4) v(xpt.gs5) v(xpt.gs7) v(xpt.gs8) v(xpt.gs9)
save v(xpt.gs10) v(vin) v(vout) v(xpt.n1t) v(xpt.n1b) v(xpt.n2t) v(xpt.n2b)
save v(xpt.n3t) v(xpt.n3b) v(vtri) i(vsup) i(vdblp) i(vtrip) v(xdrv.fire) v(pump)
tran 100p 1090n
let tpat = 491.2e-9

* ----------------------------------------------------------------------------
* Switch drive
* ----------------------------------------------------------------------------
* Each switch's drive is its gate minus the lower of its two channel
* terminals. A switch counts as closed above 0.5 V (sg13_hv) or 0.35 V
* (sg13_lv, S3, S6 and S11), where it carries about 1% of its on current at
* ff_hot, the corner with the lowest thresholds.
let vh = 0.5
let vl = 0.35
let low1 = 0.5 * (v(vin) + v(xpt.n1t) - abs(v(vin) - v(xpt.n1t)))
let low2 = 0.5 * (v(vout) + v(xpt.n1b) - abs(v(vout) - v(xpt.n1b)))
let low4 = 0.5 * (v(xpt.n1t) + v(xpt.n2t) - abs(v(xpt.n1t) - v(xpt.n2t)))
let low5 = 0.5 * (v(xpt.n2t) + v(vout) - abs(v(xpt.n2t) - v(vout)))
let low7 = 0.5 * (v(vout) + v(xpt.n2b) - abs(v(vout) - v(xpt.n2b)))
let low8 = 0.5 * (v(xpt.n2t) + v(xpt.n3t) - abs(v(xpt.n2t) - v(xpt.n3t)))
let low10 = 0.5 * (v(xpt.n3t) + v(xpt.n2b) - abs(v(xpt.n3t) - v(xpt.n2b)))
let low12 = 0.5 * (v(xpt.n1b) + v(xpt.n2b) - abs(v(xpt.n1b) - v(xpt.n2b)))
let low3 = 0.5 * (v(xpt.n1b) - abs(v(xpt.n1b)))
let low6 = 0.5 * (v(xpt.n2b) - abs(v(xpt.n2b)))
let low11 = 0.5 * (v(xpt.n3b) - abs(v(xpt.n3b)))
let n1 = (v(xpt.gs1) - low1) / vh
let n2 = (v(xpt.gs2) - low2) / vh
let n4 = (v(xpt.gs4) - low4) / vh
let n5 = (v(xpt.gs5) - low5) / vh
let n7 = (v(xpt.gs7) - low7) / vh
let n8 = (v(xpt.gs8) - low8) / vh
let n10 = (v(xpt.gs10) - low10) / vh
let n12 = (v(g12) - low12) / vh
let n3 = (v(g3) - low3) / vl
let n6 = (v(g6) - low6) / vl
let n11 = (v(g11) - low11) / vl
foreach channel 1 2 3 4 5 6 7 8 10 11 12
  let on$channel = n$channel gt 1
end

* pulsed switches of each phase, 1/2 before the change and 2/5 after it
let before = time lt tpat
let after = 1 - before
let m12 = 0.5 * (n1 + n2 + abs(n1 - n2))
let m127 = 0.5 * (m12 + n7 + abs(m12 - n7))
let m35 = 0.5 * (n3 + n5 + abs(n3 - n5))
let m356 = 0.5 * (m35 + n6 + abs(m35 - n6))
let m125 = 0.5 * (m12 + n5 + abs(m12 - n5))
let m1011 = 0.5 * (n10 + n11 + abs(n10 - n11))
let m1251011 = 0.5 * (m125 + m1011 + abs(m125 - m1011))
let m34 = 0.5 * (n3 + n4 + abs(n3 - n4))
let m78 = 0.5 * (n7 + n8 + abs(n7 - n8))
let m3478 = 0.5 * (m34 + m78 + abs(m34 - m78))
let level1 = before * m127 + after * m1251011
let level2 = before * m356 + after * m3478
let ph1 = level1 gt 1
let ph2 = level2 gt 1
let phany = (ph1 + ph2) gt 0.5

* ----------------------------------------------------------------------------
* Gap between phases
* ----------------------------------------------------------------------------
* Each fall of one phase is paired with the first rise of the other that
* comes later than 3 ns before it, so a rise inside the falling pulse gives
* a negative gap. No pulse is shorter than 3 ns. Counts come from the
* vectors, so no measurement runs past the last edge.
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
* td= returned -inf on a rise one sample after td.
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
  if tfall > 810e-9
    let tfall = -1
  end
  if tfall > 0
    let pick = (t_late gt tfall - 3e-9) * up2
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
  if tfall > 810e-9
    let tfall = -1
  end
  if tfall > 0
    let pick = (t_late gt tfall - 3e-9) * up1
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
* A pair of switches that share a node may be closed together only where a
* pattern closes both in the same phase. Around a change either pattern's
* rule applies, so only a switch turning on against one turning off counts.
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
let cross = cross + on2 * on3 * bad_none
let cross = cross + on2 * on5 * bad_b
let cross = cross + on2 * on7 * bad_a
let cross = cross + on2 * on12 * bad_none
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

* where the overlap lies, pair by pair
let part = on1 * on3 * bad_r
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_1_3_ns = $&part_ns"
end
let part = on2 * on3 * bad_none
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_2_3_ns = $&part_ns"
end
let part = on2 * on5 * bad_b
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_2_5_ns = $&part_ns"
end
let part = on2 * on7 * bad_a
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_2_7_ns = $&part_ns"
end
let part = on2 * on12 * bad_none
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_2_12_ns = $&part_ns"
end
let part = on1 * on4 * bad_a
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_1_4_ns = $&part_ns"
end
let part = on1 * on5 * bad_b
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_1_5_ns = $&part_ns"
end
let part = on1 * on7 * bad_a
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_1_7_ns = $&part_ns"
end
let part = on1 * on12 * bad_none
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_1_12_ns = $&part_ns"
end
let part = on3 * on12 * bad_none
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_3_12_ns = $&part_ns"
end
let part = on4 * on5 * bad_a
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_4_5_ns = $&part_ns"
end
let part = on4 * on8 * bad_ab
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_4_8_ns = $&part_ns"
end
let part = on5 * on7 * bad_none
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_5_7_ns = $&part_ns"
end
let part = on5 * on8 * bad_a
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_5_8_ns = $&part_ns"
end
let part = on6 * on7 * bad_none
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_6_7_ns = $&part_ns"
end
let part = on6 * on8 * bad_a
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_6_8_ns = $&part_ns"
end
let part = on6 * on10 * bad_r
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_6_10_ns = $&part_ns"
end
let part = on6 * on12 * bad_none
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_6_12_ns = $&part_ns"
end
let part = on7 * on8 * bad_ab
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_7_8_ns = $&part_ns"
end
let part = on7 * on10 * bad_none
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_7_10_ns = $&part_ns"
end
let part = on7 * on12 * bad_none
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_7_12_ns = $&part_ns"
end
let part = on8 * on10 * bad_none
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_8_10_ns = $&part_ns"
end
let part = on8 * on11 * bad_none
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_8_11_ns = $&part_ns"
end
let part = on8 * on12 * bad_none
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_8_12_ns = $&part_ns"
end
let part = on10 * on12 * bad_none
let part_t = -1
meas tran part_t integ part from=30n to=810n
if part_t > 0
  let part_ns = part_t * 1e9
  echo "overlap_10_12_ns = $&part_ns"
end

* ----------------------------------------------------------------------------
* Channels that pulse
* ----------------------------------------------------------------------------
* A level shifter that loses to its gating cell leaves its switch stuck and
* still passes both rows above. Every switch of the pattern must close at
* least five times in cycles 18 to 37 (1/2) and 52 to 63 (2/5).
let window12 = (time ge 181.05e-9) and (time lt 381.05e-9)
let window25 = (time ge 521.05e-9) and (time lt 641.05e-9)
let mask12 = window12[1, points - 1]
let mask25 = window25[1, points - 1]
let stuck = 0
foreach channel 1 2 3 5 6 7
  let closes = -1
  let state = on$channel
  let present = state[1, points - 1]
  let previous = state[0, points - 2]
  let closes = floor(mean((present gt previous) * mask12) * (points - 1) + 0.5)
  if closes < 5
    let stuck = stuck + 1
  end
end
foreach channel 1 2 3 4 5 7 8 10 11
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
* Delay, pulse widths and the late decision
* ----------------------------------------------------------------------------
let tdp = -1
let tgate = -1
meas tran tdp when v(dp)=vddc/2 rise=1 td=150n
meas tran tgate when phany=0.5 rise=1 td=150n
if tdp > 0
  if tgate > tdp
    let delay_ns = (tgate - tdp) * 1e9
    echo "dp_to_switch_ns = $&delay_ns"
  end
end

let tup = -1
let tdown = -1
meas tran tup when n1=1 rise=1 td=300n
if tup > 0
  meas tran tdown when n1=1 fall=1 td=$&tup
  if tdown > tup
    let full_ns = (tdown - tup) * 1e9
    echo "conduct_full_ns = $&full_ns"
  end
end
let tup = -1
let tdown = -1
meas tran tup when n1=1 rise=1 td=690n
if tup > 0
  meas tran tdown when n1=1 fall=1 td=$&tup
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
let power_drv = -vddc * i(vsup)
let power_dbl = v(vdbl) * i(vdblp)
let power_tri = v(vtri) * i(vtrip)
let energy_drv = -1
let energy_dbl = -1
let energy_tri = -1
meas tran energy_drv integ power_drv from=181.05n to=381.05n
meas tran energy_dbl integ power_dbl from=181.05n to=381.05n
meas tran energy_tri integ power_tri from=181.05n to=381.05n
if energy_drv > 0
  if energy_dbl > 0
    if energy_tri > 0
      let e_vdd_pj = energy_drv / 20 * 1e12
      let e_vdbl_pj = energy_dbl / 20 * 1e12
      let e_vtri_pj = energy_tri / 20 * 1e12
      echo "e_vdd_pj = $&e_vdd_pj"
      echo "e_vdbl_pj = $&e_vdbl_pj"
      echo "e_vtri_pj = $&e_vtri_pj"
    end
  end
end

* ----------------------------------------------------------------------------
* Back-to-back pulses
* ----------------------------------------------------------------------------
* A pulse on every clock must move the phase on every pulse. pump is read
* 8 ns after each edge of the two runs (edges 16 to 40 and 83 to 107), where
* a pulse that flipped the phase has settled it. A reading between 20 and
* 80 % of vdd, or equal to the one before, is a missed toggle.
let missed = 0
let readings = 0
foreach run 16 83
  let previous = -1
  let edge = $run
  while edge le $run + 24
    let level = -1
    let t_read = edge * 10e-9 + 9.05e-9
    meas tran level find v(pump) at=$&t_read
    if level > -0.5
      let readings = readings + 1
      let state = 2
      if level < 0.2 * vddc
        let state = 0
      end
      if level > 0.8 * vddc
        let state = 1
      end
      if edge > $run
        if state = 2
          let missed = missed + 1
        else
          if state = previous
            let missed = missed + 1
          end
        end
      end
      let previous = state
    end
    let edge = edge + 1
  end
end
if readings = 50
  echo "missed_toggles = $&missed"
end

* Shortest time fire spends below vdd/2 between two pulses of a run. A fall
* more than 2 ns after the edge, or none, counts as no gap.
let gap_fire = 1
let gaps = 0
foreach run 17 84
  let edge = $run
  while edge le $run + 22
    let t_edge = edge * 10e-9 + 1.05e-9
    let t_from = t_edge - 0.5e-9
    let tdown = -1
    let tup = -1
    meas tran tdown when v(xdrv.fire)=vddc/2 fall=1 td=$&t_from
    let width = 0
    if tdown > t_from
      if tdown < t_edge + 2e-9
        meas tran tup when v(xdrv.fire)=vddc/2 rise=1 td=$&tdown
        if tup > tdown
          let width = tup - tdown
        end
      end
    end
    if width < gap_fire
      let gap_fire = width
    end
    let gaps = gaps + 1
    let edge = edge + 1
  end
end
if gaps = 46
  let fire_gap_ns = gap_fire * 1e9
  echo "fire_low_min_ns = $&fire_gap_ns"
end

* ----------------------------------------------------------------------------
* Bottom plates
* ----------------------------------------------------------------------------
let kept = time lt 810e-9
let low_n1b = vecmin(v(xpt.n1b) * kept + 10 * (1 - kept))
let low_n2b = vecmin(v(xpt.n2b) * kept + 10 * (1 - kept))
let low_n3b = vecmin(v(xpt.n3b) * kept + 10 * (1 - kept))
echo "n1b_min_v = $&low_n1b"
echo "n2b_min_v = $&low_n2b"
echo "n3b_min_v = $&low_n3b"
.endc
.end
