* ----------------------------------------------------------------------------
* etagear.spice   converter top level
* ----------------------------------------------------------------------------
* The ratio logic (etagear_logic) comes from one of two views: the
* co-simulated RTL behind kit buffers (etagear_logic_cosim.spice) or the
* synthesised gate-level netlist (etagear_logic_gates.spice). The deck
* includes the one it needs.

.subckt etagear vin vout vdd vss vref clk en trim3 trim2 trim1 trim0
+ vtrim3 vtrim2 vtrim1 vtrim0 ratio1 ratio0

* ----------------------------------------------------------------------------
* Power train, rails and decoupling
* ----------------------------------------------------------------------------

xpt   vin vout vdbl vtri vss g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 etagear_pt
xdbl  vout vdbl vtri clk en vdd vss etagear_dbl
xdec  vout vss etagear_dec

* ----------------------------------------------------------------------------
* Output loop
* ----------------------------------------------------------------------------

xcmpo vref vout clkc trim3 trim2 trim1 trim0 reqq reqqb dp dn vdd vss etagear_cmp

xdrv  clk en run dp dn half chg
+ p1_1 p1_2 p1_3 p1_4 p1_5 p1_6 p1_7 p1_8 p1_9 p1_10 p1_11 p1_12
+ p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7 p2_8 p2_9 p2_10 p2_11 p2_12
+ g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12
+ clkc clk16 vclk nomiss vdd vdbl vss etagear_drv

* ----------------------------------------------------------------------------
* Input sensing and ratio logic
* ----------------------------------------------------------------------------

xdiv  vin sense vsel7 vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vss etagear_vdiv
xcmpv sense vref vclk vtrim3 vtrim2 vtrim1 vtrim0 vinhi vinhib vdp vdn vdd vss etagear_cmp

xlogic clk16 en vinhi nomiss ratio1 ratio0 half chg run
+ vsel7 vsel6 vsel5 vsel4 vsel3 vsel2 vsel1
+ p1_12 p1_11 p1_10 p1_9 p1_8 p1_7 p1_6 p1_5 p1_4 p1_3 p1_2 p1_1
+ p2_12 p2_11 p2_10 p2_9 p2_8 p2_7 p2_6 p2_5 p2_4 p2_3 p2_2 p2_1
+ vdd vss etagear_logic

.ends etagear
