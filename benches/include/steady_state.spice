* ----------------------------------------------------------------------------
* steady_state.spice   flying-capacitor and bootstrap start for the corner's ratio
* ----------------------------------------------------------------------------
* Node levels at the end of a phase-2 pulse, in Vout, for the ratio that
* the logic picks at the deck's starting input vinit (2/3 below 2.18 V, 1/2,
* 2/5 above 2.725 V, 1/3 above 3.27 V). Every bootstrap rail starts 2 Vout
* above its node and every level-shifter latch in its open state, because
* floating nodes have no operating point of their own.

.param r23 = {vinit < 2.18 ? 1 : 0}
.param r13 = {vinit > 3.27 ? 1 : 0}
.param r25 = {vinit > 2.725 && vinit <= 3.27 ? 1 : 0}
.param r12 = {1 - r23 - r13 - r25}

.param h1t = {r13*2 + r12*1 + r25*1.5 + r23*1}
.param h1b = {r23*0.5}
.param h2t = {r13*2 + r12*1 + r25*1.5 + r23*1}
.param h2b = {r13*1 + r25*1 + r23*0.5}
.param h3t = {r13*2 + r12*1 + r25*1.5 + r23*0.5}
.param h3b = {r13*1 + r25*1}
.param boost = 2.0

.ic v(vout)=1.0 v(xdut.vdbl)={1.0 + vdd} v(xdut.vtri)={2.0 + vdd}
.ic v(xdut.xpt.n1t)={h1t} v(xdut.xpt.n1b)={h1b} v(xdut.xpt.n2t)={h2t}
+   v(xdut.xpt.n2b)={h2b} v(xdut.xpt.n3t)={h3t} v(xdut.xpt.n3b)={h3b}
.ic v(xdut.xpt.b1t)={h1t+boost} v(xdut.xpt.b1b)={h1b+boost} v(xdut.xpt.b2t)={h2t+boost}
+   v(xdut.xpt.b2b)={h2b+boost} v(xdut.xpt.b3t)={h3t+boost} v(xdut.xpt.b3b)={h3b+boost}
.ic v(xdut.xpt.l1_x)={h1t}   v(xdut.xpt.l1_xb)={h1t+boost}
+   v(xdut.xpt.l2_x)={h1b}   v(xdut.xpt.l2_xb)={h1b+boost}
+   v(xdut.xpt.l4_x)={h2t}   v(xdut.xpt.l4_xb)={h2t+boost}
+   v(xdut.xpt.l5_x)=1.0     v(xdut.xpt.l5_xb)=3.0
+   v(xdut.xpt.l7_x)={h2b}   v(xdut.xpt.l7_xb)={h2b+boost}
+   v(xdut.xpt.l8_x)={h3t}   v(xdut.xpt.l8_xb)={h3t+boost}
+   v(xdut.xpt.l9_x)={h3b}   v(xdut.xpt.l9_xb)={h3b+boost}
+   v(xdut.xpt.l10_x)={h2b}  v(xdut.xpt.l10_xb)={h2b+boost}
+   v(xdut.xpt.r1b_x)=1.0    v(xdut.xpt.r1b_xb)=3.0
+   v(xdut.xpt.r2b_x)=1.0    v(xdut.xpt.r2b_xb)=3.0
+   v(xdut.xpt.r2t_x)={h2t}  v(xdut.xpt.r2t_xb)={h2t+boost}
+   v(xdut.xpt.r1t_x)={h1t}  v(xdut.xpt.r1t_xb)={h1t+boost}
+   v(xdut.xpt.r3t_x)={h2t}  v(xdut.xpt.r3t_xb)={h2t+boost}
+   v(xdut.xpt.r3b_x)={h2b}  v(xdut.xpt.r3b_xb)={h2b+boost}
+   v(xdut.xpt.l3_x)=0       v(xdut.xpt.l3_xb)={1.0 + vdd}
+   v(xdut.xpt.l6_x)=0       v(xdut.xpt.l6_xb)={1.0 + vdd}
+   v(xdut.xpt.l11_x)=0      v(xdut.xpt.l11_xb)={1.0 + vdd}
+   v(xdut.xpt.l12_x)=0      v(xdut.xpt.l12_xb)={1.0 + vdd}

* driver: clock divider, phase and miss latches at a defined start
.ic v(xdut.xdrv.count0_n)={vdd} v(xdut.xdrv.count1_n)={vdd} v(xdut.xdrv.count2_n)={vdd} v(xdut.xdrv.count3_n)={vdd}
.ic v(xdut.xdrv.xd0_n1)=0 v(xdut.xdrv.xd0_n2)=0 v(xdut.xdrv.xd1_n1)=0 v(xdut.xdrv.xd1_n2)=0
+   v(xdut.xdrv.xd2_n1)=0 v(xdut.xdrv.xd2_n2)=0 v(xdut.xdrv.xd3_n1)=0 v(xdut.xdrv.xd3_n2)=0
.ic v(xdut.xdrv.next2)=0 v(xdut.xdrv.next2_n)={vdd} v(xdut.xdrv.phase2)=0 v(xdut.xdrv.missed)=0
