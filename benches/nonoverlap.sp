etagear_drv non-overlap, pulse width, delay and idle current
* ----------------------------------------------------------------------------
* nonoverlap.sp   switch driver gap, pulse width, delay and current
* ----------------------------------------------------------------------------

.csparam vddc = {vdd}

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* clk rises at 1 ns + k x 10 ns. The divider starts at state 0000, so clk16
* rises at 76 ns + k x 160 ns and every stimulus edge below sits 0.5 ns after
* one of those edges. The first 210 ns have no request and give the idle
* current over one clk16 period.
.param tstart  = 210n
.param tchange = 556.5n
.param thalf   = 876.5n

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
vsup    vdd_src  0        {vdd}
rsup    vdd_src  vdd      1
vdbls   vdbl_src 0        2.0
rdbl    vdbl_src vdbl     10
cdbl    vdbl     0        100p
vclk    clk_src  0        pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk    clk_src  clk      50
ven     en_src   0        pwl(0 0 28n 0 28.1n {vdd})
ren     en_src   en       1k
vrun    run_src  0        {vdd}
rrun    run_src  run      1k

* ----------------------------------------------------------------------------
* Comparator decisions
* ----------------------------------------------------------------------------
* dp and dn rise 0.5 ns after the clk edge and fall 0.2 ns after clk falls.
* One cycle in seven asks for no pulse (dn instead of dp).
vreq    req      0        pulse(0 {vdd} 1.5n 100p 100p 4.6n 10n)
vkeep   keep     0        pulse({vdd} 0 217n 100p 100p 9.6n 70n)
vact    active   0        pwl(0 0 {tstart} 0 {tstart + 0.1n} {vdd})
bdp     dp_src   0        v = v(req) * v(keep) * v(active) / ({vdd} * {vdd})
bdn     dn_src   0        v = v(req) - v(dp_src)
rdp     dp_src   dp       1k
rdn     dn_src   dn       1k

* ----------------------------------------------------------------------------
* Ratio logic outputs
* ----------------------------------------------------------------------------
* Patterns 1/2, then 2/5 from tchange. chg is high for the clk16 period
* before each change, and half rises at thalf.
.subckt level out before=0 after=0 at=1
v1 s 0 pwl(0 {before * vdd} {at} {before * vdd} {at + 0.1n} {after * vdd})
r1 s out 1k
.ends

vchg    chg_src  0        pwl(0 0 396.5n 0 396.6n {vdd} 556.5n {vdd} 556.6n 0
+                             716.5n 0 716.6n {vdd} 876.5n {vdd} 876.6n 0)
rchg    chg_src  chg      1k
xhalf   half     level    before=0 after=1 at={thalf}

*        switch        1/2   2/5
xp1_1   p1_1   level  before=1 after=1 at={tchange}
xp1_2   p1_2   level  before=1 after=1 at={tchange}
xp1_3   p1_3   level  before=0 after=0 at={tchange}
xp1_4   p1_4   level  before=1 after=0 at={tchange}
xp1_5   p1_5   level  before=0 after=1 at={tchange}
xp1_6   p1_6   level  before=0 after=0 at={tchange}
xp1_7   p1_7   level  before=1 after=0 at={tchange}
xp1_8   p1_8   level  before=1 after=0 at={tchange}
xp1_9   p1_9   level  before=1 after=0 at={tchange}
xp1_10  p1_10  level  before=0 after=1 at={tchange}
xp1_11  p1_11  level  before=0 after=1 at={tchange}
xp1_12  p1_12  level  before=0 after=0 at={tchange}
xp2_1   p2_1   level  before=0 after=0 at={tchange}
xp2_2   p2_2   level  before=0 after=0 at={tchange}
xp2_3   p2_3   level  before=1 after=1 at={tchange}
xp2_4   p2_4   level  before=1 after=1 at={tchange}
xp2_5   p2_5   level  before=1 after=0 at={tchange}
xp2_6   p2_6   level  before=1 after=0 at={tchange}
xp2_7   p2_7   level  before=0 after=1 at={tchange}
xp2_8   p2_8   level  before=1 after=1 at={tchange}
xp2_9   p2_9   level  before=1 after=1 at={tchange}
xp2_10  p2_10  level  before=0 after=0 at={tchange}
xp2_11  p2_11  level  before=0 after=0 at={tchange}
xp2_12  p2_12  level  before=0 after=0 at={tchange}

* ----------------------------------------------------------------------------
* Driver and its loads
* ----------------------------------------------------------------------------
xdrv clk en run dp dn half chg
+    p1_1 p1_2 p1_3 p1_4 p1_5 p1_6 p1_7 p1_8 p1_9 p1_10 p1_11 p1_12
+    p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7 p2_8 p2_9 p2_10 p2_11 p2_12
+    g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12
+    clkc clk16 vclk nomiss vdd vdbl 0 etagear_drv

* switch gates and power-train level-shifter inputs
cg1   g1   0  0.35p
cg2   g2   0  0.7p
cg3   g3   0  0.35p
cg4   g4   0  0.7p
cg5   g5   0  0.7p
cg6   g6   0  0.35p
cg7   g7   0  0.7p
cg8   g8   0  0.7p
cg9   g9   0  0.7p
cg10  g10  0  0.35p
cg11  g11  0  0.35p
cg12  g12  0  0.35p

