etagear_pt power train testbench
* ----------------------------------------------------------------------------
* pt.sp   power train resistance, drive energy and ratio steps
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Run parameters, set per run by alterparam
* ----------------------------------------------------------------------------
.param vinr   = 2.4
.param iload  = 2m
.param lvl    = {vdd + 1.0}
.param rail   = {vdd + 1.0}
.param fall   = 1.5n
.csparam drive_rail = {vdd + 1.0}
.csparam drive_start = {vdd}
.csparam ground_rail = {vdd}

* Channel codes: 0 open, 1 phase 1, 2 phase 2, 3 both phases. Code 3 closes in
* the pulse windows only and opens between pulses, as the driver gates it.
.param c1  = 1
.param c3  = 2
.param c4  = 3
.param c5  = 2
.param c6  = 2
.param c7  = 1
.param c8  = 3
.param c10 = 0
.param c12 = 0

* pulse timing: full pulses alternate on every 10 ns clock unless per is long
.param d1     = 0.5n
.param w1     = 8.7n
.param d2     = 10.5n
.param w2     = 8.7n
.param per    = 20n
.param treset = 0
.param reset  = 0

* node levels at the start of the run, in volts
.param po  = 1.0
.param p1t = 2.0
.param p1b = 1.0
.param p2t = 2.0
.param p2b = 1.0
.param p3t = 2.0
.param p3b = 1.0

* ----------------------------------------------------------------------------
* Supplies and load
* ----------------------------------------------------------------------------
vvin   vins  0     {vinr}
rvin   vins  vinl  0.2
lvin   vinl  vin   1n
vvdbl  vdbls 0     {lvl}
rvdbl  vdbls vdbl  1
vvtri  vtris 0     {lvl + po}
rvtri  vtris vtri  10
vvout  vout  vouti 0
cout   vouti 0     5n
iout   vouti 0     {iload}

* ----------------------------------------------------------------------------
* Driver channels: gate and complement through 20 ohm, 0.3 ns edges
* ----------------------------------------------------------------------------
.subckt channel dg dgn g gn code=0 rs=0 high=1.2 tf=0.3n
vp1   a  0  pulse(0 {(code == 1 || code == 3) ? high : 0} {d1} 0.3n {tf} {w1} {per})
vp2   b  a  pulse(0 {(code == 2 || code == 3) ? high : 0} {d2} 0.3n {tf} {w2} {per})
vrs   dg b  pulse({rs * high} 0 {treset} 0.3n {tf} 1 2)
rg    dg g  20
bgn   dgn 0 v = {high} - v(dg)
rgn   dgn gn 20
.ends

* floating switches and S12 at vdbl levels
xch1  d_g1  d_g1n  g1  g1n  channel code={c1}  high={lvl}
xch4  d_g4  d_g4n  g4  g4n  channel code={c4}  high={lvl}
xch5  d_g5  d_g5n  g5  g5n  channel code={c5}  high={lvl}
xch7  d_g7  d_g7n  g7  g7n  channel code={c7}  high={lvl}
xch8  d_g8  d_g8n  g8  g8n  channel code={c8}  high={lvl}
xch10 d_g10 d_g10n g10 g10n channel code={c10} high={lvl}  rs={reset}
xch12 d_g12 d_g12n g12 g12n channel code={c12} high={lvl}

* Ground switches at vdd levels. Their slow fall opens them after the
* floating switches of the same phase, as the driver does.
xch3  d_g3  d_g3n  g3  g3n  channel code={c3}  high={vdd}  tf={fall} rs={reset}
xch6  d_g6  d_g6n  g6  g6n  channel code={c6}  high={vdd}  tf={fall} rs={reset}
xch11 d_g11 d_g11n g11 g11n channel code={c10} high={vdd}  tf={fall} rs={reset}

* unused complements of the ground channels
rg3n  g3n  0 1meg
rg6n  g6n  0 1meg
rg11n g11n 0 1meg
rg12n g12n 0 1meg

* ----------------------------------------------------------------------------
* Power train
* ----------------------------------------------------------------------------
xpt vin vout vdbl vtri 0 g1 g1n g3 g4 g4n g5 g5n g6 g7 g7n g8 g8n g10 g10n g11
+   g12 etagear_pt

