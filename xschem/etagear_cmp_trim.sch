v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -40 -200 700 220 {fill=false}
T {etagear_cmp_trim.sch   one unit of the threshold trim} 0 -180 0 0 0.4 0.4 {}
T {------------------------------------------------------------} 0 -150 0 0 0.25 0.25 {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=node}
C {ipin.sym} 40 100 0 0 {name=p2 lab=ctl}
C {iopin.sym} 40 160 0 1 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MV w=0.55u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 40 0 180 0 {lab=node}
N 220 30 220 100 {lab=ctl}
N 40 100 220 100 {lab=ctl}
N 220 -30 280 -30 {lab=ctl}
N 280 -30 280 100 {lab=ctl}
N 220 100 280 100 {lab=ctl}
N 40 160 320 160 {lab=vss}
N 320 160 320 0 {lab=vss}
N 320 0 220 0 {lab=vss}
T {varactor: gate on the latch node, channel on the trim bit} 360 -60 0 0 0.22 0.22 {}
T {ctl low inverts the channel and loads the node with its gate capacitance,} 360 -30 0 0 0.22 0.22 {}
T {ctl at vdd leaves only overlap and depletion charge} 360 -5 0 0 0.22 0.22 {}
T {0.55 x 0.13 um, about 3.5 mV a unit at ss_cold} 360 30 0 0 0.22 0.22 {}
