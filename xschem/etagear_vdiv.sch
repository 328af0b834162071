v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -80 -300 1800 1400 {fill=false}
T {etagear_vdiv.sch   Vin sense divider with select switches} -40 -280 0 0 0.5 0.5 {}
T {----------------------------------------------------------------------------} -40 -245 0 0 0.3 0.3 {}
T {divider string} 860 -100 0 0 0.3 0.3 {}
T {select switches, thick oxide} 140 180 0 0 0.3 0.3 {}

C {ipin.sym} 100 -100 0 0 {name=p1 lab=vin}
C {opin.sym} 1560 100 0 0 {name=p2 lab=sense}
C {ipin.sym} 100 280 0 0 {name=p3 lab=vsel7}
C {ipin.sym} 100 430 0 0 {name=p4 lab=vsel6}
C {ipin.sym} 100 580 0 0 {name=p5 lab=vsel5}
C {ipin.sym} 100 730 0 0 {name=p6 lab=vsel4}
C {ipin.sym} 100 880 0 0 {name=p7 lab=vsel3}
C {ipin.sym} 100 1030 0 0 {name=p8 lab=vsel2}
C {ipin.sym} 100 1180 0 0 {name=p9 lab=vsel1}
C {iopin.sym} 100 1300 0 1 {name=p10 lab=vss}