* ----------------------------------------------------------------------------
* Start state: rails one drive step above their node, open shifters off
* ----------------------------------------------------------------------------
.ic v(vouti)={po} v(xpt.n1t)={p1t} v(xpt.n1b)={p1b} v(xpt.n2t)={p2t}
+   v(xpt.n2b)={p2b} v(xpt.n3t)={p3t} v(xpt.n3b)={p3b}
+   v(xpt.b1t)={p1t + rail} v(xpt.b1b)={p1b + rail} v(vtri)={po + lvl}
+   v(xpt.b2t)={p2t + rail} v(xpt.b2b)={p2b + rail} v(xpt.b3t)={p3t + rail}
+   v(xpt.b3b)={p3b + rail}
+   v(xpt.xls1.a)={p1t} v(xpt.xls1.ab)={p1t + rail}
+   v(xpt.xls2.a)={p1b} v(xpt.xls2.ab)={p1b + rail}
+   v(xpt.xls4.a)={p2t} v(xpt.xls4.ab)={p2t + rail}
+   v(xpt.xls5.a)={po} v(xpt.xls5.ab)={po + rail}
+   v(xpt.xls7.a)={p2b} v(xpt.xls7.ab)={p2b + rail}
+   v(xpt.xls8.a)={p3t} v(xpt.xls8.ab)={p3t + rail}
+   v(xpt.xls9.a)={p3b} v(xpt.xls9.ab)={p3b + rail}
+   v(xpt.xls10.a)={p2b} v(xpt.xls10.ab)={p2b + rail}
+   v(xpt.k3)={rail} v(xpt.k6)={rail} v(xpt.k11)={rail}
+   v(xpt.k2)={p1b + rail} v(xpt.k5)={po + lvl}
+   v(xpt.k4)={p2t + rail} v(xpt.k4b)={p2t + rail} v(xpt.k8)={p2t + rail}
+   v(xpt.k9)={p2b + rail} v(xpt.k10)={p2b + rail} v(xpt.k8b)={p2t + rail}
+   v(xpt.k9b)={p2b + rail}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
set num_threads=1
set failed = 0
let drive = drive_rail
set drive = $&drive
let supply = ground_rail
set supply = $&supply

* highest bottom-plate voltage, the drain of a thin-oxide ground switch
set vground = -10
set vground_at = none
set vground_void = 0

* ratio table, in the order 2/3, 1/2, 2/5, 1/3
set names = ( 23 12 25 13 )
set vins  = ( 2.0 2.4 2.8 3.4 )
set vcrs  = ( 0.666667 0.5 0.4 0.333333 )

* channel codes per ratio: ch1 ch3 ch4 ch5 ch6 ch7 ch8 ch10 ch12
set codes = ( 1 0 3 2 0 1 1 2 2  1 2 3 2 2 1 3 0 0  1 2 2 1 0 2 2 1 0  1 2 2 1 1 2 3 0 0 )

* node levels at the end of phase 2 in units of vout: n1t n1b n2t n2b n3t n3b
set levels = ( 1 0.5 1 0.5 0.5 0  1 0 1 0 1 0  1.5 0 1.5 1 1.5 1  2 0 2 1 2 1 )

set routs = ( )
set settle = 120n
set window = 80n
set tstop = 200n

