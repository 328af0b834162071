v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
etagear_pt_rf.sch   bootstrap rail refill between two rails
------------------------------------------------------------------} -320 -330 0 0 0.35 0.35 {}
T {MR joins rail bt to rail bs while the switch between their nodes is closed.
The rising gate of that switch (kick) lifts g about 1.8 V above bs through CC.
R1 returns g to bs between pulses. MK holds g at bs whenever bt sits a
threshold above bs, so a kick never joins two rails whose nodes differ.
MR and MK sit in the isolation box of their source rail bs, one box for
every refill cell on that rail, drawn in etagear_pt.} -320 -250 0 0 0.25 0.25 {}
N -300 60 -200 60 {lab=kick}
N -300 -40 -260 -40 {lab=g}
N -260 -40 80 -40 {lab=g}
N -200 0 -200 -40 {lab=g}
N -40 10 -40 -40 {lab=g}
N 120 -70 120 -120 {lab=bt}
N -120 -120 300 -120 {lab=bt}
N -80 40 -120 40 {lab=bt}
N -120 40 -120 -120 {lab=bt}
N 120 -10 120 100 {lab=bs}
N 120 -40 150 -40 {lab=bs}
N 150 -40 150 100 {lab=bs}
N -40 70 -40 100 {lab=bs}
N -40 40 -10 40 {lab=bs}
N -10 40 -10 100 {lab=bs}
N -260 20 -260 100 {lab=bs}
N -260 100 300 100 {lab=bs}
C {ipin.sym} -300 60 0 0 {name=p1 lab=kick}
C {iopin.sym} -300 -40 0 1 {name=p2 lab=g}
C {iopin.sym} 300 100 0 0 {name=p3 lab=bs}
C {iopin.sym} 300 -120 0 0 {name=p4 lab=bt}
C {iopin.sym} 300 240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 30 0 0 {name=CC
model=cap_cmim
w=14.0e-6
l=14.0e-6
m=1
spiceprefix=X
}
T {300 fF, 6x the gate of MR} -180 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -260 -10 0 0 {name=R1
w=0.5e-6
l=12e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {40 kohm, 14 ns with CC} -440 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -40 0 0 {name=MR
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {2 ns into 20 pF at 1 V overdrive} 160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 40 0 0 {name=MK
l=0.45u
w=\{wk\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {keeper, 1 um unless the kick
may come while the nodes differ} -40 130 0 0 0.2 0.2 {}
N -320 60 -300 60 {lab=kick}
N -320 60 -320 120 {lab=kick}
C {capa.sym} -320 150 0 0 {name=CPC
value=1.5f
m=1}
C {lab_pin.sym} -320 180 0 0 {name=l9 lab=vss}
T {CC bottom plate
estimate 0.5 %} -420 200 0 0 0.2 0.2 {}