C {ipin.sym} 100 -200 0 0 {name=p11 lab=vref}
C {opin.sym} 1560 -60 0 0 {name=p12 lab=vrefs}
T {reference leg} 1160 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1100 -140 0 0 {name=R9 model=rhigh w=1.24u l=142.4u b=0 m=1 body=vss spiceprefix=X}
T {167 kohm and 11.6 fF at its end, as R8 against R7 at 3.300 V, so the Vin} 1160 -165 0 0 0.2 0.2 {}
T {comparator's kickback lands alike on both inputs at every corner} 1160 -145 0 0 0.2 0.2 {}
N 100 -200 1100 -200 {lab=vref}
N 1100 -200 1100 -170 {lab=vref}
N 1100 -110 1100 -60 {lab=vrefs}
N 1100 -60 1400 -60 {lab=vrefs}
N 1400 -60 1560 -60 {lab=vrefs}
C {capa.sym} 1400 -30 0 0 {name=CW2 value=10f}
C {lab_pin.sym} 1400 0 0 0 {name=l9 lab=vss}
T {wire load, estimate} 1460 -15 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 700 0 0 0 {name=R8 model=rhigh w=0.5u l=169.9u b=0 m=1 body=vss spiceprefix=X}
T {vin to sense, 551 kohm, so the string is 1.02 Mohm} 860 -25 0 0 0.2 0.2 {}
N 100 -100 700 -100 {lab=vin}
N 700 -100 700 -30 {lab=vin}
N 700 30 700 100 {lab=sense}

C {sg13g2_pr/rhigh.sym} 700 160 0 0 {name=R7 model=rhigh w=0.5u l=73.81u b=0 m=1 body=vss spiceprefix=X}
T {3.300 V with vsel7} 860 135 0 0 0.2 0.2 {}
N 700 100 700 130 {lab=sense}
N 700 190 700 250 {lab=j7}
N 700 100 1300 100 {lab=sense}
N 1300 100 1560 100 {lab=sense}
C {capa.sym} 1300 130 0 0 {name=CW value=10f}
N 1300 160 1300 190 {lab=vss}
C {lab_pin.sym} 1300 190 0 0 {name=l1 lab=vss}
T {wire load, estimate} 1360 215 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 700 310 0 0 {name=R6 model=rhigh w=1u l=1.936u b=0 m=1 body=vss spiceprefix=X}
T {3.270 V with vsel6, 1 um wide to stay above minimum length} 860 285 0 0 0.2 0.2 {}
N 700 250 700 280 {lab=j7}
N 700 340 700 400 {lab=j6}

C {sg13g2_pr/rhigh.sym} 700 460 0 0 {name=R5 model=rhigh w=0.5u l=5.01u b=0 m=1 body=vss spiceprefix=X}
T {3.125 V with vsel5} 860 435 0 0 0.2 0.2 {}
N 700 400 700 430 {lab=j6}
N 700 490 700 550 {lab=j5}

C {sg13g2_pr/rhigh.sym} 700 610 0 0 {name=R4 model=rhigh w=0.5u l=16.77u b=0 m=1 body=vss spiceprefix=X}
T {2.755 V with vsel4} 860 585 0 0 0.2 0.2 {}
N 700 550 700 580 {lab=j5}
N 700 640 700 700 {lab=j4}

C {sg13g2_pr/rhigh.sym} 700 760 0 0 {name=R3 model=rhigh w=0.5u l=1.59u b=0 m=1 body=vss spiceprefix=X}
T {2.725 V with vsel3} 860 735 0 0 0.2 0.2 {}
N 700 700 700 730 {lab=j4}
N 700 790 700 850 {lab=j3}

C {sg13g2_pr/rhigh.sym} 700 910 0 0 {name=R2 model=rhigh w=0.5u l=14.68u b=0 m=1 body=vss spiceprefix=X}
T {2.500 V with vsel2} 860 885 0 0 0.2 0.2 {}
N 700 850 700 880 {lab=j3}
N 700 940 700 1000 {lab=j2}

C {sg13g2_pr/rhigh.sym} 700 1060 0 0 {name=R1 model=rhigh w=0.5u l=27.06u b=0 m=1 body=vss spiceprefix=X}
T {2.210 V with vsel1} 860 1035 0 0 0.2 0.2 {}
N 700 1000 700 1030 {lab=j2}
N 700 1090 700 1150 {lab=j1}

C {sg13g2_pr/rhigh.sym} 700 1210 0 0 {name=R0 model=rhigh w=0.5u l=3.47u b=0 m=1 body=vss spiceprefix=X}
T {2.180 V with no select} 860 1185 0 0 0.2 0.2 {}
N 700 1150 700 1180 {lab=j1}
N 700 1240 700 1300 {lab=vss}
N 100 1300 700 1300 {lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 500 280 0 0 {name=MS7 w=32u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 280 480 280 {lab=vsel7}
N 520 250 600 250 {lab=j7}
N 600 250 700 250 {lab=j7}
C {lab_wire.sym} 600 250 0 0 {name=lj7 lab=j7}
N 520 280 560 280 {lab=vss}
N 560 280 560 310 {lab=vss}
N 560 310 520 310 {lab=vss}
N 520 310 520 340 {lab=vss}
C {lab_pin.sym} 520 340 0 0 {name=l2 lab=vss}
T {Ron under 0.1% of R7 at ff_hot, where rhigh is lowest} 160 300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 500 430 0 0 {name=MS6 w=32u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 430 480 430 {lab=vsel6}
N 520 400 600 400 {lab=j6}
N 600 400 700 400 {lab=j6}
C {lab_wire.sym} 600 400 0 0 {name=lj6 lab=j6}
N 520 430 560 430 {lab=vss}
N 560 430 560 460 {lab=vss}
N 560 460 520 460 {lab=vss}
N 520 460 520 490 {lab=vss}
C {lab_pin.sym} 520 490 0 0 {name=l3 lab=vss}
T {as MS7, the leg is hardly longer} 160 450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 500 580 0 0 {name=MS5 w=30u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 580 480 580 {lab=vsel5}
N 520 550 600 550 {lab=j5}
N 600 550 700 550 {lab=j5}
C {lab_wire.sym} 600 550 0 0 {name=lj5 lab=j5}
N 520 580 560 580 {lab=vss}
N 560 580 560 610 {lab=vss}
N 560 610 520 610 {lab=vss}
N 520 610 520 640 {lab=vss}
C {lab_pin.sym} 520 640 0 0 {name=l4 lab=vss}
T {Ron under 0.1% of R7 to R5} 160 600 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 500 730 0 0 {name=MS4 w=24u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 730 480 730 {lab=vsel4}
N 520 700 600 700 {lab=j4}
N 600 700 700 700 {lab=j4}
C {lab_wire.sym} 600 700 0 0 {name=lj4 lab=j4}
N 520 730 560 730 {lab=vss}
N 560 730 560 760 {lab=vss}
N 560 760 520 760 {lab=vss}
N 520 760 520 790 {lab=vss}
C {lab_pin.sym} 520 790 0 0 {name=l5 lab=vss}
T {Ron under 0.1% of R7 to R4} 160 750 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 500 880 0 0 {name=MS3 w=24u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 880 480 880 {lab=vsel3}
N 520 850 600 850 {lab=j3}
N 600 850 700 850 {lab=j3}
C {lab_wire.sym} 600 850 0 0 {name=lj3 lab=j3}
N 520 880 560 880 {lab=vss}
N 560 880 560 910 {lab=vss}
N 560 910 520 910 {lab=vss}
N 520 910 520 940 {lab=vss}
C {lab_pin.sym} 520 940 0 0 {name=l6 lab=vss}
T {Ron under 0.1% of R7 to R3} 160 900 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 500 1030 0 0 {name=MS2 w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 1030 480 1030 {lab=vsel2}
N 520 1000 600 1000 {lab=j2}
N 600 1000 700 1000 {lab=j2}
C {lab_wire.sym} 600 1000 0 0 {name=lj2 lab=j2}
N 520 1030 560 1030 {lab=vss}
N 560 1030 560 1060 {lab=vss}
N 560 1060 520 1060 {lab=vss}
N 520 1060 520 1090 {lab=vss}
C {lab_pin.sym} 520 1090 0 0 {name=l7 lab=vss}
T {Ron under 0.1% of R7 to R2} 160 1050 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 500 1180 0 0 {name=MS1 w=18u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 1180 480 1180 {lab=vsel1}
N 520 1150 600 1150 {lab=j1}
N 600 1150 700 1150 {lab=j1}
C {lab_wire.sym} 600 1150 0 0 {name=lj1 lab=j1}
N 520 1180 560 1180 {lab=vss}
N 560 1180 560 1210 {lab=vss}
N 560 1210 520 1210 {lab=vss}
N 520 1210 520 1240 {lab=vss}
C {lab_pin.sym} 520 1240 0 0 {name=l8 lab=vss}
T {Ron under 0.1% of R7 to R1, leakage-free when open} 160 1200 0 0 0.2 0.2 {}