* ----------------------------------------------------------------------------
* Output resistance, drive energy at 1/2, input spike at 1/3
* ----------------------------------------------------------------------------
foreach index 1 2 3 4
  set name = $names[$index]
  set vin_run = $vins[$index]
  set vcr_run = $vcrs[$index]
  let vnom = $vin_run * $vcr_run - 0.04
  alterparam vinr = $vin_run
  alterparam po = $&vnom
  set channels = ( c1 c3 c4 c5 c6 c7 c8 c10 c12 )
  foreach k 1 2 3 4 5 6 7 8 9
    let position = ($index - 1) * 9 + $k
    set value = $codes[$&position]
    set channel = $channels[$k]
    alterparam $channel = $value
  end
  set nodes = ( p1t p1b p2t p2b p3t p3b )
  foreach k 1 2 3 4 5 6
    let position = ($index - 1) * 6 + $k
    let volts = $levels[$&position] * vnom
    set node = $nodes[$k]
    alterparam $node = $&volts
  end
  reset
  save v(vout) v(vin) i(vvout) i(vvdbl) i(vvtri) v(xpt.n1t) v(xpt.n1b)
  + v(xpt.n2b) v(xpt.n3b) v(xpt.gs1) v(xpt.gs2) v(d_g1) v(g1) v(d_g1n) v(g1n) v(d_g3) v(g3)
  + v(d_g4) v(g4) v(d_g4n) v(g4n) v(d_g5) v(g5) v(d_g5n) v(g5n) v(d_g6) v(g6)
  + v(d_g7) v(g7) v(d_g7n) v(g7n) v(d_g8) v(g8) v(d_g8n) v(g8n)
  + v(d_g10) v(g10) v(d_g10n) v(g10n) v(d_g11) v(g11) v(d_g12) v(g12)
  tran 20p $tstop
  let finished = vecmax(time)
  if finished < $tstop - 1p
    echo "ratio $name: transient stopped early"
    set failed = 1
    set vground_void = 1
  else
    let case_high = -10
    foreach node n1b n2b n3b
      let highest = vecmax(v(xpt.$node))
      if highest > case_high
        let case_high = highest
      end
      if highest > $vground
        set vground = $&highest
        set vground_at = "$node in $name"
      end
    end
    echo "ground-switch drain in $name: $&case_high V"
    linearize
    let late = time ge $settle
    let vout_avg = mean(v(vout) * late) / mean(late)
    let iout_avg = mean(i(vvout) * late) / mean(late)
    let rout = ($vin_run * $vcr_run - vout_avg) / iout_avg
    echo "vout_{$name}_v = $&vout_avg"
    echo "rout_{$name}_ohm = $&rout"
    set routs = ( $routs $&rout )

    * rail charge plus the charge that each driver output sources
    * A mean over the whole run times tstop is the integral over the window.
    if $index = 2
      let span = mean(late) * $tstop
      let e_rail = mean(-i(vvdbl) * late) * $tstop * $drive
      let e_rail = e_rail + mean(-i(vvtri) * late) * $tstop * ($drive + vout_avg)
      let e_gate = 0
      foreach pin g1 g1n g4 g4n g5 g5n g7 g7n g8 g8n g10 g10n g12
        let drawn = (v(d_$pin) - v($pin)) / 20
        let e_gate = e_gate + mean((drawn gt 0) * drawn * late) * $tstop * $drive
      end
      let e_ground = 0
      foreach pin g3 g6 g11
        let drawn = (v(d_$pin) - v($pin)) / 20
        let e_ground = e_ground + mean((drawn gt 0) * drawn * late) * $tstop * $supply
      end
      let pulses = span / 10n
      let e_rail_pj = e_rail / pulses * 1e12
      let e_ground_pj = e_ground / pulses * 1e12
      let e_pulse = (e_rail + e_gate + e_ground) / pulses * 1e12
      let q_tri = mean(-i(vvtri) * late) * $tstop / pulses * 1e12
      echo "e_rail_pj = $&e_rail_pj"
      echo "e_ground_pj = $&e_ground_pj"
      echo "q_vtri_pc = $&q_tri"
      echo "e_pulse_pj = $&e_pulse"
    end

    if $index = 4
      let spike = vecmax(abs(v(vin) - $vin_run) * late) * 1000
      echo "vin_spike_mv = $&spike"
    end
  end
end

if $failed = 0
  compose rout_all values $routs
  let rout_max = vecmax(rout_all)
  echo "rout_max_ohm = $&rout_max"
end

* ----------------------------------------------------------------------------
* Device voltages at 1/3 and 3.6 V
* ----------------------------------------------------------------------------
* codes are still those of 1/3 from the last loop pass
let vnom = 3.6 / 3 - 0.04
alterparam vinr = 3.6
alterparam po = $&vnom
set nodes = ( p1t p1b p2t p2b p3t p3b )
foreach k 1 2 3 4 5 6
  let position = 18 + $k
  let volts = $levels[$&position] * vnom
  set node = $nodes[$k]
  alterparam $node = $&volts
end
reset
save all
tran 20p 100n
let finished = vecmax(time)
if finished < 100n - 1p
  echo "device voltages: transient stopped early"
  set vground_void = 1
