* ----------------------------------------------------------------------------
* empty_start.spice   empty capacitors and defined latches before enable
* ----------------------------------------------------------------------------
* Floating nodes have no operating point of their own, so every flying node,
* bootstrap rail and level-shifter latch starts at 0 V (empty, open), and the
* doubler starts precharged to vdd as its feed holds it while en is low.

.ic v(vout)=0
.ic v(xdut.xpt.n1t)=0 v(xdut.xpt.n1b)=0 v(xdut.xpt.n2t)=0 v(xdut.xpt.n2b)=0
+   v(xdut.xpt.n3t)=0 v(xdut.xpt.n3b)=0
.ic v(xdut.xpt.b1t)=0 v(xdut.xpt.b1b)=0 v(xdut.xpt.b2t)=0
+   v(xdut.xpt.b2b)=0 v(xdut.xpt.b3t)=0 v(xdut.xpt.b3b)=0
.ic v(xdut.xpt.l1_x)=0 v(xdut.xpt.l1_xb)=0 v(xdut.xpt.l2_x)=0 v(xdut.xpt.l2_xb)=0
+   v(xdut.xpt.l4_x)=0 v(xdut.xpt.l4_xb)=0 v(xdut.xpt.l5_x)=0 v(xdut.xpt.l5_xb)=0
+   v(xdut.xpt.l7_x)=0 v(xdut.xpt.l7_xb)=0 v(xdut.xpt.l8_x)=0 v(xdut.xpt.l8_xb)=0
+   v(xdut.xpt.l9_x)=0 v(xdut.xpt.l9_xb)=0 v(xdut.xpt.l10_x)=0 v(xdut.xpt.l10_xb)=0
+   v(xdut.xpt.r1b_x)=0 v(xdut.xpt.r1b_xb)=0 v(xdut.xpt.r2b_x)=0 v(xdut.xpt.r2b_xb)=0
+   v(xdut.xpt.r2t_x)=0 v(xdut.xpt.r2t_xb)=0 v(xdut.xpt.r1t_x)=0 v(xdut.xpt.r1t_xb)=0
+   v(xdut.xpt.r3t_x)=0 v(xdut.xpt.r3t_xb)=0 v(xdut.xpt.r3b_x)=0 v(xdut.xpt.r3b_xb)=0
+   v(xdut.xpt.l3_x)=0 v(xdut.xpt.l3_xb)={vdd} v(xdut.xpt.l6_x)=0 v(xdut.xpt.l6_xb)={vdd}
+   v(xdut.xpt.l11_x)=0 v(xdut.xpt.l11_xb)={vdd} v(xdut.xpt.l12_x)=0 v(xdut.xpt.l12_xb)={vdd}
.ic v(xdut.vdbl)={vdd} v(xdut.vtri)={vdd}
+   v(xdut.xdbl.top_a)={vdd} v(xdut.xdbl.top_b)=0 v(xdut.xdbl.boost_a)={vdd} v(xdut.xdbl.boost_b)=0
+   v(xdut.xdbl.top_c)={vdd} v(xdut.xdbl.top_d)={vdd} v(xdut.xdbl.boost_c)={vdd} v(xdut.xdbl.boost_d)={vdd}

* driver: clock divider, phase and miss latches at a defined start
.ic v(xdut.xdrv.count0_n)={vdd} v(xdut.xdrv.count1_n)={vdd} v(xdut.xdrv.count2_n)={vdd} v(xdut.xdrv.count3_n)={vdd}
.ic v(xdut.xdrv.xd0_n1)=0 v(xdut.xdrv.xd0_n2)=0 v(xdut.xdrv.xd1_n1)=0 v(xdut.xdrv.xd1_n2)=0
+   v(xdut.xdrv.xd2_n1)=0 v(xdut.xdrv.xd2_n2)=0 v(xdut.xdrv.xd3_n1)=0 v(xdut.xdrv.xd3_n2)=0
.ic v(xdut.xdrv.next2)=0 v(xdut.xdrv.next2_n)={vdd} v(xdut.xdrv.phase2)=0 v(xdut.xdrv.missed)=0
