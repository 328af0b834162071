v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
etagear_drv_gnd   vdd output stage of a ground-switch channel
------------------------------------------------------------------------------} -200 -440 0 0 0.4 0.4 {}
T {output} -40 -300 0 0 0.4 0.4 {}
T {x low closes the channel. The thin-oxide ground switch swings 0 to vdd,
so no level shift is needed. The NMOS is weak and long, so g falls
slowly and the ground switch opens after the floating switches of its
phase, whose gates pass through the power train's level shifters. Sizes
are instance parameters, scaled with the load.} -200 340 0 0 0.3 0.3 {}
T {rise sets the gap to
the other phase} 60 -170 0 0 0.25 0.25 {}
T {weak and long: slow fall,
ground switch opens last} 60 150 0 0 0.25 0.25 {}
N -200 -200 20 -200 {lab=vdd}
N 20 -200 20 -130 {lab=vdd}
N -200 280 20 280 {lab=vss}
N 20 130 20 280 {lab=vss}
N -200 0 -60 0 {lab=x}
N -60 0 -60 -100 {lab=x}
N -60 -100 -20 -100 {lab=x}
N -60 0 -60 100 {lab=x}
N -60 100 -20 100 {lab=x}
N 20 -70 20 0 {lab=g}
N 20 0 20 70 {lab=g}
N 20 0 200 0 {lab=g}
N 20 100 60 100 {lab=vss}
N 20 -100 60 -100 {lab=vdd}
C {ipin.sym} -200 0 0 0 {name=p1 lab=x}
C {opin.sym} 200 0 0 0 {name=p2 lab=g}
C {iopin.sym} -200 -200 2 0 {name=p4 lab=vdd}
C {iopin.sym} -200 280 2 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNO
l=\{lno\}
w=\{wn\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPO
l=0.13u
w=\{wp\}
ng=\{ngp\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 100 2 0 {name=l1 lab=vss}
C {lab_pin.sym} 60 -100 2 0 {name=l6 lab=vdd}