else
  let case_high = -10
  foreach node n1b n2b n3b
    let highest = vecmax(v(xpt.$node))
    if highest > case_high
      let case_high = highest
    end
    if highest > $vground
      set vground = $&highest
      set vground_at = "$node at 3.6 V"
    end
  end
  echo "ground-switch drain at 3.6 V: $&case_high V"
  linearize
  let late = time ge 40n
  set high = ( xpt.gs1 vin xpt.gs2 vout xpt.gs4 xpt.n1t xpt.gs5 xpt.n2t xpt.gs7 vout xpt.gs8 xpt.n2t xpt.gs9 xpt.n2b xpt.gs10 xpt.n3t xpt.b1t xpt.b1b vtri xpt.b2t xpt.b2b xpt.b3t xpt.b3b xpt.k3 xpt.b1b xpt.b1b xpt.k6 xpt.b2b xpt.b2b xpt.k11 xpt.b3b xpt.b3b xpt.k2 vtri vtri xpt.k5 xpt.b2t xpt.b2t xpt.k4 xpt.b1t xpt.b1t xpt.k8 xpt.b2t xpt.b2t xpt.k9 xpt.b2b xpt.b2b xpt.k10 xpt.b3t xpt.b3t xpt.n1b )
  set low  = ( xpt.n1t xpt.n1t xpt.n1b xpt.n1b xpt.n2t xpt.n2t vout vout xpt.n2b xpt.n2b xpt.n3t xpt.n3t xpt.n3b xpt.n3b xpt.n2b xpt.n2b xpt.n1t xpt.n1b vout xpt.n2t xpt.n2b xpt.n3t xpt.n3b vdbl vdbl xpt.k3 vdbl vdbl xpt.k6 vdbl vdbl xpt.k11 xpt.b1b xpt.b1b xpt.k2 vtri vtri xpt.k5 xpt.b2t xpt.b2t xpt.k4 xpt.b3t xpt.b3t xpt.k8 xpt.b3b xpt.b3b xpt.k9 xpt.b2b xpt.b2b xpt.k10 xpt.n2b )
  let worst = 0
  let count = 0
  foreach top $high
    let count = count + 1
    set bottom = $low[$&count]
    let stress = vecmax(abs(v($top) - v($bottom)) * late)
    if stress > worst
      let worst = stress
      set where = ( $top $bottom )
    end
  end
  foreach top g10 g12 xpt.n1b xpt.n2b xpt.n3b
    let stress = vecmax(abs(v($top)) * late)
    if stress > worst
      let worst = stress
      set where = "$top"
    end
  end
  echo "largest device voltage across $where"
  echo "vmax_hv_v = $&worst"
end

* ----------------------------------------------------------------------------
* Bootstrap rails under 60 full pulses at 1/3 and 3.4 V
* ----------------------------------------------------------------------------
* codes are still those of 1/3
let vnom = 3.4 / 3 - 0.04
alterparam vinr = 3.4
alterparam po = $&vnom
foreach k 1 2 3 4 5 6
  let position = 18 + $k
  let volts = $levels[$&position] * vnom
  set node = $nodes[$k]
  alterparam $node = $&volts
end
reset
save v(vout) v(vtri) v(xpt.n1t) v(xpt.n1b) v(xpt.n2t) v(xpt.n2b) v(xpt.n3t) v(xpt.n3b)
+ v(xpt.b1t) v(xpt.b1b) v(xpt.b2t) v(xpt.b2b) v(xpt.b3t) v(xpt.b3b)
tran 20p 600n
let finished = vecmax(time)
if finished < 600n - 1p
  echo "rails: transient stopped early"
  set vground_void = 1
else
  let case_high = -10
  foreach node n1b n2b n3b
    let highest = vecmax(v(xpt.$node))
    if highest > case_high
      let case_high = highest
    end
    if highest > $vground
      set vground = $&highest
      set vground_at = "$node in the rail run"
    end
  end
  echo "ground-switch drain in the rail run: $&case_high V"

  * lowest rail over the last 100 ns, against its node
  linearize
  let tail = time ge 500n
  let rail_min = 10
  foreach pair 1t 1b 2t 2b 3t 3b
    let headroom = vecmin((v(xpt.b$pair) - v(xpt.n$pair)) * tail + 10 * (1 - tail))
    echo "rail b$pair above n$pair: $&headroom V"
    if headroom < rail_min
      let rail_min = headroom
    end
  end
  let headroom = vecmin((v(vtri) - v(vout)) * tail + 10 * (1 - tail))
  echo "rail vtri above vout: $&headroom V"
  if headroom < rail_min
    let rail_min = headroom
  end
  echo "rail_min_v = $&rail_min"
end

* ----------------------------------------------------------------------------
* Ratio steps from preset capacitor voltages
* ----------------------------------------------------------------------------
* A change starts with a half phase-2 pulse and then a full phase-1 pulse.
alterparam d2 = 0.5n
alterparam w2 = 3.7n
alterparam d1 = 10.5n
alterparam w1 = 8.7n
alterparam per = 1
alterparam po = 1.0

