etagear_pt open-loop power train testbench
* ----------------------------------------------------------------------------
* pt.sp   power train output resistance and gate timing
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Ratio and operating point
* ----------------------------------------------------------------------------
* r selects the ratio: 0 = 2/3, 1 = 1/2, 2 = 2/5, 3 = 1/3
.param r    = 0
.param vinr = {r == 0 ? 2.0 : r == 1 ? 2.4 : r == 2 ? 2.8 : 3.4}
.param vcr  = {r == 0 ? 2/3 : r == 1 ? 1/2 : r == 2 ? 2/5 : 1/3}
.param iload = 2m
.param vnom = {vinr * vcr - 0.05}
.param boost = {3.0 - vnom}

* switch codes: 0 open, 1 phase 1, 2 phase 2, 3 both phases
.param c1  = 1
.param c2  = 1
.param c3  = {r == 0 ? 0 : 2}
.param c4  = {r <= 1 ? 3 : 2}
.param c5  = {r <= 1 ? 2 : 1}
.param c6  = {r == 1 ? 2 : r == 3 ? 1 : 0}
.param c7  = {r <= 1 ? 1 : 2}
.param c8  = {r == 0 ? 1 : r == 2 ? 2 : 3}
.param c9  = {r == 0 ? 1 : r == 2 ? 2 : 3}
.param c10 = {r == 0 ? 2 : r == 2 ? 1 : 0}
.param c11 = {r == 0 ? 2 : r == 2 ? 1 : 0}
.param c12 = {r == 0 ? 2 : 0}

* ----------------------------------------------------------------------------
* Supplies and load
* ----------------------------------------------------------------------------
vvin  vins 0 {vinr}
rvin  vins vinl 0.2
lvin  vinl vin 1n
vdbl  vdbls 0 2.0
rdbl  vdbls vdbl 10
vtri  vtris 0 3.0
rtri  vtris vtri 10
cout  vout 0 5n
iout  vout 0 {iload}

* ----------------------------------------------------------------------------
* Two-phase gate pattern, 100 MHz, 9.0 ns pulses
* ----------------------------------------------------------------------------
* The pulses are 9.0 ns wide at 1 V, so both phase changes leave a 1.0 ns gap
* between the gk crossings, near the smallest gap the driver block gives.
.subckt gate out code=0
v1 s1 0  pulse(0 {code == 1 ? 2.0 : 0} 0.5n 0.3n 0.3n 8.7n 20n)
v2 s2 s1 pulse(0 {code == 2 ? 2.0 : 0} 10.5n 0.3n 0.3n 8.7n 20n)
v3 s  s2 pwl(0 0 0.5n 0 0.8n {code == 3 ? 2.0 : 0})
r1 s out 50
.ends

xg1  g1  gate code={c1}
xg2  g2  gate code={c2}
xg3  g3  gate code={c3}
xg4  g4  gate code={c4}
xg5  g5  gate code={c5}
xg6  g6  gate code={c6}
xg7  g7  gate code={c7}
xg8  g8  gate code={c8}
xg9  g9  gate code={c9}
xg10 g10 gate code={c10}
xg11 g11 gate code={c11}
xg12 g12 gate code={c12}

* ----------------------------------------------------------------------------
* Power train
* ----------------------------------------------------------------------------
xpt vin vout vdbl vtri 0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 etagear_pt

* ----------------------------------------------------------------------------
* Start at the end of a phase 2 pulse, every switch open
* ----------------------------------------------------------------------------
* node levels in units of vnom
.param h1t = {r == 0 ? 1 : r == 1 ? 1 : r == 2 ? 1.5 : 2}
.param h1b = {r == 0 ? 0.5 : 0}
.param h2t = {r == 0 ? 1 : r == 1 ? 1 : r == 2 ? 1.5 : 2}
.param h2b = {r == 0 ? 0.5 : r == 1 ? 0 : 1}
.param h3t = {r == 0 ? 0.5 : r == 1 ? 1 : r == 2 ? 1.5 : 2}
.param h3b = {r <= 1 ? 0 : 1}

