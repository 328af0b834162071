v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
etagear_pt_ls.sch   level shifter of one floating switch
------------------------------------------------------------------} -400 -420 0 0 0.35 0.35 {}
T {The latch lives between the switch source s and its bootstrap rail b.
Edges of in and inb kick a and ab through CA and CB, so the shifter draws
no static current. The larger MP2 and MN1 make it power up with ab high
(switch open) when its rail charges from empty.} -400 -330 0 0 0.25 0.25 {}
N -400 -10 -250 -10 {lab=in}
N -400 130 -250 130 {lab=inb}
N -250 -70 -250 -95 {lab=a}
N -250 -95 -80 -95 {lab=a}
N -250 70 -250 50 {lab=ab}
N -250 50 200 50 {lab=ab}
N 200 50 200 -100 {lab=ab}
N -80 -120 -80 -70 {lab=a}
N 120 -120 120 -70 {lab=ab}
N 280 -120 280 -70 {lab=out}
N 280 -95 400 -95 {lab=out}
N -120 -150 -120 -40 {lab=ab}
N 80 -150 80 -40 {lab=a}
N 240 -150 240 -40 {lab=ab}
N -80 -110 80 -110 {lab=a}
N 120 -80 -120 -80 {lab=ab}
N 120 -100 240 -100 {lab=ab}
N -80 -200 400 -200 {lab=b}
N -80 -180 -80 -200 {lab=b}
N 120 -180 120 -200 {lab=b}
N 280 -180 280 -200 {lab=b}
N -80 -150 -50 -150 {lab=b}
N -50 -150 -50 -200 {lab=b}
N 120 -150 150 -150 {lab=b}
N 150 -150 150 -200 {lab=b}
N 280 -150 310 -150 {lab=b}
N 310 -150 310 -200 {lab=b}
N -80 20 420 20 {lab=s}
N -80 -10 -80 20 {lab=s}
N 120 -10 120 20 {lab=s}
N 280 -10 280 20 {lab=s}
N -80 -40 -50 -40 {lab=s}
N -50 -40 -50 20 {lab=s}
N 120 -40 150 -40 {lab=s}
N 150 -40 150 20 {lab=s}
N 280 -40 310 -40 {lab=s}
N 310 -40 310 20 {lab=s}
C {ipin.sym} -400 -10 0 0 {name=p1 lab=in}
C {ipin.sym} -400 130 0 0 {name=p2 lab=inb}
C {opin.sym} 400 -95 0 0 {name=p3 lab=out}
C {iopin.sym} 420 20 0 0 {name=p4 lab=s}
C {iopin.sym} 400 -200 0 0 {name=p5 lab=b}
C {iopin.sym} 400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -250 -40 0 0 {name=CA
model=cap_cmim
w=10.0e-6
l=10.0e-6
m=1
spiceprefix=X
}
T {150 fF, kicks a by 1.5 V} -370 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -250 100 0 0 {name=CB
model=cap_cmim
w=10.0e-6
l=10.0e-6
m=1
spiceprefix=X
}
T {matches CA} -350 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -150 0 0 {name=MP1
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -40 0 0 {name=MN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {weak, the kick sets the state} -190 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -150 0 0 {name=MP2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -40 0 0 {name=MN2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {MP2 4x MP1 for the open power-up} 30 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -150 0 0 {name=MP3
l=0.4u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -40 0 0 {name=MN3
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.5 ns into 1.1 pF of switch gate} 220 -250 0 0 0.2 0.2 {}
T {MN1 to MN3 sit in the p-well of the switch they drive, whose
box is on the same source, so the shifter has no isolation box
and no deep n-well diode of its own. etagear_pt sizes each box
for the switch and its shifter together.} 200 80 0 0 0.2 0.2 {}
C {lab_wire.sym} -160 -95 0 0 {name=p7 sig_type=std_logic lab=a}
C {lab_wire.sym} 0 50 0 0 {name=p8 sig_type=std_logic lab=ab}
C {capa.sym} -330 20 0 0 {name=CPA
value=0.75f
m=1}
C {lab_pin.sym} -330 50 0 0 {name=l9 lab=vss}
C {capa.sym} -330 160 0 0 {name=CPB
value=0.75f
m=1}
C {lab_pin.sym} -330 190 0 0 {name=l10 lab=vss}
T {CA, CB bottom plates
estimate 0.5 %} -400 230 0 0 0.2 0.2 {}
