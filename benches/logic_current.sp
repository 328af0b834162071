* etagear ratio logic supply current, gate level
* ----------------------------------------------------------------------------
* logic_current.sp   the logic's own current while the converter idles
* ----------------------------------------------------------------------------
* The gate-level netlist of the ratio logic, clocked at 100 MHz, with no
* request from the Vout comparator and Vin between the thresholds of 1/2, as
* at zero load and 2.4 V. The average spans three state-machine periods.

.include $ROOT/build/logic/etagear_logic_gates.spice

vlogic vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_s clk 50
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
vvin vinhi 0 0
vreq req 0 0

xlogic clk en vinhi req ratio1 ratio0 half hold boost vclk
+ vsel7 vsel6 vsel5 vsel4 vsel3 vsel2 vsel1
+ p1_3 p2_3 r12_23 p2_4 r13_25 p1_6 p2_6 p1_8 p2_8 p1_10 r23
+ vdd 0 etagear_logic

.control
set num_threads=1
tran 1n 0.66u
meas tran logic_a avg i(vlogic) from=0.18u to=0.66u
let logic_ua = -1e6 * logic_a
echo "logic_ua = $&logic_ua"
.endc
.end