* comparator clocks and logic inputs
cclkc   clkc    0  15f
cvclk   vclk    0  15f
cclk16  clk16   0  5f
cnomiss nomiss  0  5f

* divider at state 0000, phase 1 first, no miss latched
.ic v(xdrv.count0_n)={vdd} v(xdrv.count1_n)={vdd} v(xdrv.count2_n)={vdd} v(xdrv.count3_n)={vdd}
.ic v(xdrv.xd0_n1)=0 v(xdrv.xd0_n2)=0 v(xdrv.xd1_n1)=0 v(xdrv.xd1_n2)=0 v(xdrv.xd2_n1)=0 v(xdrv.xd2_n2)=0 v(xdrv.xd3_n1)=0 v(xdrv.xd3_n2)=0
.ic v(xdrv.next2)=0 v(xdrv.next2_n)={vdd} v(xdrv.phase2)=0 v(xdrv.missed)=0

.control
set num_threads=1
save v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11) v(g12)
save v(dp) v(clk) v(clk16) v(nomiss) v(half) i(vsup)
tran 100p 1100n
let vh = 1.0
let tchange = 556.5e-9

* ----------------------------------------------------------------------------
* Phase-exclusive switches
* ----------------------------------------------------------------------------
* ph1 is high while any switch closed in phase 1 alone is above vdbl/2, ph2
* likewise, for the pattern that is applied at that time.
let before = time lt tchange
let ph1a = (v(g1) gt vh) or (v(g2) gt vh) or (v(g7) gt vh)
let ph2a = (v(g3) gt vh) or (v(g5) gt vh) or (v(g6) gt vh)
let ph1b = (v(g1) gt vh) or (v(g2) gt vh) or (v(g5) gt vh) or (v(g10) gt vh) or (v(g11) gt vh)
let ph2b = (v(g3) gt vh) or (v(g4) gt vh) or (v(g7) gt vh) or (v(g8) gt vh) or (v(g9) gt vh)
let ph1 = before * ph1a + (1 - before) * ph1b
let ph2 = before * ph2a + (1 - before) * ph2b
let both = ph1 * ph2

* ----------------------------------------------------------------------------
* Gap
* ----------------------------------------------------------------------------
* Every fall of one phase is paired with the next rise of the other. The
* counts come from the vectors, so no measurement runs past the last edge.
let points = length(time)
let early1 = ph1[0, points - 2]
let late1 = ph1[1, points - 1]
let early2 = ph2[0, points - 2]
let late2 = ph2[1, points - 1]
let falls1 = floor(mean(early1 gt late1) * (points - 1) + 0.5)
let falls2 = floor(mean(early2 gt late2) * (points - 1) + 0.5)
let rises1 = floor(mean(late1 gt early1) * (points - 1) + 0.5)
let rises2 = floor(mean(late2 gt early2) * (points - 1) + 0.5)
let last1 = 0
let last2 = 0
meas tran last1 when ph1=0.5 rise=$&rises1
meas tran last2 when ph2=0.5 rise=$&rises2

let gap = 1
let count = 0
let edge = 1
while edge le falls1
  meas tran tfall when ph1=0.5 fall=$&edge
  if tfall < last2
    meas tran trise when ph2=0.5 rise=1 td=$&tfall
    if trise - tfall < gap
      let gap = trise - tfall
    end
    let count = count + 1
  end
  let edge = edge + 1
end
let edge = 1
while edge le falls2
  meas tran tfall when ph2=0.5 fall=$&edge
  if tfall < last1
    meas tran trise when ph1=0.5 rise=1 td=$&tfall
    if trise - tfall < gap
      let gap = trise - tfall
    end
    let count = count + 1
  end
  let edge = edge + 1
end
if count > 10
  let gap_ns = gap * 1e9
  echo "gap_min_ns = $&gap_ns"
end

let overlap = -1
meas tran overlap integ both from=30n to=1100n
if overlap ge 0
  let overlap_ns = overlap * 1e9
  echo "overlap_max_ns = $&overlap_ns"
end

* ----------------------------------------------------------------------------
* Pulse width and delay
* ----------------------------------------------------------------------------
let tup = -1
let tdown = -1
meas tran tup when v(g1)=vh rise=1 td=300n
if tup > 0
  meas tran tdown when v(g1)=vh fall=1 td=$&tup
  if tdown > 0
    let full_ns = (tdown - tup) * 1e9
    echo "conduct_full_ns = $&full_ns"
  end
end
let tup = -1
let tdown = -1
meas tran tup when v(g1)=vh rise=1 td=950n
if tup > 0
  meas tran tdown when v(g1)=vh fall=1 td=$&tup
  if tdown > 0
    let half_ns = (tdown - tup) * 1e9
    echo "conduct_half_ns = $&half_ns"
  end
end

let request = -1
let answer = -1
let any = ph1a or ph2a
meas tran request when v(dp)=vddc/2 rise=1 td=200n
meas tran answer when any=0.5 rise=1 td=200n
if request > 0
  if answer > request
    let delay_ns = (answer - request) * 1e9
    echo "delay_ns = $&delay_ns"
  end
end

* ----------------------------------------------------------------------------
* Idle current, one clk16 period without a request
* ----------------------------------------------------------------------------
let supply = 1
meas tran supply avg i(vsup) from=50n to=210n
if supply < 0
  let iq = -supply * 1e6
  echo "iq_ua = $&iq"
end
.endc
