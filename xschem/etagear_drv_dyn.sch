v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
etagear_drv_dyn   window gating of one floating channel
------------------------------------------------------------------------------} -300 -560 0 0 0.4 0.4 {}
T {precharge} 80 -400 0 0 0.4 0.4 {}
T {pull-down} 300 -100 0 0 0.4 0.4 {}
T {x = not (p1 f1 + p2 f2), so the channel closes only inside the windows
of its phases, also when it is set in both. MP1 holds x high while fire is
low and lets go before a window can open. Inside a pulse x of an unselected
channel floats high for less than 10 ns, which the off stacks cannot
discharge. The pattern bits are on top of the stacks, so a rising window
cannot couple into a floating x.} -300 340 0 0 0.3 0.3 {}
T {2 um, x rises when fire falls,
as fast as the windows close} 60 -260 0 0 0.25 0.25 {}
T {4 um stacks, sink the level
shifter's source current} 280 60 0 0 0.25 0.25 {}
N -300 -400 20 -400 {lab=vdd}
N 20 -400 20 -280 {lab=vdd}
N 20 -220 20 -60 {lab=x}
N 20 -60 220 -60 {lab=x}
N 220 -60 400 -60 {lab=x}
N 20 -60 20 0 {lab=x}
N 220 -60 220 0 {lab=x}
N 20 60 20 90 {lab=m1}
N 220 60 220 90 {lab=m2}
N 20 150 20 240 {lab=vss}
N 220 150 220 240 {lab=vss}
N -300 240 20 240 {lab=vss}
N 20 240 220 240 {lab=vss}
N -300 -250 -20 -250 {lab=fire}
N -300 30 -20 30 {lab=p1}
N -300 120 -20 120 {lab=f1}
N 140 30 180 30 {lab=p2}
N 140 120 180 120 {lab=f2}
N 20 -250 60 -250 {lab=vdd}
N 20 30 60 30 {lab=vss}
N 220 30 260 30 {lab=vss}
N 20 120 60 120 {lab=vss}
N 220 120 260 120 {lab=vss}
C {ipin.sym} -300 -250 0 0 {name=p8 lab=fire}
C {ipin.sym} -300 30 0 0 {name=p1 lab=p1}
C {ipin.sym} -300 120 0 0 {name=p3 lab=f1}
C {ipin.sym} -300 180 0 0 {name=p2 lab=p2}
C {ipin.sym} -300 210 0 0 {name=p4 lab=f2}
C {opin.sym} 400 -60 0 0 {name=p5 lab=x}
C {iopin.sym} -300 -400 2 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 2 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 30 0 0 {name=MN1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 30 0 0 {name=MN3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MN4
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 30 0 0 {name=l3 lab=p2}
C {lab_pin.sym} 140 120 0 0 {name=l4 lab=f2}
C {lab_pin.sym} 60 -250 2 0 {name=l5 lab=vdd}
C {lab_pin.sym} 60 30 2 0 {name=l9 lab=vss}
C {lab_pin.sym} 260 30 2 0 {name=l10 lab=vss}
C {lab_pin.sym} 60 120 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 260 120 2 0 {name=l12 lab=vss}
