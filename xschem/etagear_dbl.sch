v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -120 -700 3000 700 {fill=false}
T {etagear_dbl.sch   gate-drive rails pumped on demand} -80 -680 0 0 0.5 0.5 {}
T {------------------------------------------------------------------------} -80 -645 0 0 0.3 0.3 {}
T {plate drivers} 220 -10 0 0 0.3 0.3 {}
T {doubler to vdbl (vlo + vdd)} 640 -130 0 0 0.3 0.3 {}
T {feed} 200 -300 0 0 0.3 0.3 {}
T {vdbl hold} 1330 -280 0 0 0.3 0.3 {}
T {vtri hold while disabled} 1900 -640 0 0 0.3 0.3 {}
T {second stage to vtri (vdbl + vdd)} 1840 -130 0 0 0.3 0.3 {}

C {ipin.sym} 0 160 0 0 {name=p5 lab=pump}
C {ipin.sym} 0 560 0 0 {name=p6 lab=en}
C {iopin.sym} 0 20 0 1 {name=p1 lab=vout}
C {opin.sym} 2900 -160 0 0 {name=p2 lab=vdbl}
C {opin.sym} 2900 -60 0 0 {name=p3 lab=vtri}
C {iopin.sym} 0 -100 0 1 {name=p7 lab=vdd}
C {iopin.sym} 0 480 0 1 {name=p8 lab=vss}
N 0 -100 60 -100 {lab=vdd}
C {lab_pin.sym} 60 -100 0 1 {name=l1 lab=vdd}
N 0 480 60 480 {lab=vss}
C {lab_pin.sym} 60 480 0 1 {name=l2 lab=vss}
N 0 560 60 560 {lab=en}
N 60 560 120 560 {lab=en}
N 120 560 120 570 {lab=en}
C {sg13g2_pr/rhigh.sym} 120 600 0 0 {name=RP model=rhigh w=0.5u l=600u b=0 m=1 body=vss spiceprefix=X}
N 120 630 120 660 {lab=pre}
N 120 660 180 660 {lab=pre}
N 180 660 180 580 {lab=pre}
N 180 580 200 580 {lab=pre}
C {lab_wire.sym} 150 660 0 0 {name=l47 lab=pre}
N 180 660 180 690 {lab=pre}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 720 0 0 {name=MP w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 720 0 0 {name=l48 lab=lifted}
C {lab_pin.sym} 180 720 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 180 750 0 1 {name=l50 lab=vss}
T {2 Mohm from en, 0.6 uA
while MP holds pre low} -220 610 0 0 0.2 0.2 {}
T {1 um hv: its gate, lifted,
swings to vdbl} 230 700 0 0 0.2 0.2 {}
T {start-up charge} 80 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 580 0 0 {name=M18 w=100u l=0.13u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 550 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 240 580 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 240 610 0 1 {name=l46 lab=vout}
T {follower from vdd: Vout reaches about 0.6 V before the first
pulse, so vdbl, the kick of the floating shifters, starts near
vout + vdd. MP opens it once vdbl is up, because at ff_hot it
would hold a 1.0 V Vout from vdd at light load} 300 570 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M1 w=80u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=M2 w=40u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=M3 w=80u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 220 0 0 {name=M4 w=40u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 100 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 320 220 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 320 250 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 520 70 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 520 100 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 520 220 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 520 250 0 1 {name=l10 lab=vss}
N 0 160 100 160 {lab=pump}
N 100 160 280 160 {lab=pump}
N 280 100 280 160 {lab=pump}
N 280 160 280 220 {lab=pump}
N 320 130 320 160 {lab=bottom_a}
N 320 160 320 190 {lab=bottom_a}
N 320 160 400 160 {lab=bottom_a}
N 400 160 480 160 {lab=bottom_a}
N 480 100 480 160 {lab=bottom_a}
N 480 160 480 220 {lab=bottom_a}
N 520 130 520 160 {lab=bottom_b}
N 520 160 520 190 {lab=bottom_b}
N 520 160 560 160 {lab=bottom_b}
T {150 pF plate in about 5 ns} 200 280 0 0 0.2 0.2 {}

N 400 160 400 400 {lab=bottom_a}
N 400 400 460 400 {lab=bottom_a}
N 460 400 700 400 {lab=bottom_a}
N 700 400 700 330 {lab=bottom_a}
N 560 160 560 440 {lab=bottom_b}
N 560 440 940 440 {lab=bottom_b}
N 940 440 1000 440 {lab=bottom_b}
N 1000 440 1000 330 {lab=bottom_b}
C {capa.sym} 460 430 0 0 {name=CPA value=750f}
C {capa.sym} 940 470 0 0 {name=CPB value=750f}
C {lab_pin.sym} 460 460 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 940 500 0 0 {name=l12 lab=vss}
T {bottom plate, estimate} 470 470 0 0 0.2 0.2 {}
T {bottom plate, estimate} 950 510 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=CA model=cap_cmim w=100u l=100u m=10 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=CB model=cap_cmim w=100u l=100u m=10 spiceprefix=X}
T {150 pF: the driver, the refills and the vtri stage
draw about 20 pC a pulse from vdbl} 720 330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 680 180 0 0 {name=M5 w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 60 0 0 {name=M6 w=40u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 180 0 0 {name=M7 w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 60 0 0 {name=M8 w=40u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {thin oxide in the box of vlo: each device spans
one vdd, and at ss_cold the pump must lift vdbl
with a pulse on every clock. 20 um: wider ones
conduct across more of each plate edge} 640 -250 0 0 0.2 0.2 {}
T {well on vdbl} 840 100 0 0 0.2 0.2 {}

N 0 20 60 20 {lab=vout}
C {lab_pin.sym} 60 20 0 1 {name=l54 lab=vout}
N 540 20 700 20 {lab=vlo}
N 700 20 1000 20 {lab=vlo}
N 700 20 700 150 {lab=vlo}
N 700 180 730 180 {lab=vout}
C {lab_pin.sym} 730 180 0 1 {name=l65 lab=vout}
N 1000 20 1000 150 {lab=vlo}
N 1000 180 1030 180 {lab=vout}
C {lab_pin.sym} 1030 180 0 1 {name=l66 lab=vout}
N 700 210 700 240 {lab=top_a}
N 700 240 700 270 {lab=top_a}
N 700 240 800 240 {lab=top_a}
N 800 90 800 240 {lab=top_a}
N 800 240 900 240 {lab=top_a}
N 900 240 900 180 {lab=top_a}
N 900 180 960 180 {lab=top_a}
N 900 180 900 60 {lab=top_a}
N 900 60 1060 60 {lab=top_a}
N 1000 210 1000 240 {lab=top_b}
N 1000 240 1000 270 {lab=top_b}
N 1000 240 1100 240 {lab=top_b}
N 1100 90 1100 240 {lab=top_b}
N 1100 240 1160 240 {lab=top_b}
N 1160 240 1160 -20 {lab=top_b}
N 1160 -20 620 -20 {lab=top_b}
N 620 -20 620 60 {lab=top_b}
N 620 60 620 180 {lab=top_b}
N 620 180 660 180 {lab=top_b}
N 620 60 760 60 {lab=top_b}
N 800 30 800 60 {lab=vdbl}
N 1100 30 1100 60 {lab=vdbl}
N 800 30 800 -60 {lab=vdbl}
N 1100 30 1100 -60 {lab=vdbl}
N 800 -60 1100 -60 {lab=vdbl}
N 1100 -60 1300 -60 {lab=vdbl}

C {sg13g2_pr/isolbox.sym} 850 420 0 0 {name=D1 l=30u w=20u model=isolbox spiceprefix=X}
C {lab_pin.sym} 850 360 0 0 {name=l13 lab=vout}
C {lab_pin.sym} 850 420 0 1 {name=l14 lab=vdbl}
C {lab_pin.sym} 850 480 0 0 {name=l15 lab=vss}
T {isolated p-well of M5, M7 on vout, the lowest
of their nodes, so the box stays reverse-biased
while vlo sits on vdd} 870 380 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CRES model=cap_cmim w=100u l=100u m=7 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l16 lab=vss}
N 1300 -60 1300 -30 {lab=vdbl}
T {reservoir 105 pF, bottom plate on vss} 1220 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -120 0 0 {name=M9 w=10u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l17 lab=vtri}
C {lab_pin.sym} 1420 -120 0 1 {name=l67 lab=vtri}
N 1420 -90 1420 -60 {lab=vdbl}
N 1300 -60 1420 -60 {lab=vdbl}
N 1420 -60 1800 -60 {lab=vdbl}
N 1800 -60 1800 -160 {lab=vdbl}
N 1800 -160 2900 -160 {lab=vdbl}
N 1800 -60 1800 20 {lab=vdbl}
N 1170 -200 1260 -200 {lab=lifted}
C {lab_wire.sym} 1260 -200 0 0 {name=l43 lab=lifted}
C {lab_pin.sym} 1380 -120 0 0 {name=l68 lab=lifted_t}
T {10 um: with MT, wide enough to hold vdbl near vdd at start,} 1440 -250 0 0 0.2 0.2 {}
T {weak enough that the ss_cold pump lifts vdbl past it;} 1440 -230 0 0 0.2 0.2 {}
T {fed from vtri, so vdbl never sits above vtri while held} 1440 -210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -300 0 0 {name=MA w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -330 0 1 {name=l40 lab=vdbl}
C {lab_pin.sym} 1130 -300 0 0 {name=l41 lab=vdd}
N 1170 -300 1170 -330 {lab=vdbl}
N 1170 -270 1170 -200 {lab=lifted}
T {turns MP on, the follower off, once vdbl is a threshold above vdd} 800 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1170 -140 0 0 {name=RX model=rhigh w=0.5u l=600u b=0 m=1 body=vss spiceprefix=X}
N 1170 -200 1170 -170 {lab=lifted}
C {lab_pin.sym} 1170 -110 0 0 {name=l42 lab=vss}
T {2 Mohm holds MP off below that,} 930 -160 0 0 0.2 0.2 {}
T {about 1 uA from vdbl above it} 930 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=M10 w=16u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=M11 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=M12 w=16u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 220 0 0 {name=M13 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1520 100 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1520 220 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1520 250 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1720 70 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1720 100 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1720 220 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1720 250 0 1 {name=l25 lab=vss}
T {vdd-level plate drive, 15 pF: vtri is up
before vout, so S5 and the rails it feeds
have drive from the first pulse} 1400 280 0 0 0.2 0.2 {}
N 100 160 100 520 {lab=pump}
N 100 520 1440 520 {lab=pump}
N 1440 520 1440 160 {lab=pump}
N 1440 160 1480 160 {lab=pump}
N 1480 100 1480 160 {lab=pump}
N 1480 160 1480 220 {lab=pump}
N 1520 130 1520 160 {lab=bottom_c}
N 1520 160 1520 190 {lab=bottom_c}
N 1520 160 1600 160 {lab=bottom_c}
N 1600 160 1680 160 {lab=bottom_c}
N 1680 100 1680 160 {lab=bottom_c}
N 1680 160 1680 220 {lab=bottom_c}
N 1720 130 1720 160 {lab=bottom_d}
N 1720 160 1720 190 {lab=bottom_d}
N 1720 160 1760 160 {lab=bottom_d}
N 1600 160 1600 400 {lab=bottom_c}
N 1600 400 1660 400 {lab=bottom_c}
N 1660 400 1900 400 {lab=bottom_c}
N 1900 400 1900 330 {lab=bottom_c}
N 1760 160 1760 440 {lab=bottom_d}
N 1760 440 2140 440 {lab=bottom_d}
N 2140 440 2200 440 {lab=bottom_d}
N 2200 440 2200 330 {lab=bottom_d}
C {capa.sym} 1660 430 0 0 {name=CPC value=75f}
C {capa.sym} 2140 470 0 0 {name=CPD value=75f}
C {lab_pin.sym} 1660 460 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 2140 500 0 0 {name=l27 lab=vss}
T {bottom plate, estimate} 1670 470 0 0 0.2 0.2 {}
T {bottom plate, estimate} 2150 510 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1900 300 0 0 {name=CC model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2200 300 0 0 {name=CD model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
T {15 pF, 2 pC a pulse} 1920 330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1880 180 0 0 {name=M14 w=20u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 60 0 0 {name=M15 w=40u l=0.4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 180 0 0 {name=M16 w=20u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 60 0 0 {name=M17 w=40u l=0.4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {well on vdbl} 1760 120 0 0 0.2 0.2 {}
T {well on vtri} 2040 100 0 0 0.2 0.2 {}

N 1800 20 1900 20 {lab=vdbl}
N 1900 20 2200 20 {lab=vdbl}
N 1900 20 1900 150 {lab=vdbl}
N 1900 150 1900 180 {lab=vdbl}
N 2200 20 2200 150 {lab=vdbl}
N 2200 150 2200 180 {lab=vdbl}
N 1900 210 1900 240 {lab=top_c}
N 1900 240 1900 270 {lab=top_c}
N 1900 240 2000 240 {lab=top_c}
N 2000 90 2000 240 {lab=top_c}
N 2000 240 2100 240 {lab=top_c}
N 2100 240 2100 180 {lab=top_c}
N 2100 180 2160 180 {lab=top_c}
N 2100 180 2100 60 {lab=top_c}
N 2100 60 2260 60 {lab=top_c}
N 2200 210 2200 240 {lab=top_d}
N 2200 240 2200 270 {lab=top_d}
N 2200 240 2300 240 {lab=top_d}
N 2300 90 2300 240 {lab=top_d}
N 2300 240 2360 240 {lab=top_d}
N 2360 240 2360 -20 {lab=top_d}
N 2360 -20 1820 -20 {lab=top_d}
N 1820 -20 1820 60 {lab=top_d}
N 1820 60 1820 180 {lab=top_d}
N 1820 180 1860 180 {lab=top_d}
N 1820 60 1960 60 {lab=top_d}
N 2000 30 2000 60 {lab=vtri}
N 2300 30 2300 60 {lab=vtri}
N 2000 30 2000 -60 {lab=vtri}
N 2300 30 2300 -60 {lab=vtri}
N 2000 -60 2300 -60 {lab=vtri}
N 2300 -60 2500 -60 {lab=vtri}
N 2500 -60 2900 -60 {lab=vtri}
N 2500 -60 2500 -30 {lab=vtri}

C {sg13g2_pr/isolbox.sym} 2050 420 0 0 {name=D2 l=25u w=20u model=isolbox spiceprefix=X}
C {lab_pin.sym} 2050 360 0 0 {name=l28 lab=vdbl}
C {lab_pin.sym} 2050 420 0 1 {name=l29 lab=vtri}
C {lab_pin.sym} 2050 480 0 0 {name=l30 lab=vss}
T {isolated p-well of M14, M16} 2070 380 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=CTRI model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 30 0 0 {name=l31 lab=vdbl}
T {reservoir 15 pF on vdbl: vtri rises with vdbl at
power-up, so the box of M14, M16 stays reverse-biased} 2420 60 0 0 0.2 0.2 {}
C {lab_wire.sym} 400 280 0 0 {name=l32 lab=bottom_a}
C {lab_wire.sym} 560 300 0 0 {name=l33 lab=bottom_b}
C {lab_wire.sym} 750 240 0 0 {name=l34 lab=top_a}
C {lab_wire.sym} 1050 240 0 0 {name=l35 lab=top_b}
C {lab_wire.sym} 1600 280 0 0 {name=l36 lab=bottom_c}
C {lab_wire.sym} 1760 300 0 0 {name=l37 lab=bottom_d}
C {lab_wire.sym} 1950 240 0 0 {name=l38 lab=top_c}
C {lab_wire.sym} 2250 240 0 0 {name=l39 lab=top_d}

C {ipin.sym} 0 -175 0 0 {name=p9 lab=boost}
N 0 -175 140 -175 {lab=boost}
N 140 -220 140 -130 {lab=boost}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -220 0 0 {name=MIP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -130 0 0 {name=MIN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -250 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 180 -220 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 180 -130 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 180 -100 0 1 {name=l58 lab=vss}
N 180 -190 180 -160 {lab=boost_n}
N 180 -175 320 -175 {lab=boost_n}
C {lab_wire.sym} 260 -175 0 0 {name=l59 lab=boost_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -175 0 0 {name=MFV w=100u l=0.13u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -205 0 1 {name=l60 lab=vdd}
N 360 -205 360 -175 {lab=vdd}
N 360 -145 360 -40 {lab=vlo}
N 360 -40 480 -40 {lab=vlo}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -90 0 0 {name=MFO w=100u l=0.13u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -120 0 1 {name=l61 lab=vout}
C {lab_pin.sym} 480 -90 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 440 -90 0 0 {name=l63 lab=boost}
N 480 -60 480 -40 {lab=vlo}
N 480 -40 540 -40 {lab=vlo}
N 540 -40 540 20 {lab=vlo}
C {lab_wire.sym} 540 -10 0 0 {name=l64 lab=vlo}
T {vdd while boost is high: from enable and after
a sag the pump runs on vdd, so the gate drive
does not wait for the Vout it has to build} 220 -380 0 0 0.2 0.2 {}
T {100 um each: a few ohm in series with M5, M7} 380 -250 0 0 0.2 0.2 {}
T {well on vdd, the highest of vout and vlo} 500 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -480 0 0 {name=MEP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -380 0 0 {name=MEN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -510 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2000 -480 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 2000 -380 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2000 -350 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1900 -430 0 0 {name=l73 lab=en}
N 1900 -430 1960 -430 {lab=en}
N 1960 -480 1960 -380 {lab=en}
N 2000 -450 2000 -410 {lab=en_n}
N 2000 -430 2080 -430 {lab=en_n}
C {lab_wire.sym} 2060 -430 0 0 {name=l74 lab=en_n}
T {minimum inverter:
one gate load} 1860 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -450 0 0 {name=MDC w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -360 0 0 {name=MD w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -450 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2200 -450 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 2200 -360 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2200 -330 0 1 {name=l78 lab=vss}
N 2080 -430 2080 -360 {lab=en_n}
N 2080 -360 2160 -360 {lab=en_n}
N 2200 -420 2200 -390 {lab=casc}
C {lab_wire.sym} 2200 -405 0 0 {name=l86 lab=casc}
N 2200 -480 2200 -560 {lab=lifted_t}
N 2200 -560 2560 -560 {lab=lifted_t}
C {lab_wire.sym} 2300 -560 0 0 {name=l79 lab=lifted_t}
T {MDC, gate on vdd, keeps each
device under 2.6 V with
lifted_t at vtri} 2220 -520 0 0 0.2 0.2 {}
T {2 um long: a few uA, so MB
wins while vtri is still up
after en falls} 2220 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -610 0 0 {name=MB w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 -640 0 1 {name=l80 lab=vtri}
C {lab_pin.sym} 2400 -610 0 1 {name=l81 lab=vtri}
C {lab_pin.sym} 2360 -610 0 0 {name=l82 lab=vdd}
N 2400 -580 2400 -560 {lab=lifted_t}
T {lifts lifted_t to vtri once vtri is a
threshold above vdd: MT and M9 off} 2430 -680 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -470 0 0 {name=MT w=10u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -500 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2600 -470 0 1 {name=l84 lab=vtri}
C {lab_pin.sym} 2600 -440 0 1 {name=l85 lab=vtri}
N 2560 -560 2560 -470 {lab=lifted_t}
T {10 um, as M9, which it feeds:
holds vtri at vdd while the pump
is idle, so the box of M14, M16
stays reverse-biased} 2630 -420 0 0 0.2 0.2 {}
