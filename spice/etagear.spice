* ----------------------------------------------------------------------------
* etagear.spice   converter top level
* ----------------------------------------------------------------------------
* The ratio logic (etagear_logic) comes from one of two views: the
* co-simulated RTL behind kit inverters (etagear_logic_cosim.spice) or the
* synthesised gate-level netlist (etagear_logic_gates.spice). The deck
* includes the one it needs.

.subckt etagear vin vout vdd vss vref clk en trim3 trim2 trim1 trim0
+ vtrim3 vtrim2 vtrim1 vtrim0 ratio1 ratio0

* ----------------------------------------------------------------------------
* Power train, rails and decoupling
* ----------------------------------------------------------------------------

xpt   vin vout vdbl vtri vss g1 g1n g3 g4 g4n g5 g5n g6 g7 g7n g8 g8n g10 g10n g11 g12 etagear_pt
xdbl  vout vdbl vtri pump en boost vdd vss etagear_dbl
xdec  vout vss etagear_dec

* ----------------------------------------------------------------------------
* Output loop
* ----------------------------------------------------------------------------

xcmpo vref vout clkc trim3 trim2 trim1 trim0 req reqb dp dn vdd vss etagear_cmp

* The logic's channel bits that are equal in every pattern share a net:
* r12_23 (1/2 or 2/3), r13_25 (1/3 or 2/5) and r23 (2/3).
xdrv  clk en dp hold half
+ p1_3 p2_3 r12_23 p2_4 r13_25 r12_23 p1_6 p2_6 r12_23 r13_25 p1_8 p2_8 p1_10 r23 r23
+ g1 g1n g3 g4 g4n g5 g5n g6 g7 g7n g8 g8n g10 g10n g11 g12
+ pump clkc vdd vdbl vss etagear_drv

* ----------------------------------------------------------------------------
* Input sensing and ratio logic
* ----------------------------------------------------------------------------

xdiv  vin sense vref vrefs vsel7 vsel6 vsel5 vsel4 vsel3 vsel2 vsel1 vss etagear_vdiv
xcmpv sense vrefs vclk vtrim3 vtrim2 vtrim1 vtrim0 vinhi vinhib vdp vdn vdd vss etagear_cmp

xlogic clk en vinhi req ratio1 ratio0 half hold boost vclk
+ vsel7 vsel6 vsel5 vsel4 vsel3 vsel2 vsel1
+ p1_3 p2_3 r12_23 p2_4 r13_25 p1_6 p2_6 p1_8 p2_8 p1_10 r23
+ vdd vss etagear_logic

.ends etagear