.ic v(vout)={vnom} v(xpt.n1t)={h1t*vnom} v(xpt.n1b)={h1b*vnom} v(xpt.n2t)={h2t*vnom}
+   v(xpt.n2b)={h2b*vnom} v(xpt.n3t)={h3t*vnom} v(xpt.n3b)={h3b*vnom}
+   v(xpt.b1t)={h1t*vnom+boost} v(xpt.b1b)={h1b*vnom+boost} v(xpt.b2t)={h2t*vnom+boost}
+   v(xpt.b2b)={h2b*vnom+boost} v(xpt.b3t)={h3t*vnom+boost} v(xpt.b3b)={h3b*vnom+boost}
+   v(xpt.l1_x)={h1t*vnom} v(xpt.l1_xb)={h1t*vnom+boost}
+   v(xpt.l2_x)={h1b*vnom} v(xpt.l2_xb)={h1b*vnom+boost}
+   v(xpt.l3_x)=0 v(xpt.l3_xb)=2.0 v(xpt.l6_x)=0 v(xpt.l6_xb)=2.0
+   v(xpt.l11_x)=0 v(xpt.l11_xb)=2.0 v(xpt.l12_x)=0 v(xpt.l12_xb)=2.0
+   v(xpt.l4_x)={h2t*vnom} v(xpt.l4_xb)={h2t*vnom+boost}
+   v(xpt.l5_x)={vnom} v(xpt.l5_xb)=3.0
+   v(xpt.l7_x)={h2b*vnom} v(xpt.l7_xb)={h2b*vnom+boost}
+   v(xpt.l8_x)={h3t*vnom} v(xpt.l8_xb)={h3t*vnom+boost}
+   v(xpt.l9_x)={h3b*vnom} v(xpt.l9_xb)={h3b*vnom+boost}
+   v(xpt.l10_x)={h2b*vnom} v(xpt.l10_xb)={h2b*vnom+boost}
+   v(xpt.r1b_x)={vnom} v(xpt.r1b_xb)=3.0
+   v(xpt.r2b_x)={vnom} v(xpt.r2b_xb)=3.0
+   v(xpt.r2t_x)={h2t*vnom} v(xpt.r2t_xb)={h2t*vnom+boost}
+   v(xpt.r1t_x)={h1t*vnom} v(xpt.r1t_xb)={h1t*vnom+boost}
+   v(xpt.r3t_x)={h2t*vnom} v(xpt.r3t_xb)={h2t*vnom+boost}
+   v(xpt.r3b_x)={h2b*vnom} v(xpt.r3b_xb)={h2b*vnom+boost}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.csparam iloadc = {iload}

.control
set num_threads=1
save v(vout) v(g1) v(xpt.gs1) v(xpt.gs2) v(xpt.gs3) v(xpt.gs4) v(xpt.gs5) v(xpt.gs6)
+ v(xpt.gs7) v(xpt.gs8) v(xpt.gs9) v(xpt.gs10) v(xpt.gs11) v(xpt.gs12)
+ v(xpt.n1t) v(xpt.n1b) v(xpt.n2t) v(xpt.n2b) v(xpt.n3t) v(xpt.n3b)

* ratio names and input points, in the order 2/3, 1/2, 2/5, 1/3
set names = ( 23 12 25 13 )
set vins  = ( 2.0 2.4 2.8 3.4 )
set vcrs  = ( 0.666667 0.5 0.4 0.333333 )

* switch codes S1 to S12, one row of twelve per ratio
set codes = ( 1 1 0 3 2 0 1 1 1 2 2 2
+             1 1 2 3 2 2 1 3 3 0 0 0
+             1 1 2 2 1 0 2 2 2 1 1 0
+             1 1 2 2 1 1 2 3 3 0 0 0 )

* switch pairs that share a node
set pair_a = ( 1 2 2 3 4 4 5 6 6 6  6 7 7  7  9  9  10 8  9  2 2 5 3 3  6  )
set pair_b = ( 4 3 12 12 5 8 8 7 9 10 12 9 10 12 10 12 12 10 11 5 7 7 6 11 11 )

