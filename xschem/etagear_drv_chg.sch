v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
etagear_drv_chg   level shifter and driver without complement
------------------------------------------------------------------------------} -200 -440 0 0 0.4 0.4 {}
T {level shifter} -40 -300 0 0 0.4 0.4 {}
T {predriver} 360 -300 0 0 0.4 0.4 {}
T {output} 560 -300 0 0 0.4 0.4 {}
T {x low closes the channel. g turns on through the slow side of the
level shifter (b pulled down, then a lifted by MPA) and turns off
through its fast side (a pulled down by MNA), which adds to the gap
between phases. A switch driven straight from vdbl needs no complement. Sizes are
instance parameters, scaled with the load.} -200 340 0 0 0.3 0.3 {}
T {vdd gate, 5:1 over the pair;
wider than MNB so turn-off wins} -80 150 0 0 0.25 0.25 {}
T {source-driven from x,
no input inverter, 3.3:1} 240 150 0 0 0.25 0.25 {}
T {weak pair, flips against
the vdd-driven NMOS} -80 -170 0 0 0.25 0.25 {}
T {fanout 4 into
the output stage} 440 150 0 0 0.25 0.25 {}
T {0.5 ns edges,
72 to 80 um per pF} 640 150 0 0 0.25 0.25 {}
N -200 -200 20 -200 {lab=vdbl}
N 20 -200 220 -200 {lab=vdbl}
N 220 -200 420 -200 {lab=vdbl}
N 420 -200 620 -200 {lab=vdbl}
N 20 -200 20 -130 {lab=vdbl}
N 220 -200 220 -130 {lab=vdbl}
N 420 -200 420 -130 {lab=vdbl}
N 620 -200 620 -130 {lab=vdbl}
N -200 280 20 280 {lab=vss}
N 20 280 420 280 {lab=vss}
N 420 280 620 280 {lab=vss}
N 20 130 20 280 {lab=vss}
N 420 130 420 280 {lab=vss}
N 620 130 620 280 {lab=vss}
N -200 100 -100 100 {lab=x}
N -100 100 -20 100 {lab=x}
N -100 100 -100 200 {lab=x}
N -100 200 220 200 {lab=x}
N 220 200 220 130 {lab=x}
N -200 240 140 240 {lab=vdd}
N 140 240 140 100 {lab=vdd}
N 140 100 180 100 {lab=vdd}
N 20 -70 20 -20 {lab=a}
N 20 -20 20 0 {lab=a}
N 20 0 20 70 {lab=a}
N 20 -20 120 -20 {lab=a}
N 120 -20 120 -100 {lab=a}
N 120 -100 180 -100 {lab=a}
N 220 -70 220 40 {lab=b}
N 220 40 220 70 {lab=b}
N 220 40 -60 40 {lab=b}
N -60 40 -60 -100 {lab=b}
N -60 -100 -20 -100 {lab=b}
N 20 0 340 0 {lab=a}
N 340 0 340 -100 {lab=a}
N 340 -100 380 -100 {lab=a}
N 340 0 340 100 {lab=a}
N 340 100 380 100 {lab=a}
N 420 -70 420 0 {lab=mid}
N 420 0 420 70 {lab=mid}
N 420 0 540 0 {lab=mid}
N 540 0 540 -100 {lab=mid}
N 540 -100 580 -100 {lab=mid}
N 540 0 540 100 {lab=mid}
N 540 100 580 100 {lab=mid}
N 620 -70 620 0 {lab=g}
N 620 0 620 70 {lab=g}
N 620 0 1000 0 {lab=g}
N 20 100 60 100 {lab=vss}
N 220 100 260 100 {lab=vss}
N 420 100 460 100 {lab=vss}
N 620 100 660 100 {lab=vss}
N 20 -100 60 -100 {lab=vdbl}
N 220 -100 260 -100 {lab=vdbl}
N 420 -100 460 -100 {lab=vdbl}
N 620 -100 660 -100 {lab=vdbl}
C {ipin.sym} -200 100 0 0 {name=p1 lab=x}
C {opin.sym} 1000 0 0 0 {name=p2 lab=g}
C {iopin.sym} -200 240 2 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -200 2 0 {name=p5 lab=vdbl}
C {iopin.sym} -200 280 2 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MNA
l=0.45u
w=\{wna\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MNB
l=0.45u
w=\{wnb\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MPA
l=0.4u
w=\{wpl\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MPB
l=0.4u
w=\{wpl\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MNM
l=0.45u
w=\{wnm\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MPM
l=0.4u
w=\{wpm\}
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MNO
l=0.45u
w=\{wn\}
ng=\{ngn\}
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MPO
l=0.4u
w=\{wp\}
ng=\{ngp\}
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 100 2 0 {name=l1 lab=vss}
C {lab_pin.sym} 260 100 2 0 {name=l2 lab=vss}
C {lab_pin.sym} 460 100 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 660 100 2 0 {name=l4 lab=vss}
C {lab_pin.sym} 60 -100 2 0 {name=l6 lab=vdbl}
C {lab_pin.sym} 260 -100 2 0 {name=l7 lab=vdbl}
C {lab_pin.sym} 460 -100 2 0 {name=l8 lab=vdbl}
C {lab_pin.sym} 660 -100 2 0 {name=l9 lab=vdbl}
