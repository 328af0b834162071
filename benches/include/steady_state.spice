* ----------------------------------------------------------------------------
* steady_state.spice   flying-capacitor and bootstrap start for the corner's ratio
* ----------------------------------------------------------------------------
* Node levels at the end of a phase-2 pulse, in Vout, for the ratio that the
* logic picks at the deck's starting input vinit (2/3 below 2.18 V, 1/2, 2/5
* above 2.725 V, 1/3 above 3.27 V). The logic scans first with every
* floating switch open, so every level shifter starts open and every refill
* gate off. Each bootstrap rail starts one drive step (vdd + Vout) above its
* node, because floating nodes have no operating point of their own.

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
.param step = {vdd + 1.0}

.ic v(vout)={vstart} v(xdut.vdbl)={1.0 + vdd} v(xdut.vtri)={1.0 + step}
.ic v(xdut.xpt.n1t)={h1t} v(xdut.xpt.n1b)={h1b} v(xdut.xpt.n2t)={h2t}
+   v(xdut.xpt.n2b)={h2b} v(xdut.xpt.n3t)={h3t} v(xdut.xpt.n3b)={h3b}
.ic v(xdut.xpt.b1t)={h1t+step} v(xdut.xpt.b1b)={h1b+step} v(xdut.xpt.b2t)={h2t+step}
+   v(xdut.xpt.b2b)={h2b+step} v(xdut.xpt.b3t)={h3t+step} v(xdut.xpt.b3b)={h3b+step}
.ic v(xdut.xpt.xls1.a)={h1t}  v(xdut.xpt.xls1.ab)={h1t+step}
+   v(xdut.xpt.xls2.a)={h1b}  v(xdut.xpt.xls2.ab)={h1b+step}
+   v(xdut.xpt.xls4.a)={h2t}  v(xdut.xpt.xls4.ab)={h2t+step}
+   v(xdut.xpt.xls5.a)=1.0    v(xdut.xpt.xls5.ab)={1.0+step}
+   v(xdut.xpt.xls7.a)={h2b}  v(xdut.xpt.xls7.ab)={h2b+step}
+   v(xdut.xpt.xls8.a)={h3t}  v(xdut.xpt.xls8.ab)={h3t+step}
+   v(xdut.xpt.xls9.a)={h3b}  v(xdut.xpt.xls9.ab)={h3b+step}
+   v(xdut.xpt.xls10.a)={h2b} v(xdut.xpt.xls10.ab)={h2b+step}
.ic v(xdut.xpt.k3)={1.0+vdd} v(xdut.xpt.k6)={1.0+vdd} v(xdut.xpt.k11)={1.0+vdd}
+   v(xdut.xpt.k2)={h1b+step} v(xdut.xpt.k5)={1.0+step} v(xdut.xpt.k4)={h2t+step}
+   v(xdut.xpt.k8)={h2t+step} v(xdut.xpt.k9)={h2b+step} v(xdut.xpt.k10)={h2b+step}
+   v(xdut.xpt.k4b)={h2t+step} v(xdut.xpt.k8b)={h2t+step} v(xdut.xpt.k9b)={h2b+step}
.ic v(xdut.xdbl.top_a)=1.0 v(xdut.xdbl.top_b)={1.0+vdd}
+   v(xdut.xdbl.top_c)={1.0+vdd} v(xdut.xdbl.top_d)={2.0+vdd}
