* ----------------------------------------------------------------------------
* supplies.spice   converter under test and its bench sources
* ----------------------------------------------------------------------------

* input through 0.2 ohm and 1 nH, from the deck's own source vsrc
rsrc vsrc vin_l 0.2
lsrc vin_l vin_m 1n
vmvin vin_m vin 0

* always-on rail
vddsrc vdd_s 0 {vdd}
rdd vdd_s vdd_m 0.5
vmvdd vdd_m vdd 0

* reference (the deck's own vrefsrc) through 1 kohm, clock with 100 ps edges through 50 ohm
rref vref_s vref 1k
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_s clk 50

* enable after 20 ns, trim codes at mid-scale (8)
ven en_s 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_s en 1k
vhi code_hi 0 {vdd}
rt3 code_hi trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
rv3 code_hi vtrim3 1k
rv2 0 vtrim2 1k
rv1 0 vtrim1 1k
rv0 0 vtrim0 1k

xdut vin vout vdd 0 vref clk en trim3 trim2 trim1 trim0 vtrim3 vtrim2 vtrim1 vtrim0
+ ratio1 ratio0 etagear
cr1 ratio1 0 10f
cr0 ratio0 0 10f

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* 2 nF and a current sink programmed by the deck's own source vprog (1 V per
* ampere). The sink fades out below about 50 mV, as a real load does, so a
* slow start cannot be pulled below vss.

cload vout 0 2n
vmload vout vout_l 0
bload vout_l 0 i = v(iprog) * tanh(max(v(vout_l), 0) / 0.05)