* cases: 1/3 to 2/5, 1/2 to 2/3, 1/2 to 2/5
set step_vin    = ( 3.25 2.17 2.77 )
set step_codes  = ( 1 2 2 1 0 2 2 1 0  1 0 3 2 0 1 1 2 2  1 2 2 1 0 2 2 1 0 )
set step_levels = ( 3 1 1 0 1 0  2 1 2 1 2 1  2 1 2 1 2 1 )
set step_names  = ( thirdtofifths halftothirds halftofifths )
set step_min = 10
set step_done = 0
foreach case 1 2 3
  set vin_step = $step_vin[$case]
  alterparam vinr = $vin_step
  set channels = ( c1 c3 c4 c5 c6 c7 c8 c10 c12 )
  foreach k 1 2 3 4 5 6 7 8 9
    let position = ($case - 1) * 9 + $k
    set value = $step_codes[$&position]
    set channel = $channels[$k]
    alterparam $channel = $value
  end
  foreach k 1 2 3 4 5 6
    let position = ($case - 1) * 6 + $k
    set value = $step_levels[$&position]
    set node = $nodes[$k]
    alterparam $node = $value
  end
  reset
  save v(xpt.n1t) v(xpt.n1b) v(xpt.n2t) v(xpt.n2b) v(xpt.n3t) v(xpt.n3b)
  tran 20p 22n
  let finished = vecmax(time)

  * a failed step is retried once on a finer step before it counts as failed
  if finished < 22n - 1p
    tran 7p 22n
    let finished = vecmax(time)
  end
  set name = $step_names[$case]
  if finished < 22n - 1p
    echo "step $name: transient stopped early"
    set vground_void = 1
  else
    let case_high = -10
    foreach node n1b n2b n3b
      let highest = vecmax(v(xpt.$node))
      if highest > case_high
        let case_high = highest
      end
      if highest > $vground
        set vground = $&highest
        set vground_at = "$node in $name"
      end
    end
    echo "ground-switch drain in $name: $&case_high V"
    let lowest = 10
    foreach node n1t n1b n2t n2b n3t n3b
      let value = vecmin(v(xpt.$node))
      if value < lowest
        let lowest = value
      end
    end
    echo "vfly_{$name}_v = $&lowest"
    if lowest < $step_min
      set step_min = $&lowest
    end
    let step_done = $step_done + 1
    set step_done = $&step_done
  end
end
if $step_done = 3
  echo "vfly_step_min_v = $step_min"
end

* ----------------------------------------------------------------------------
* Empty start: reset pattern, hold in 1/2, half phase-2 pulse, phase-1 pulse
* ----------------------------------------------------------------------------
alterparam vinr = 2.4
alterparam iload = 0
let start_level = drive_start
alterparam lvl = $&start_level
alterparam rail = 0
alterparam po = 0
foreach node p1t p1b p2t p2b p3t p3b
  alterparam $node = 0
end
set channels = ( c1 c3 c4 c5 c6 c7 c8 c10 c12 )
set startup_codes = ( 1 2 3 2 2 1 3 0 0 )
foreach k 1 2 3 4 5 6 7 8 9
  set value = $startup_codes[$k]
  set channel = $channels[$k]
  alterparam $channel = $value
end
alterparam reset = 1
alterparam treset = 100n
alterparam d2 = 110.5n
alterparam d1 = 120.5n
reset
save v(xpt.gs1) v(xpt.gs2) v(xpt.n1t) v(xpt.n1b) v(xpt.n2b) v(xpt.n3b) v(xpt.b1t) v(xpt.b1b)
+ v(xpt.b2t) v(vtri) v(vout)
tran 20p 130n
let finished = vecmax(time)
if finished < 130n - 1p
  echo "empty start: transient stopped early"
  set vground_void = 1
else
  let case_high = -10
  foreach node n1b n2b n3b
    let highest = vecmax(v(xpt.$node))
    if highest > case_high
      let case_high = highest
    end
    if highest > $vground
      set vground = $&highest
      set vground_at = "$node in the empty start"
    end
  end
  echo "ground-switch drain in the empty start: $&case_high V"
  linearize
  let window = (time ge 121.5n) * (time le 129n)
  let vgs1 = v(xpt.gs1) - v(xpt.n1t)
  let vgs2 = v(xpt.gs2) - v(xpt.n1b)
  let low1 = vecmin(vgs1 * window + 10 * (1 - window))
  let low2 = vecmin(vgs2 * window + 10 * (1 - window))
  echo "vgs_first_s1_v = $&low1"
  echo "vgs_first_s2_v = $&low2"
  let lowest = low1
  if low2 < lowest
    let lowest = low2
  end
  echo "vgs_first_v = $&lowest"
end

* ----------------------------------------------------------------------------
* Thin-oxide ground switches over every case
* ----------------------------------------------------------------------------
if $vground_void = 0
  echo "highest ground-switch drain: $vground_at"
  echo "vmax_ground_v = $vground"
else
  echo "vmax_ground_v: a case stopped early, no figure"
end
.endc

.end
