* ----------------------------------------------------------------------------
* etagear_logic_cosim.spice   ratio logic through d_cosim and kit inverters
* ----------------------------------------------------------------------------
* The deck defines the model ratio_sel_cosim (d_cosim on the Verilator build),
* because only the deck knows the project's root for the compiled logic.

.subckt etagear_logic clk en vinhi req ratio1 ratio0 half hold boost vclk
+ vsel7 vsel6 vsel5 vsel4 vsel3 vsel2 vsel1
+ p1_3 p2_3 r12_23 p2_4 r13_25 p1_6 p2_6 p1_8 p2_8 p1_10 r23
+ vdd vss

* input bridges, threshold at half of vdd
aadc [clk en vinhi req] [dclk den dvinhi dreq] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* logic, 24 inverted outputs, most significant first
asel [dclk den dvinhi dreq]
+ [do23 do22 do21 do20 do19 do18 do17 do16 do15 do14 do13 do12 do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0] ratio_sel_cosim

* The ratio pins feed only the bench, so they leave through the bridge
* without a kit inverter, which keeps two transistors out of every run.
aratio1 do23 dratio1 ratio_invert
aratio0 do22 dratio0 ratio_invert
.model ratio_invert d_inverter(rise_delay=10p fall_delay=10p)
apin [dratio1 dratio0] [ratio1 ratio0] logic_out

* output bridges into kit inverters
aout [do21 do20 do19 do18 do17 do16 do15 do14 do13 do12 do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0]
+ [b21 b20 b19 b18 b17 b16 b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

xi21 half   b21  vdd vss sg13g2_inv_1
xi20 hold   b20  vdd vss sg13g2_inv_1
xi19 boost  b19  vdd vss sg13g2_inv_1
xi18 vclk   b18  vdd vss sg13g2_inv_1
xi17 vsel7  b17  vdd vss sg13g2_inv_1
xi16 vsel6  b16  vdd vss sg13g2_inv_1
xi15 vsel5  b15  vdd vss sg13g2_inv_1
xi14 vsel4  b14  vdd vss sg13g2_inv_1
xi13 vsel3  b13  vdd vss sg13g2_inv_1
xi12 vsel2  b12  vdd vss sg13g2_inv_1
xi11 vsel1  b11  vdd vss sg13g2_inv_1
xi10 p1_3   b10  vdd vss sg13g2_inv_1
xi9  p2_3   b9   vdd vss sg13g2_inv_1
xi8  r12_23 b8   vdd vss sg13g2_inv_1
xi7  p2_4   b7   vdd vss sg13g2_inv_1
xi6  r13_25 b6   vdd vss sg13g2_inv_1
xi5  p1_6   b5   vdd vss sg13g2_inv_1
xi4  p2_6   b4   vdd vss sg13g2_inv_1
xi3  p1_8   b3   vdd vss sg13g2_inv_1
xi2  p2_8   b2   vdd vss sg13g2_inv_1
xi1  p1_10  b1   vdd vss sg13g2_inv_1
xi0  r23    b0   vdd vss sg13g2_inv_1

.ends etagear_logic
