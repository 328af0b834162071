etagear_cmp threshold, trim, delay and supply current
* ----------------------------------------------------------------------------
* cmp.sp   comparator threshold, trim, delay and current
* ----------------------------------------------------------------------------

.csparam vddc = {vdd}

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
vsup    vdd_src  0        {vdd}
rsup    vdd_src  vdd      1
vref    ref      0        1.000
rref    ref      inp      1k
vsearch search   0        dc 1.000 pwl(0 1.000 1n 1.000)
rsearch search   inn      1k
vclk    clk_src  0        pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk    clk_src  clk      50

* trim code, 8 unless changed in .control
vtrim3  trim3_src 0       {vdd}
vtrim2  trim2_src 0       0
vtrim1  trim1_src 0       0
vtrim0  trim0_src 0       0
rtrim3  trim3_src trim3   1k
rtrim2  trim2_src trim2   1k
rtrim1  trim1_src trim1   1k
rtrim0  trim0_src trim0   1k

* ----------------------------------------------------------------------------
* Comparator and its loads
* ----------------------------------------------------------------------------
xdut inp inn clk trim3 trim2 trim1 trim0 q qb dp dn vdd 0 etagear_cmp
cdp  dp  0  20f
cdn  dn  0  20f
cq   q   0  10f
cqb  qb  0  10f
.ic v(q)=0 v(qb)={vdd}

.control
set num_threads=1
option interp noinit
save v(dp) v(dn) v(clk) i(vsup)
let half = vddc / 2

* ----------------------------------------------------------------------------
* Threshold search
* ----------------------------------------------------------------------------
* One decision per tran from a precharged start, bisected over inp - inn.
let threshold = vector(16)
let code = 0
let failed = 0
while code < 16
  let bits = code
  let b3 = floor(bits / 8)
  let bits = bits - 8 * b3
  let b2 = floor(bits / 4)
  let bits = bits - 4 * b2
  let b1 = floor(bits / 2)
  let b0 = bits - 2 * b1
  alter vtrim3 dc = $&b3 * vddc
  alter vtrim2 dc = $&b2 * vddc
  alter vtrim1 dc = $&b1 * vddc
  alter vtrim0 dc = $&b0 * vddc
  let low = -0.1
  let high = 0.1
  let step = 0
  while step < 11
    let middle = (low + high) / 2
    let level = 1.000 - middle
    alter vsearch dc = $&level
    alter @vsearch[pwl] = [ 0 $&level 1n $&level ]
    tran 10p 3.5n
    let last = length(time) - 1
    if v(dp)[last] > half
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  if high > 0.099
    let failed = 1
  end
  if low < -0.099
    let failed = 1
  end
  let threshold[code] = (low + high) / 2
  let code = code + 1
end

let steps = vector(15)
let code = 0
while code < 15
  let steps[code] = threshold[code + 1] - threshold[code]
  let code = code + 1
end
let offset_mv = threshold[8] * 1000
let trim_step_mv = (threshold[15] - threshold[0]) / 15 * 1000
let trim_step_min_mv = vecmin(steps) * 1000
let trim_step_max_mv = vecmax(steps) * 1000
print threshold
if failed = 0
  echo "offset_mv = $&offset_mv"
  echo "trim_step_mv = $&trim_step_mv"
  echo "trim_step_min_mv = $&trim_step_min_mv"
  echo "trim_step_max_mv = $&trim_step_max_mv"
end

* ----------------------------------------------------------------------------
* Delay and current at 100 MHz
* ----------------------------------------------------------------------------
* inn sits 5 mV either side of the code-8 threshold, changing while clk is
* low: inp wins at 1 and 21 ns, inn at 11 ns and from 31 ns on. The current is
* taken over the last eight cycles, where inn wins every time as it does at
* zero load.
alter vtrim3 dc = vddc
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
let above = 1.000 - threshold[8] - 0.005
let below = 1.000 - threshold[8] + 0.005
alter @vsearch[pwl] = [ 0 $&above 7n $&above 7.1n $&below 17n $&below 17.1n $&above 27n $&above 27.1n $&below ]
tran 20p 124n
let delay_p = -1
let delay_n = -1
meas tran delay_p trig v(clk) val=$&half rise=1 td=20n targ v(dp) val=$&half rise=1 td=20n
meas tran delay_n trig v(clk) val=$&half rise=1 td=30n targ v(dn) val=$&half rise=1 td=30n
let charge = 1
meas tran charge integ i(vsup) from=41n to=121n
if delay_p > 0
  if delay_n > 0
    let delay_ns = max(delay_p, delay_n) * 1e9
    echo "delay_ns = $&delay_ns"
  end
end
if charge < 0
  let iq_ua = -charge / 80n * 1e6
  echo "iq_ua = $&iq_ua"
end
.endc

.end
