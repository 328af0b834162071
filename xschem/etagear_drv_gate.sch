v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
etagear_drv_gate   pattern gating of one channel
------------------------------------------------------------------------------} -300 -560 0 0 0.4 0.4 {}
T {x = not ((p1 + f2) (p2 + f1)), so the channel closes in
phase-1 windows with p1, in phase-2 windows with p2, and
between pulses when both are set} -300 300 0 0 0.3 0.3 {}
T {2 um, lifts the
level-shifter gate} 280 -330 0 0 0.25 0.25 {}
T {4 um, sinks the level
shifter's source current} 280 20 0 0 0.25 0.25 {}
N -300 -400 20 -400 {lab=vdd}
N 20 -400 220 -400 {lab=vdd}
N 20 -400 20 -330 {lab=vdd}
N 220 -400 220 -330 {lab=vdd}
N 20 -270 20 -230 {lab=r1}
N 220 -270 220 -230 {lab=r2}
N 20 -170 20 -120 {lab=x}
N 220 -170 220 -120 {lab=x}
N 20 -120 220 -120 {lab=x}
N 220 -120 400 -120 {lab=x}
N 20 -120 20 -30 {lab=x}
N 220 -120 220 -30 {lab=x}
N 20 30 20 80 {lab=q}
N 220 30 220 80 {lab=q}
N 20 80 220 80 {lab=q}
N 20 80 20 110 {lab=q}
N 220 80 220 110 {lab=q}
N 20 170 20 240 {lab=vss}
N 220 170 220 240 {lab=vss}
N -300 240 20 240 {lab=vss}
N 20 240 220 240 {lab=vss}
N -300 -300 -100 -300 {lab=p1}
N -100 -300 -20 -300 {lab=p1}
N -100 -300 -100 0 {lab=p1}
N -100 0 -20 0 {lab=p1}
N -300 -200 -60 -200 {lab=f2}
N -60 -200 -20 -200 {lab=f2}
N -60 -200 -60 -60 {lab=f2}
N -60 -60 140 -60 {lab=f2}
N 140 -60 140 0 {lab=f2}
N 140 0 180 0 {lab=f2}
N -300 140 -140 140 {lab=p2}
N -140 140 -20 140 {lab=p2}
N -140 140 -140 -350 {lab=p2}
N -140 -350 140 -350 {lab=p2}
N 140 -350 140 -300 {lab=p2}
N 140 -300 180 -300 {lab=p2}
N -300 200 120 200 {lab=f1}
N 120 200 120 140 {lab=f1}
N 120 140 180 140 {lab=f1}
N 120 140 120 -200 {lab=f1}
N 120 -200 180 -200 {lab=f1}
N 20 -300 60 -300 {lab=vdd}
N 20 -200 60 -200 {lab=vdd}
N 220 -300 260 -300 {lab=vdd}
N 220 -200 260 -200 {lab=vdd}
N 20 0 60 0 {lab=vss}
N 220 0 260 0 {lab=vss}
N 20 140 60 140 {lab=vss}
N 220 140 260 140 {lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=p1}
C {ipin.sym} -300 140 0 0 {name=p2 lab=p2}
C {ipin.sym} -300 200 0 0 {name=p3 lab=f1}
C {ipin.sym} -300 -200 0 0 {name=p4 lab=f2}
C {opin.sym} 400 -120 0 0 {name=p5 lab=x}
C {iopin.sym} -300 -400 2 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 2 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MN3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=MN4
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -300 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 60 -200 2 0 {name=l2 lab=vdd}
C {lab_pin.sym} 260 -300 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 260 -200 2 0 {name=l4 lab=vdd}
C {lab_pin.sym} 60 0 2 0 {name=l5 lab=vss}
C {lab_pin.sym} 260 0 2 0 {name=l6 lab=vss}
C {lab_pin.sym} 60 140 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 260 140 2 0 {name=l8 lab=vss}
