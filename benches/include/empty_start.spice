* ----------------------------------------------------------------------------
* empty_start.spice   empty capacitors before enable
* ----------------------------------------------------------------------------
* Floating nodes have no operating point of their own, so every flying node,
* bootstrap rail, level-shifter latch and refill gate starts at 0 V. vdbl
* starts at vdd, where its hold keeps it, and vtri on vdbl, across its empty
* reservoir. Each pump capacitor's top plate starts at its bottom plate's
* level with pump low.

.ic v(vout)=0 v(xdut.vdbl)={vdd} v(xdut.vtri)={vdd}
.ic v(xdut.xpt.n1t)=0 v(xdut.xpt.n1b)=0 v(xdut.xpt.n2t)=0
+   v(xdut.xpt.n2b)=0 v(xdut.xpt.n3t)=0 v(xdut.xpt.n3b)=0
.ic v(xdut.xpt.b1t)=0 v(xdut.xpt.b1b)=0 v(xdut.xpt.b2t)=0
+   v(xdut.xpt.b2b)=0 v(xdut.xpt.b3t)=0 v(xdut.xpt.b3b)=0
.ic v(xdut.xpt.xls1.a)=0 v(xdut.xpt.xls1.ab)=0 v(xdut.xpt.xls2.a)=0 v(xdut.xpt.xls2.ab)=0
+   v(xdut.xpt.xls4.a)=0 v(xdut.xpt.xls4.ab)=0 v(xdut.xpt.xls5.a)=0 v(xdut.xpt.xls5.ab)=0
+   v(xdut.xpt.xls7.a)=0 v(xdut.xpt.xls7.ab)=0 v(xdut.xpt.xls8.a)=0 v(xdut.xpt.xls8.ab)=0
+   v(xdut.xpt.xls9.a)=0 v(xdut.xpt.xls9.ab)=0 v(xdut.xpt.xls10.a)=0 v(xdut.xpt.xls10.ab)=0
.ic v(xdut.xpt.k3)=0 v(xdut.xpt.k6)=0 v(xdut.xpt.k11)=0 v(xdut.xpt.k2)=0 v(xdut.xpt.k5)=0
+   v(xdut.xpt.k4)=0 v(xdut.xpt.k8)=0 v(xdut.xpt.k9)=0 v(xdut.xpt.k10)=0
+   v(xdut.xpt.k4b)=0 v(xdut.xpt.k8b)=0 v(xdut.xpt.k9b)=0
.ic v(xdut.xdbl.top_a)={vdd} v(xdut.xdbl.top_b)=0 v(xdut.xdbl.top_c)={vdd} v(xdut.xdbl.top_d)=0
