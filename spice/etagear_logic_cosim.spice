* ----------------------------------------------------------------------------
* etagear_logic_cosim.spice   ratio logic through d_cosim and kit buffers
* ----------------------------------------------------------------------------
* The deck defines the model ratio_sel_cosim (d_cosim on the Verilator build),
* because only the deck knows the project's root for the compiled logic.

.subckt etagear_logic clk16 en vinhi nomiss ratio1 ratio0 half chg run
+ vsel7 vsel6 vsel5 vsel4 vsel3 vsel2 vsel1
+ p1_12 p1_11 p1_10 p1_9 p1_8 p1_7 p1_6 p1_5 p1_4 p1_3 p1_2 p1_1
+ p2_12 p2_11 p2_10 p2_9 p2_8 p2_7 p2_6 p2_5 p2_4 p2_3 p2_2 p2_1
+ vdd vss

* input bridges, threshold at half of vdd
aadc [clk16 en vinhi nomiss] [dclk16 den dvinhi dnomiss] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* logic, 32 outputs, most significant first
asel [dclk16 den dvinhi dnomiss]
+ [do31 do30 do29 do28 do27 do26 do25 do24 do23 do22 do21 do20 do19 do18 do17 do16 do15 do14 do13 do12 do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0] ratio_sel_cosim

* output bridges into kit buffers
aout [do31 do30 do29 do28 do27 do26 do25 do24 do23 do22 do21 do20 do19 do18 do17 do16 do15 do14 do13 do12 do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0]
+ [b31 b30 b29 b28 b27 b26 b25 b24 b23 b22 b21 b20 b19 b18 b17 b16 b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

xb31 ratio1 b31 vdd vss sg13g2_buf_1
xb30 ratio0 b30 vdd vss sg13g2_buf_1
xb29 half   b29 vdd vss sg13g2_buf_1
xb28 chg    b28 vdd vss sg13g2_buf_1
xb27 run    b27 vdd vss sg13g2_buf_1
xb26 vsel7  b26 vdd vss sg13g2_buf_1
xb25 vsel6  b25 vdd vss sg13g2_buf_1
xb24 vsel5  b24 vdd vss sg13g2_buf_1
xb23 vsel4  b23 vdd vss sg13g2_buf_1
xb22 vsel3  b22 vdd vss sg13g2_buf_1
xb21 vsel2  b21 vdd vss sg13g2_buf_1
xb20 vsel1  b20 vdd vss sg13g2_buf_1
xb19 p1_11  b19 vdd vss sg13g2_buf_1
xb18 p1_10  b18 vdd vss sg13g2_buf_1
xb17 p1_9   b17 vdd vss sg13g2_buf_1
xb16 p1_8   b16 vdd vss sg13g2_buf_1
xb15 p1_7   b15 vdd vss sg13g2_buf_1
xb14 p1_6   b14 vdd vss sg13g2_buf_1
xb13 p1_5   b13 vdd vss sg13g2_buf_1
xb12 p1_4   b12 vdd vss sg13g2_buf_1
xb11 p1_3   b11 vdd vss sg13g2_buf_1
xb10 p1_1   b10 vdd vss sg13g2_buf_1
xb9  p2_12  b9  vdd vss sg13g2_buf_1
xb8  p2_11  b8  vdd vss sg13g2_buf_1
xb7  p2_10  b7  vdd vss sg13g2_buf_1
xb6  p2_9   b6  vdd vss sg13g2_buf_1
xb5  p2_8   b5  vdd vss sg13g2_buf_1
xb4  p2_7   b4  vdd vss sg13g2_buf_1
xb3  p2_6   b3  vdd vss sg13g2_buf_1
xb2  p2_5   b2  vdd vss sg13g2_buf_1
xb1  p2_4   b1  vdd vss sg13g2_buf_1
xb0  p2_3   b0  vdd vss sg13g2_buf_1

* pattern bits kept off the vector: p1_2 follows p1_1, the rest are always low
xb10b  p1_2   b10 vdd vss sg13g2_buf_1
xtie   low        vdd vss sg13g2_tielo
xb_p1_12 p1_12 low vdd vss sg13g2_buf_1
xb_p2_2  p2_2  low vdd vss sg13g2_buf_1
xb_p2_1  p2_1  low vdd vss sg13g2_buf_1

.ends etagear_logic
