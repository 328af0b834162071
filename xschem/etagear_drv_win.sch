v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
etagear_drv_win   window gate of one phase
------------------------------------------------------------------------------} -100 -560 0 0 0.4 0.4 {}
T {pull-up} 300 -480 0 0 0.4 0.4 {}
T {pull-down} 300 240 0 0 0.4 0.4 {}
T {f = not (fire_n + block + start_n). The window opens when start_n
falls, so start_n drives the PMOS next to f. fire_n closes every
window at once through its NMOS.} -100 340 0 0 0.3 0.3 {}
T {5 um each, twice the kit NOR3:
f rises fast into seven gating cells} 300 -300 0 0 0.25 0.25 {}
T {arrives last,
nearest f} 300 -110 0 0 0.25 0.25 {}
T {1.5 um, ends the
window at once} 300 150 0 0 0.25 0.25 {}
N -100 -400 220 -400 {lab=vdd}
N 220 -400 220 -330 {lab=vdd}
N 220 -270 220 -230 {lab=s1}
N 220 -170 220 -130 {lab=s2}
N 220 -70 220 0 {lab=f}
N 220 0 420 0 {lab=f}
N 420 0 620 0 {lab=f}
N 620 0 800 0 {lab=f}
N 220 0 220 70 {lab=f}
N 420 0 420 70 {lab=f}
N 620 0 620 70 {lab=f}
N 220 130 220 200 {lab=vss}
N 420 130 420 200 {lab=vss}
N 620 130 620 200 {lab=vss}
N -100 200 220 200 {lab=vss}
N 220 200 420 200 {lab=vss}
N 420 200 620 200 {lab=vss}
N -100 -300 180 -300 {lab=fire_n}
N -100 -200 180 -200 {lab=block}
N -100 -100 180 -100 {lab=start_n}
N 140 100 180 100 {lab=fire_n}
N 340 100 380 100 {lab=block}
N 540 100 580 100 {lab=start_n}
N 220 -300 260 -300 {lab=vdd}
N 220 -200 260 -200 {lab=vdd}
N 220 -100 260 -100 {lab=vdd}
N 220 100 260 100 {lab=vss}
N 420 100 460 100 {lab=vss}
N 620 100 660 100 {lab=vss}
C {ipin.sym} -100 -300 0 0 {name=p1 lab=fire_n}
C {ipin.sym} -100 -200 0 0 {name=p2 lab=block}
C {ipin.sym} -100 -100 0 0 {name=p3 lab=start_n}
C {opin.sym} 800 0 0 0 {name=p4 lab=f}
C {iopin.sym} -100 -400 2 0 {name=p5 lab=vdd}
C {iopin.sym} -100 200 2 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP1
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP2
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP3
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN3
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -300 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 260 -200 2 0 {name=l2 lab=vdd}
C {lab_pin.sym} 260 -100 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 260 100 2 0 {name=l4 lab=vss}
C {lab_pin.sym} 460 100 2 0 {name=l5 lab=vss}
C {lab_pin.sym} 660 100 2 0 {name=l6 lab=vss}
C {lab_pin.sym} 140 100 0 0 {name=l7 lab=fire_n}
C {lab_pin.sym} 340 100 0 0 {name=l8 lab=block}
C {lab_pin.sym} 540 100 0 0 {name=l9 lab=start_n}