let skew_max = 0
let overlap_max = 0
let failed = 0
let index = 0
while index < 4
  let ratio = index
  alterparam r = $&ratio
  reset
  destroy all
  let finished = 0
  tran 0.01n 500n 0 0.2n
  let finished = time[length(time) - 1]
  let index = index + 1
  set name = $names[$&index]

  if finished < 499.9n
    echo "ratio $name: transient stopped early"
    let failed = 1
  else
    linearize
    let late = time ge 400n
    let vout_avg = mean(v(vout) * late) / mean(late)
    let vin_ratio = $vins[$&index]
    let vcr_ratio = $vcrs[$&index]
    let rout = (vin_ratio * vcr_ratio - vout_avg) / $&iloadc
    let step = time[1] - time[0]

    let n1b = v(xpt.n1b)
    let n2b = v(xpt.n2b)
    let vgs1 = v(xpt.gs1) - v(xpt.n1t)
    let vgs2 = v(xpt.gs2) - n1b
    let vgs3 = v(xpt.gs3)
    let vgs4 = v(xpt.gs4) - v(xpt.n2t)
    let vgs5 = v(xpt.gs5) - v(vout)
    let vgs6 = v(xpt.gs6)
    let vgs7 = v(xpt.gs7) - n2b
    let vgs8 = v(xpt.gs8) - v(xpt.n3t)
    let vgs9 = v(xpt.gs9) - v(xpt.n3b)
    let vgs10 = v(xpt.gs10) - n2b
    let vgs11 = v(xpt.gs11)
    let vgs12 = v(xpt.gs12) - (n1b + n2b - abs(n1b - n2b)) / 2
    let drive12 = v(xpt.gs12)

    * conduction windows, from 2 ns after the gate edge to the start of the fall
    let slot = time / 20n - floor(time / 20n)
    let phase1 = late * (slot ge 0.125) * (slot le 0.45)
    let phase2 = late * (slot ge 0.625) * (slot le 0.95)

    * gate delays in the last full period, gk crossing 1 V at 460.65 ns
    let rise_first = 1
    let rise_last = -1
    let fall_first = 1
    let fall_last = -1
    let vgs_min = 10
    let k = 0
    while k < 12
      let k = k + 1
      let position = (index - 1) * 12 + k
      set code = $codes[$&position]
      set switch = $&k
      let vgs = vgs{$switch}
      if $code > 0
        let window = late
        if $code = 1
          let window = phase1
        end
        if $code = 2
          let window = phase2
        end
        let lowest = vecmin(vgs * window + 10 * (1 - window))
        if k ne 3 & k ne 6 & k ne 11 & k ne 12
          if lowest < vgs_min
            let vgs_min = lowest
          end
        end
      end
      if $code = 1 | $code = 2
        * S12 is timed on its drive against vss, because its own source sits
        * at 0.5 vout and would shift its crossings by the source level alone
        if k = 12
          let vgs = drive12
        end
        let edge = 460.65n + ($code - 1) * 10n
        let above = vgs gt 1
        let window = (time ge edge - 0.3n) * (time le edge + 4n)
        let delay_on = vecmin(time * window * above + (1 - window * above)) - edge
        let window = (time ge edge + 8.7n) * (time le edge + 13n)
        let delay_off = vecmin(time * window * (1 - above) + (1 - window * (1 - above))) - edge - 9n
        echo "ratio $name S$switch: lowest vgs $&lowest, delay on $&delay_on off $&delay_off"
        if delay_on < rise_first
          let rise_first = delay_on
        end
        if delay_on > rise_last
          let rise_last = delay_on
        end
        if delay_off < fall_first
          let fall_first = delay_off
        end
        if delay_off > fall_last
          let fall_last = delay_off
        end
      end
    end
    let skew = rise_last - rise_first
    if fall_last - fall_first > skew
      let skew = fall_last - fall_first
    end
    if skew > skew_max
      let skew_max = skew
    end

    * time both switches of a pair conduct, at each phase change
    let to_phase2 = (time ge 466n) * (time lt 476n)
    let to_phase1 = (time ge 476n) * (time lt 486n)
    let overlap = 0
    let pair = 0
    while pair < 25
      let pair = pair + 1
      set first = $pair_a[$&pair]
      set second = $pair_b[$&pair]
      let position = (index - 1) * 12 + $first
      set code_a = $codes[$&position]
      let position = (index - 1) * 12 + $second
      set code_b = $codes[$&position]
      if ($code_a = 1 & $code_b = 2) | ($code_a = 2 & $code_b = 1)
        let both = (vgs{$first} gt 1) * (vgs{$second} gt 1)
        let shared = mean(both * to_phase2) * length(both) * step
        if shared > overlap
          let overlap = shared
        end
        let shared = mean(both * to_phase1) * length(both) * step
        if shared > overlap
          let overlap = shared
        end
      end
    end
    if overlap > overlap_max
      let overlap_max = overlap
    end

    let skew_ns = skew * 1e9
    let overlap_ns = overlap * 1e9
    echo "ratio $name: skew $&skew_ns ns, overlap $&overlap_ns ns"
    echo "vout_{$name}_v = $&vout_avg"
    echo "rout_{$name}_ohm = $&rout"
    echo "vgs_min_{$name}_v = $&vgs_min"
  end
end

if failed = 0
  let skew_max_ns = skew_max * 1e9
  let overlap_max_ns = overlap_max * 1e9
  echo "skew_max_ns = $&skew_max_ns"
  echo "overlap_max_ns = $&overlap_max_ns"
end
.endc

.end
