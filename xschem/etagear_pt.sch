v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------------------
etagear_pt.sch   folding Dickson power train with bootstrapped drive
------------------------------------------------------------------------------------------} -1000 -1450 0 0 0.5 0.5 {}
T {Power train: C1, C2 and C3 with S1 to S12, wired as drawn. Every floating switch is an isolated
sg13_hv NMOS whose p-well and deep n-well sit on its own source, driven by one etagear_pt_ls cell
from the bootstrap rail of that source. Rails: b1t (n1t), b1b (n1b), b2t (n2t), b2b (n2b), b3t (n3t),
b3b (n3b), and vtri for vout. Bootstrap chain: each etagear_pt_rf cell joins the rails of two nodes
while the switch between those nodes is closed, kicked by that switch's gate, so rails are refilled
only when pulses fire. Roots are vdbl (rails of nodes that S3, S6, S11 hold at 0) and vtri (rails of
nodes that a closed switch holds at vout). RF4B refills b1t on the edge of S5, because S4, closed
in both phases of 1/2 and 2/3, opens only for the short gap between pulses and its own edge is too
small there. RF8B and RF9B do the same for b3t and b3b on the edge of S3. RF3, RF6, RF11, RF8B
and RF9B are kicked by vdd-level ground gates, which lift their refill gates about 1 V.} -1000 -1300 0 0 0.3 0.3 {}
T {Switch table. R of the hv NMOS is from runs at full vdbl drive (2.08 V ss_cold, 2.32 V ff_hot): 1790 and 2160 ohm um.
The ground switches S3, S6 and S11 are lv NMOS on vdd drive (1.08 V ss_cold, 1.32 V ff_hot): 730 and 660 ohm um.
Floating switches see 0.1 to 0.4 V less drive from their rails (pt bench, tt), about 15 % more resistance.
switch  nodes      source   source level ph1 / ph2 (x vout)                     drive   width   R ss_cold / ff_hot
                             1/3        1/2        2/5        2/3
S1      vin-n1t    n1t      3 / -      2 / -      2.5 / -    1.5 / -           b1t     600u    3.0 / 3.6 ohm
S2      n1b-vout   n1b      1 / -      1 / -      1 / -      1 / -             b1b     300u    6.0 / 7.2 ohm
S3      n1b-vss    vss      - / 0      - / 0      - / 0      open              vdd     300u lv 2.4 / 2.2 ohm
S4      n1t-n2t    n2t      - / 2      2 / 1      - / 1.5    1.5 / 1           b2t     600u    3.0 / 3.6 ohm
S5      n2t-vout   vout     1 / -      - / 1      1 / -      - / 1             vtri    600u    3.0 / 3.6 ohm
S6      n2b-vss    vss      0 / -      - / 0      open       open              vdd     300u lv 2.4 / 2.2 ohm
S7      n2b-vout   n2b      - / 1      1 / -      - / 1      1 / -             b2b     300u    6.0 / 7.2 ohm
S8      n2t-n3t    n3t      1 / 2      2 / 1      - / 1.5    1.5 / -           b3t     200u    9.0 / 10.8 ohm
S9      n2b-n3b    n3b      0 / 1      1 / 0      - / 1      1 / -             b3b     200u    9.0 / 10.8 ohm
S10     n3t-n2b    n2b      open       open       0.5 / -    - / 0.5           b2b     600u    3.0 / 3.6 ohm
S11     n3b-vss    vss      open       open       0 / -      - / 0             vdd     400u lv 1.8 / 1.6 ohm
S12     n1b-n2b    vss      open       open       open       - / 0.5           vdbl    300u    7.9 / 9.5 ohm (1.7 V)} -1000 1700 0 0 0.3 0.3 {}
T {S11 is sized against S5 and S10: a ratio step that puts C2 and C3 in series across vout
discharges their excess through S5, S10 and S11, and n3b sits at minus the excess times
R(S11) / R(loop), about 0.2 V for 1 V. S10 is wide so that a half pulse leaves little excess
for the moment S11 opens ahead of the shifted switches. S3 faces S4 and S5 with at most 0.5 V. S8 and S9 are kept
small because their channel charge pulls the floating pair n3t, n3b down when they close.} -1000 2300 0 0 0.3 0.3 {}
N -700 -560 0 -560 {lab=vin}
N 0 -560 0 -520 {lab=vin}
N -500 -560 -500 -620 {lab=vin}
N -500 -680 -500 -700 {lab=vss}
N -400 -560 -400 -590 {lab=vin}
N -400 -650 -400 -670 {lab=vss}
N 0 -460 0 -400 {lab=n1t}
N 0 -490 30 -490 {lab=n1t}
N 30 -490 30 -460 {lab=n1t}
N 30 -460 0 -460 {lab=n1t}
N -120 -490 -40 -490 {lab=gs1}
N 0 -400 570 -400 {lab=n1t}
N 0 -400 0 -280 {lab=n1t}
N 0 -220 0 60 {lab=n1b}
N 0 0 570 0 {lab=n1b}
N -160 0 0 0 {lab=n1b}
N -160 60 -160 80 {lab=vss}
N 0 120 0 300 {lab=vss}
N 0 90 30 90 {lab=vss}
N 30 90 30 120 {lab=vss}
N 30 120 0 120 {lab=vss}
N -40 90 -80 90 {lab=g3}
N 300 -30 300 0 {lab=n1b}
N 300 -60 330 -60 {lab=n1b}
N 330 -60 330 -30 {lab=n1b}
N 330 -30 300 -30 {lab=n1b}
N 300 -90 300 -150 {lab=vout}
N 240 -80 250 -80 {lab=gs2}
N 250 -80 250 -60 {lab=gs2}
N 250 -60 260 -60 {lab=gs2}
N 600 0 600 300 {lab=vss}
N 600 -40 600 -70 {lab=g12}
N 600 -400 630 -400 {lab=n2t}
N 630 -400 1670 -400 {lab=n2t}
N 580 -250 600 -250 {lab=gs4}
N 600 -250 600 -360 {lab=gs4}
N 900 -400 900 -320 {lab=n2t}
N 900 -260 900 -150 {lab=vout}
N 900 -290 930 -290 {lab=vout}
N 930 -290 930 -260 {lab=vout}
N 930 -260 900 -260 {lab=vout}
N 820 -290 860 -290 {lab=gs5}
N 300 -150 2500 -150 {lab=vout}
N 1100 -400 1100 -280 {lab=n2t}
N 1100 -220 1100 60 {lab=n2b}
N 630 0 1100 0 {lab=n2b}
N 1100 0 1670 0 {lab=n2b}
N 1000 0 1000 40 {lab=n2b}
N 1000 100 1000 120 {lab=vss}
N 1100 120 1100 300 {lab=vss}
N 1100 90 1130 90 {lab=vss}
N 1130 90 1130 120 {lab=vss}
N 1130 120 1100 120 {lab=vss}
N 1060 90 1020 90 {lab=g6}
N 1400 -140 1400 -150 {lab=vout}
N 1400 -80 1400 0 {lab=n2b}
N 1400 -110 1430 -110 {lab=n2b}
N 1430 -110 1430 -80 {lab=n2b}
N 1430 -80 1400 -80 {lab=n2b}
N 1320 -110 1360 -110 {lab=gs7}
N 1700 -400 1730 -400 {lab=n3t}
N 1730 -400 2200 -400 {lab=n3t}
N 1680 -250 1700 -250 {lab=gs8}
N 1700 -250 1700 -360 {lab=gs8}
N 1700 0 1730 0 {lab=n3b}
N 1730 0 2200 0 {lab=n3b}
N 1680 130 1700 130 {lab=gs9}
N 1700 130 1700 40 {lab=gs9}
N 1900 -400 1900 -280 {lab=n3t}
N 1900 -220 1900 -100 {lab=n2b}
N 1900 -100 1550 -100 {lab=n2b}
N 1550 -100 1550 0 {lab=n2b}
N 1900 -250 1930 -250 {lab=n2b}
N 1930 -250 1930 -220 {lab=n2b}
N 1930 -220 1900 -220 {lab=n2b}
N 1860 -500 1860 -250 {lab=gs10}
N 2200 -400 2200 -280 {lab=n3t}
N 2200 -220 2200 60 {lab=n3b}
N 2100 0 2100 40 {lab=n3b}
N 2100 100 2100 120 {lab=vss}
N 2200 120 2200 300 {lab=vss}
N 2200 90 2230 90 {lab=vss}
N 2230 90 2230 120 {lab=vss}
N 2230 120 2200 120 {lab=vss}
N 2160 90 2120 90 {lab=g11}
N 0 300 2500 300 {lab=vss}
N 2350 -170 2350 -150 {lab=vout}
N 2350 -230 2350 -260 {lab=vtri}
N 2450 -150 2450 -120 {lab=vout}
N 2450 -60 2450 -40 {lab=vss}
C {iopin.sym} -700 -560 0 1 {name=p1 lab=vin}
C {iopin.sym} 2500 -150 0 0 {name=p2 lab=vout}
C {iopin.sym} 2500 -560 0 0 {name=p3 lab=vdbl}
C {iopin.sym} 2500 -620 0 0 {name=p4 lab=vtri}
C {iopin.sym} 2500 300 0 0 {name=p5 lab=vss}
C {ipin.sym} -1000 -400 0 0 {name=p6 lab=g1}
C {ipin.sym} -1000 -360 0 0 {name=p7 lab=g1n}
C {ipin.sym} -1000 -320 0 0 {name=p8 lab=g3}
C {ipin.sym} -1000 -280 0 0 {name=p9 lab=g4}
C {ipin.sym} -1000 -240 0 0 {name=p10 lab=g4n}
C {ipin.sym} -1000 -200 0 0 {name=p11 lab=g5}
C {ipin.sym} -1000 -160 0 0 {name=p12 lab=g5n}
C {ipin.sym} -1000 -120 0 0 {name=p13 lab=g6}
C {ipin.sym} -1000 -80 0 0 {name=p14 lab=g7}
C {ipin.sym} -1000 -40 0 0 {name=p15 lab=g7n}
C {ipin.sym} -1000 0 0 0 {name=p16 lab=g8}
C {ipin.sym} -1000 40 0 0 {name=p17 lab=g8n}
C {ipin.sym} -1000 80 0 0 {name=p18 lab=g10}
C {ipin.sym} -1000 120 0 0 {name=p19 lab=g10n}
C {ipin.sym} -1000 160 0 0 {name=p20 lab=g11}
C {ipin.sym} -1000 200 0 0 {name=p21 lab=g12}
C {sg13g2_pr/cap_cmim.sym} -500 -650 0 0 {name=CIN
model=cap_cmim
w=70.0e-6
l=70.0e-6
m=28
spiceprefix=X
}
T {input bypass, 200 pF: 100 pF let vin at the
pin dip 107 mV under a pulse in the walk at tt;
the MIM breaks down above 15 V} -780 -780 0 0 0.2 0.2 {}
C {lab_pin.sym} -500 -700 0 0 {name=l3 lab=vss}
C {capa.sym} -400 -620 0 0 {name=CBIN
value=1p
m=1}
T {bottom plate
estimate 0.5 %} -380 -640 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 -670 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -490 0 0 {name=S1
l=0.45u
w=600u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {3 ohm, carries all input charge} 40 -520 0 0 0.2 0.2 {}
C {xschem/etagear_pt_ls.sym} -200 -490 0 0 {name=XLS1}
C {lab_pin.sym} -280 -510 0 0 {name=l5 lab=g1}
C {lab_pin.sym} -280 -470 0 0 {name=l6 lab=g1n}
C {lab_pin.sym} -200 -550 0 0 {name=l7 lab=b1t}
C {lab_pin.sym} -200 -430 0 0 {name=l8 lab=n1t}
C {lab_pin.sym} -160 -430 0 1 {name=l9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=C1
model=cap_cmim
w=70.0e-6
l=70.0e-6
m=54
spiceprefix=X
}
T {C1 400 pF, carries the charge of C2 and C3} 20 -290 0 0 0.2 0.2 {}
C {capa.sym} -160 30 0 0 {name=CP1
value=2p
m=1}
T {C1 bottom plate
estimate 0.5 %} -300 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -160 80 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 90 0 0 {name=S3
l=0.13u
w=300u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {2.4 ohm at ss_cold on a vdd gate, below half of S4 and S5,
so n1b stays near vss in phase 2; 0.5 pC of gate} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 90 0 0 {name=l11 lab=g3}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -60 0 0 {name=S2
l=0.45u
w=300u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {6 ohm, a quarter of the 1/2 charge} 340 -90 0 0 0.2 0.2 {}
C {xschem/etagear_pt_ls.sym} 160 -80 0 0 {name=XLS2}
C {lab_pin.sym} 80 -100 0 0 {name=l12 lab=g1}
C {lab_pin.sym} 80 -60 0 0 {name=l13 lab=g1n}
C {lab_pin.sym} 160 -140 0 0 {name=l14 lab=b1b}
C {lab_pin.sym} 160 -20 0 0 {name=l15 lab=n1b}
C {lab_pin.sym} 200 -20 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -20 1 0 {name=S12
l=0.45u
w=300u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {8 ohm at 1.7 V drive, only at 0.5 vout} 630 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -70 0 0 {name=l17 lab=g12}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -380 3 0 {name=S4
l=0.45u
w=600u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {3 ohm, closed between pulses in 1/2 and 2/3} 520 -460 0 0 0.2 0.2 {}
C {xschem/etagear_pt_ls.sym} 500 -250 0 0 {name=XLS4}
C {lab_pin.sym} 420 -270 0 0 {name=l18 lab=g4}
C {lab_pin.sym} 420 -230 0 0 {name=l19 lab=g4n}
C {lab_pin.sym} 500 -310 0 0 {name=l20 lab=b2t}
C {lab_pin.sym} 500 -190 0 0 {name=l21 lab=n2t}
C {lab_pin.sym} 540 -190 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -290 0 0 {name=S5
l=0.45u
w=600u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {3 ohm, all output charge of phase 2 in 1/2} 940 -330 0 0 0.2 0.2 {}
C {xschem/etagear_pt_ls.sym} 740 -290 0 0 {name=XLS5}
C {lab_pin.sym} 660 -310 0 0 {name=l23 lab=g5}
C {lab_pin.sym} 660 -270 0 0 {name=l24 lab=g5n}
C {lab_pin.sym} 740 -350 0 0 {name=l25 lab=vtri}
C {lab_pin.sym} 740 -230 0 0 {name=l26 lab=vout}
C {lab_pin.sym} 780 -230 0 1 {name=l27 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 -250 0 0 {name=C2
model=cap_cmim
w=70.0e-6
l=70.0e-6
m=27
spiceprefix=X
}
T {C2 200 pF} 1120 -290 0 0 0.2 0.2 {}
C {capa.sym} 1000 70 0 0 {name=CP2
value=1p
m=1}
T {C2 bottom plate
estimate 0.5 %} 880 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 120 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 90 0 0 {name=S6
l=0.13u
w=300u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {as S3} 1140 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 90 0 0 {name=l29 lab=g6}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -110 0 0 {name=S7
l=0.45u
w=300u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {6 ohm} 1440 -130 0 0 0.2 0.2 {}
C {xschem/etagear_pt_ls.sym} 1240 -110 0 0 {name=XLS7}
C {lab_pin.sym} 1160 -130 0 0 {name=l30 lab=g7}
C {lab_pin.sym} 1160 -90 0 0 {name=l31 lab=g7n}
C {lab_pin.sym} 1240 -170 0 0 {name=l32 lab=b2b}
C {lab_pin.sym} 1240 -50 0 0 {name=l33 lab=n2b}
C {lab_pin.sym} 1280 -50 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -380 3 0 {name=S8
l=0.45u
w=200u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {9 ohm, small channel charge} 1620 -460 0 0 0.2 0.2 {}
C {xschem/etagear_pt_ls.sym} 1600 -250 0 0 {name=XLS8}
C {lab_pin.sym} 1520 -270 0 0 {name=l35 lab=g8}
C {lab_pin.sym} 1520 -230 0 0 {name=l36 lab=g8n}
C {lab_pin.sym} 1600 -310 0 0 {name=l37 lab=b3t}
C {lab_pin.sym} 1600 -190 0 0 {name=l38 lab=n3t}
C {lab_pin.sym} 1640 -190 0 1 {name=l39 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 20 3 0 {name=S9
l=0.45u
w=200u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {9 ohm, matches S8} 1740 30 0 0 0.2 0.2 {}
C {xschem/etagear_pt_ls.sym} 1600 130 0 0 {name=XLS9}
C {lab_pin.sym} 1520 110 0 0 {name=l40 lab=g8}
C {lab_pin.sym} 1520 150 0 0 {name=l41 lab=g8n}
C {lab_pin.sym} 1600 70 0 0 {name=l42 lab=b3b}
C {lab_pin.sym} 1600 190 0 0 {name=l43 lab=n3b}
C {lab_pin.sym} 1640 190 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -250 0 0 {name=S10
l=0.45u
w=600u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {3 ohm, empties the C2 and C3 excess in a half pulse} 1940 -290 0 0 0.2 0.2 {}
C {xschem/etagear_pt_ls.sym} 1780 -500 0 0 {name=XLS10}
C {lab_pin.sym} 1700 -520 0 0 {name=l45 lab=g10}
C {lab_pin.sym} 1700 -480 0 0 {name=l46 lab=g10n}
C {lab_pin.sym} 1780 -560 0 0 {name=l47 lab=b2b}
C {lab_pin.sym} 1780 -440 0 0 {name=l48 lab=n2b}
C {lab_pin.sym} 1820 -440 0 1 {name=l49 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 -250 0 0 {name=C3
model=cap_cmim
w=70.0e-6
l=70.0e-6
m=27
spiceprefix=X
}
T {C3 200 pF, equal to C2} 2220 -290 0 0 0.2 0.2 {}
C {capa.sym} 2100 70 0 0 {name=CP3
value=1p
m=1}
T {C3 bottom plate
estimate 0.5 %} 1980 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 120 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 90 0 0 {name=S11
l=0.13u
w=400u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {1.8 ohm at ss_cold, below S3 for the
ratio-step excess; 0.6 pF on g11} 2240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 90 0 0 {name=l51 lab=g11}
C {sg13g2_pr/cap_cmim.sym} 2350 -200 0 0 {name=CB0
model=cap_cmim
w=40.0e-6
l=40.0e-6
m=8
spiceprefix=X
}
T {20 pF local vtri reservoir} 2370 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2350 -260 0 0 {name=l52 lab=vtri}
C {capa.sym} 2450 -90 0 0 {name=CPB0
value=96f
m=1}
C {lab_pin.sym} 2450 -40 0 0 {name=l53 lab=vss}
T {Bootstrap chain: refill cells, each kicked by the gate of the switch whose nodes it joins} -300 560 0 0 0.3 0.3 {}
C {xschem/etagear_pt_rf.sym} 0 700 0 0 {name=XRF3}
C {lab_pin.sym} -70 700 0 0 {name=l60 lab=g3}
C {lab_pin.sym} 0 640 0 0 {name=l61 lab=b1b}
C {lab_pin.sym} 0 760 0 0 {name=l62 lab=vdbl}
C {lab_pin.sym} 40 760 0 1 {name=l63 lab=vss}
T {vdbl to b1b} -40 800 0 0 0.2 0.2 {}
C {xschem/etagear_pt_rf.sym} 300 700 0 0 {name=XRF6}
C {lab_pin.sym} 230 700 0 0 {name=l64 lab=g6}
C {lab_pin.sym} 300 640 0 0 {name=l65 lab=b2b}
C {lab_pin.sym} 300 760 0 0 {name=l66 lab=vdbl}
C {lab_pin.sym} 340 760 0 1 {name=l67 lab=vss}
T {vdbl to b2b} 260 800 0 0 0.2 0.2 {}
C {xschem/etagear_pt_rf.sym} 600 700 0 0 {name=XRF11}
C {lab_pin.sym} 530 700 0 0 {name=l68 lab=g11}
C {lab_pin.sym} 600 640 0 0 {name=l69 lab=b3b}
C {lab_pin.sym} 600 760 0 0 {name=l70 lab=vdbl}
C {lab_pin.sym} 640 760 0 1 {name=l71 lab=vss}
T {vdbl to b3b} 560 800 0 0 0.2 0.2 {}
C {xschem/etagear_pt_rf.sym} 900 700 0 0 {name=XRF2}
C {lab_pin.sym} 830 700 0 0 {name=l72 lab=gs2}
C {lab_pin.sym} 900 640 0 0 {name=l73 lab=vtri}
C {lab_pin.sym} 900 760 0 0 {name=l74 lab=b1b}
C {lab_pin.sym} 940 760 0 1 {name=l75 lab=vss}
T {b1b with vtri, 2/3 needs it} 860 800 0 0 0.2 0.2 {}
C {xschem/etagear_pt_rf.sym} 1200 700 0 0 {name=XRF5}
C {lab_pin.sym} 1130 700 0 0 {name=l76 lab=gs5}
C {lab_pin.sym} 1200 640 0 0 {name=l77 lab=b2t}
C {lab_pin.sym} 1200 760 0 0 {name=l78 lab=vtri}
C {lab_pin.sym} 1240 760 0 1 {name=l79 lab=vss}
T {vtri to b2t} 1160 800 0 0 0.2 0.2 {}
C {xschem/etagear_pt_rf.sym} 1500 700 0 0 {name=XRF4}
C {lab_pin.sym} 1430 700 0 0 {name=l80 lab=gs4}
C {lab_pin.sym} 1500 640 0 0 {name=l81 lab=b1t}
C {lab_pin.sym} 1500 760 0 0 {name=l82 lab=b2t}
C {lab_pin.sym} 1540 760 0 1 {name=l83 lab=vss}
T {b2t to b1t} 1540 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 760 0 0 {name=l86 lab=k4}
C {xschem/etagear_pt_rf.sym} 1800 700 0 0 {name=XRF8}
C {lab_pin.sym} 1730 700 0 0 {name=l87 lab=gs8}
C {lab_pin.sym} 1800 640 0 0 {name=l88 lab=b3t}
C {lab_pin.sym} 1800 760 0 0 {name=l89 lab=b2t}
C {lab_pin.sym} 1840 760 0 1 {name=l90 lab=vss}
T {b2t to b3t} 1760 800 0 0 0.2 0.2 {}
C {xschem/etagear_pt_rf.sym} 2100 700 0 0 {name=XRF9}
C {lab_pin.sym} 2030 700 0 0 {name=l91 lab=gs9}
C {lab_pin.sym} 2100 640 0 0 {name=l92 lab=b3b}
C {lab_pin.sym} 2100 760 0 0 {name=l93 lab=b2b}
C {lab_pin.sym} 2140 760 0 1 {name=l94 lab=vss}
T {b2b to b3b} 2060 800 0 0 0.2 0.2 {}
C {xschem/etagear_pt_rf.sym} 2400 700 0 0 {name=XRF10}
C {lab_pin.sym} 2330 700 0 0 {name=l95 lab=gs10}
C {lab_pin.sym} 2400 640 0 0 {name=l96 lab=b3t}
C {lab_pin.sym} 2400 760 0 0 {name=l97 lab=b2b}
C {lab_pin.sym} 2440 760 0 1 {name=l98 lab=vss}
T {b2b to b3t} 2360 800 0 0 0.2 0.2 {}
C {xschem/etagear_pt_rf.sym} 2700 700 0 0 {name=XRF4B wk=10u}
C {lab_pin.sym} 2630 700 0 0 {name=l99 lab=gs5}
C {lab_pin.sym} 2700 640 0 0 {name=l308 lab=b1t}
C {lab_pin.sym} 2700 760 0 0 {name=l309 lab=b2t}
C {lab_pin.sym} 2740 760 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 2660 760 0 0 {name=l311 lab=k4b}
T {b2t to b1t in 1/2 and 2/3, where the
edges of S4 are too short; the wide
keeper holds it off in 1/3 and 2/5,
where S5 closes while n1t is above n2t} 2620 800 0 0 0.2 0.2 {}
C {xschem/etagear_pt_rf.sym} 3000 700 0 0 {name=XRF8B wk=1u}
C {lab_pin.sym} 2930 700 0 0 {name=l312 lab=g3}
C {lab_pin.sym} 3000 640 0 0 {name=l313 lab=b3t}
C {lab_pin.sym} 3000 760 0 0 {name=l314 lab=b2t}
C {lab_pin.sym} 3040 760 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 2960 760 0 0 {name=l316 lab=k8b}
C {xschem/etagear_pt_rf.sym} 3300 700 0 0 {name=XRF9B wk=1u}
C {lab_pin.sym} 3230 700 0 0 {name=l317 lab=g3}
C {lab_pin.sym} 3300 640 0 0 {name=l318 lab=b3b}
C {lab_pin.sym} 3300 760 0 0 {name=l319 lab=b2b}
C {lab_pin.sym} 3340 760 0 1 {name=l320 lab=vss}
C {lab_pin.sym} 3260 760 0 0 {name=l321 lab=k9b}
T {b2t to b3t and b2b to b3b on the edge of S3,
which closes only in phases where S8 and S9
are closed too; same reason as RF4B} 2920 800 0 0 0.2 0.2 {}
T {Isolation of the refill NMOS: one box per source rail, because parallel boxes on one node stopped the solver at ff_hot} -300 880 0 0 0.3 0.3 {}
C {sg13g2_pr/isolbox.sym} 0 980 0 0 {name=DR1
model=isolbox
l=8u
w=30u
spiceprefix=X
}
C {lab_pin.sym} 0 920 0 0 {name=lr1 lab=vdbl}
C {lab_pin.sym} 0 980 0 1 {name=lr2 lab=vdbl}
C {lab_pin.sym} 0 1040 0 0 {name=lr3 lab=vss}
T {RF3, RF6, RF11} -40 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 300 980 0 0 {name=DR2
model=isolbox
l=8u
w=10u
spiceprefix=X
}
C {lab_pin.sym} 300 920 0 0 {name=lr4 lab=b1b}
C {lab_pin.sym} 300 980 0 1 {name=lr5 lab=b1b}
C {lab_pin.sym} 300 1040 0 0 {name=lr6 lab=vss}
T {RF2} 260 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 600 980 0 0 {name=DR3
model=isolbox
l=8u
w=10u
spiceprefix=X
}
C {lab_pin.sym} 600 920 0 0 {name=lr7 lab=vtri}
C {lab_pin.sym} 600 980 0 1 {name=lr8 lab=vtri}
C {lab_pin.sym} 600 1040 0 0 {name=lr9 lab=vss}
T {RF5} 560 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 900 980 0 0 {name=DR4
model=isolbox
l=8u
w=40u
spiceprefix=X
}
C {lab_pin.sym} 900 920 0 0 {name=lr10 lab=b2t}
C {lab_pin.sym} 900 980 0 1 {name=lr11 lab=b2t}
C {lab_pin.sym} 900 1040 0 0 {name=lr12 lab=vss}
T {RF4, RF8, RF4B, RF8B} 860 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1200 980 0 0 {name=DR5
model=isolbox
l=8u
w=30u
spiceprefix=X
}
C {lab_pin.sym} 1200 920 0 0 {name=lr13 lab=b2b}
C {lab_pin.sym} 1200 980 0 1 {name=lr14 lab=b2b}
C {lab_pin.sym} 1200 1040 0 0 {name=lr15 lab=vss}
T {RF9, RF10, RF9B} 1160 1060 0 0 0.2 0.2 {}
T {Bootstrap capacitors, 40 pF each: a 600u gate takes about 3 pC,
so a rail droops under 0.1 V a pulse between refills} -300 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CB1T
model=cap_cmim
w=40.0e-6
l=40.0e-6
m=16
spiceprefix=X
}
C {lab_pin.sym} 0 1170 0 0 {name=l100 lab=b1t}
C {lab_pin.sym} 0 1230 0 0 {name=l101 lab=n1t}
C {capa.sym} 100 1260 0 0 {name=CPB1T
value=192f
m=1}
C {lab_pin.sym} 100 1230 0 0 {name=l102 lab=n1t}
C {lab_pin.sym} 100 1290 0 0 {name=l103 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=CB1B
model=cap_cmim
w=40.0e-6
l=40.0e-6
m=16
spiceprefix=X
}
C {lab_pin.sym} 300 1170 0 0 {name=l104 lab=b1b}
C {lab_pin.sym} 300 1230 0 0 {name=l105 lab=n1b}
C {capa.sym} 400 1260 0 0 {name=CPB1B
value=192f
m=1}
C {lab_pin.sym} 400 1230 0 0 {name=l106 lab=n1b}
C {lab_pin.sym} 400 1290 0 0 {name=l107 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=CB2T
model=cap_cmim
w=40.0e-6
l=40.0e-6
m=16
spiceprefix=X
}
C {lab_pin.sym} 600 1170 0 0 {name=l108 lab=b2t}
C {lab_pin.sym} 600 1230 0 0 {name=l109 lab=n2t}
C {capa.sym} 700 1260 0 0 {name=CPB2T
value=192f
m=1}
C {lab_pin.sym} 700 1230 0 0 {name=l110 lab=n2t}
C {lab_pin.sym} 700 1290 0 0 {name=l111 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=CB2B
model=cap_cmim
w=40.0e-6
l=40.0e-6
m=16
spiceprefix=X
}
C {lab_pin.sym} 900 1170 0 0 {name=l112 lab=b2b}
C {lab_pin.sym} 900 1230 0 0 {name=l113 lab=n2b}
C {capa.sym} 1000 1260 0 0 {name=CPB2B
value=192f
m=1}
C {lab_pin.sym} 1000 1230 0 0 {name=l114 lab=n2b}
C {lab_pin.sym} 1000 1290 0 0 {name=l115 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CB3T
model=cap_cmim
w=40.0e-6
l=40.0e-6
m=16
spiceprefix=X
}
C {lab_pin.sym} 1200 1170 0 0 {name=l116 lab=b3t}
C {lab_pin.sym} 1200 1230 0 0 {name=l117 lab=n3t}
C {capa.sym} 1300 1260 0 0 {name=CPB3T
value=192f
m=1}
C {lab_pin.sym} 1300 1230 0 0 {name=l118 lab=n3t}
C {lab_pin.sym} 1300 1290 0 0 {name=l119 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=CB3B
model=cap_cmim
w=40.0e-6
l=40.0e-6
m=16
spiceprefix=X
}
C {lab_pin.sym} 1500 1170 0 0 {name=l120 lab=b3b}
C {lab_pin.sym} 1500 1230 0 0 {name=l121 lab=n3b}
C {capa.sym} 1600 1260 0 0 {name=CPB3B
value=192f
m=1}
C {lab_pin.sym} 1600 1230 0 0 {name=l122 lab=n3b}
C {lab_pin.sym} 1600 1290 0 0 {name=l123 lab=vss}
T {Isolation of the floating switches: p-well and deep n-well on the source} 1900 1060 0 0 0.3 0.3 {}
T {Each box also holds the NMOS of its level shifter (8 x 12 um, 3.2 um more
length at 30 um width), because a separate small box on the same source adds
a deep n-well diode whose series resistance stopped the solver (LS1 on n1t)} 1900 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1900 1230 0 0 {name=DI1
model=isolbox
l=43.2u
w=30u
spiceprefix=X
}
C {lab_pin.sym} 1900 1170 0 0 {name=l130 lab=n1t}
C {lab_pin.sym} 1900 1230 0 1 {name=l131 lab=n1t}
C {lab_pin.sym} 1900 1290 0 0 {name=l132 lab=vss}
C {sg13g2_pr/isolbox.sym} 2050 1230 0 0 {name=DI2
model=isolbox
l=23.2u
w=30u
spiceprefix=X
}
C {lab_pin.sym} 2050 1170 0 0 {name=l133 lab=n1b}
C {lab_pin.sym} 2050 1230 0 1 {name=l134 lab=n1b}
C {lab_pin.sym} 2050 1290 0 0 {name=l135 lab=vss}
C {sg13g2_pr/isolbox.sym} 2200 1230 0 0 {name=DI4
model=isolbox
l=43.2u
w=30u
spiceprefix=X
}
C {lab_pin.sym} 2200 1170 0 0 {name=l136 lab=n2t}
C {lab_pin.sym} 2200 1230 0 1 {name=l137 lab=n2t}
C {lab_pin.sym} 2200 1290 0 0 {name=l138 lab=vss}
C {sg13g2_pr/isolbox.sym} 2350 1230 0 0 {name=DI5
model=isolbox
l=43.2u
w=30u
spiceprefix=X
}
C {lab_pin.sym} 2350 1170 0 0 {name=l139 lab=vout}
C {lab_pin.sym} 2350 1230 0 1 {name=l140 lab=vout}
C {lab_pin.sym} 2350 1290 0 0 {name=l141 lab=vss}
C {sg13g2_pr/isolbox.sym} 1900 1480 0 0 {name=DI7
model=isolbox
l=23.2u
w=30u
spiceprefix=X
}
C {lab_pin.sym} 1900 1420 0 0 {name=l142 lab=n2b}
C {lab_pin.sym} 1900 1480 0 1 {name=l143 lab=n2b}
C {lab_pin.sym} 1900 1540 0 0 {name=l144 lab=vss}
C {sg13g2_pr/isolbox.sym} 2050 1480 0 0 {name=DI8
model=isolbox
l=17.2u
w=30u
spiceprefix=X
}
C {lab_pin.sym} 2050 1420 0 0 {name=l145 lab=n3t}
C {lab_pin.sym} 2050 1480 0 1 {name=l146 lab=n3t}
C {lab_pin.sym} 2050 1540 0 0 {name=l147 lab=vss}
C {sg13g2_pr/isolbox.sym} 2200 1480 0 0 {name=DI9
model=isolbox
l=17.2u
w=30u
spiceprefix=X
}
C {lab_pin.sym} 2200 1420 0 0 {name=l148 lab=n3b}
C {lab_pin.sym} 2200 1480 0 1 {name=l149 lab=n3b}
C {lab_pin.sym} 2200 1540 0 0 {name=l150 lab=vss}
C {sg13g2_pr/isolbox.sym} 2350 1480 0 0 {name=DI10
model=isolbox
l=43.2u
w=30u
spiceprefix=X
}
C {lab_pin.sym} 2350 1420 0 0 {name=l151 lab=n2b}
C {lab_pin.sym} 2350 1480 0 1 {name=l152 lab=n2b}
C {lab_pin.sym} 2350 1540 0 0 {name=l153 lab=vss}
T {Estimated wire loads} -300 1360 0 0 0.3 0.3 {}
C {capa.sym} 0 1500 0 0 {name=CWN1T
value=0.4p
m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l160 lab=n1t}
C {lab_pin.sym} 0 1530 0 0 {name=l161 lab=vss}
C {capa.sym} 120 1500 0 0 {name=CWN1B
value=0.4p
m=1}
C {lab_pin.sym} 120 1470 0 0 {name=l162 lab=n1b}
C {lab_pin.sym} 120 1530 0 0 {name=l163 lab=vss}
C {capa.sym} 240 1500 0 0 {name=CWN2T
value=0.5p
m=1}
C {lab_pin.sym} 240 1470 0 0 {name=l164 lab=n2t}
C {lab_pin.sym} 240 1530 0 0 {name=l165 lab=vss}
C {capa.sym} 360 1500 0 0 {name=CWN2B
value=0.5p
m=1}
C {lab_pin.sym} 360 1470 0 0 {name=l166 lab=n2b}
C {lab_pin.sym} 360 1530 0 0 {name=l167 lab=vss}
C {capa.sym} 480 1500 0 0 {name=CWN3T
value=0.3p
m=1}
C {lab_pin.sym} 480 1470 0 0 {name=l168 lab=n3t}
C {lab_pin.sym} 480 1530 0 0 {name=l169 lab=vss}
C {capa.sym} 600 1500 0 0 {name=CWN3B
value=0.3p
m=1}
C {lab_pin.sym} 600 1470 0 0 {name=l170 lab=n3b}
C {lab_pin.sym} 600 1530 0 0 {name=l171 lab=vss}
C {capa.sym} 720 1500 0 0 {name=CWVOUT
value=0.5p
m=1}
C {lab_pin.sym} 720 1470 0 0 {name=l172 lab=vout}
C {lab_pin.sym} 720 1530 0 0 {name=l173 lab=vss}
C {capa.sym} 840 1500 0 0 {name=CWVIN
value=0.3p
m=1}
C {lab_pin.sym} 840 1470 0 0 {name=l174 lab=vin}
C {lab_pin.sym} 840 1530 0 0 {name=l175 lab=vss}
C {capa.sym} 960 1500 0 0 {name=CWGS1
value=30f
m=1}
C {lab_pin.sym} 960 1470 0 0 {name=l176 lab=gs1}
C {lab_pin.sym} 960 1530 0 0 {name=l177 lab=vss}
C {capa.sym} 1080 1500 0 0 {name=CWGS2
value=20f
m=1}
C {lab_pin.sym} 1080 1470 0 0 {name=l178 lab=gs2}
C {lab_pin.sym} 1080 1530 0 0 {name=l179 lab=vss}
C {capa.sym} 1200 1500 0 0 {name=CWGS4
value=30f
m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l180 lab=gs4}
C {lab_pin.sym} 1200 1530 0 0 {name=l181 lab=vss}
C {capa.sym} 1320 1500 0 0 {name=CWGS5
value=30f
m=1}
C {lab_pin.sym} 1320 1470 0 0 {name=l182 lab=gs5}
C {lab_pin.sym} 1320 1530 0 0 {name=l183 lab=vss}
C {capa.sym} 1440 1500 0 0 {name=CWGS7
value=20f
m=1}
C {lab_pin.sym} 1440 1470 0 0 {name=l184 lab=gs7}
C {lab_pin.sym} 1440 1530 0 0 {name=l185 lab=vss}
C {capa.sym} 1560 1500 0 0 {name=CWGS8
value=20f
m=1}
C {lab_pin.sym} 1560 1470 0 0 {name=l186 lab=gs8}
C {lab_pin.sym} 1560 1530 0 0 {name=l187 lab=vss}
C {capa.sym} 1680 1500 0 0 {name=CWGS9
value=20f
m=1}
C {lab_pin.sym} 1680 1470 0 0 {name=l188 lab=gs9}
C {lab_pin.sym} 1680 1530 0 0 {name=l189 lab=vss}
C {capa.sym} 1800 1500 0 0 {name=CWGS10
value=20f
m=1}
C {lab_pin.sym} 1800 1470 0 0 {name=l190 lab=gs10}
C {lab_pin.sym} 1800 1530 0 0 {name=l191 lab=vss}
C {capa.sym} 0 1650 0 0 {name=CWG3
value=40f
m=1}
C {lab_pin.sym} 0 1620 0 0 {name=l192 lab=g3}
C {lab_pin.sym} 0 1680 0 0 {name=l193 lab=vss}
C {capa.sym} 120 1650 0 0 {name=CWG6
value=40f
m=1}
C {lab_pin.sym} 120 1620 0 0 {name=l194 lab=g6}
C {lab_pin.sym} 120 1680 0 0 {name=l195 lab=vss}
C {capa.sym} 240 1650 0 0 {name=CWG11
value=40f
m=1}
C {lab_pin.sym} 240 1620 0 0 {name=l196 lab=g11}
C {lab_pin.sym} 240 1680 0 0 {name=l197 lab=vss}
T {ground gates run the
length of their switch} 300 1630 0 0 0.2 0.2 {}
C {lab_wire.sym} -80 -490 0 0 {name=l200 sig_type=std_logic lab=gs1}
C {lab_wire.sym} 250 -70 0 0 {name=l201 sig_type=std_logic lab=gs2}
C {lab_wire.sym} 600 -300 0 0 {name=l202 sig_type=std_logic lab=gs4}
C {lab_wire.sym} 840 -290 0 0 {name=l203 sig_type=std_logic lab=gs5}
C {lab_wire.sym} 1340 -110 0 0 {name=l204 sig_type=std_logic lab=gs7}
C {lab_wire.sym} 1700 -300 0 0 {name=l205 sig_type=std_logic lab=gs8}
C {lab_wire.sym} 1700 90 0 0 {name=l206 sig_type=std_logic lab=gs9}
C {lab_wire.sym} 1860 -460 0 0 {name=l207 sig_type=std_logic lab=gs10}
C {lab_wire.sym} 300 -400 0 0 {name=l208 sig_type=std_logic lab=n1t}
C {lab_wire.sym} 450 0 0 0 {name=l209 sig_type=std_logic lab=n1b}
C {lab_wire.sym} 1300 -400 0 0 {name=l210 sig_type=std_logic lab=n2t}
C {lab_wire.sym} 800 0 0 0 {name=l211 sig_type=std_logic lab=n2b}
C {lab_wire.sym} 2000 -400 0 0 {name=l212 sig_type=std_logic lab=n3t}
C {lab_wire.sym} 1900 0 0 0 {name=l213 sig_type=std_logic lab=n3b}
C {lab_pin.sym} -40 760 0 0 {name=l300 lab=k3}
C {lab_pin.sym} 260 760 0 0 {name=l301 lab=k6}
C {lab_pin.sym} 560 760 0 0 {name=l302 lab=k11}
C {lab_pin.sym} 860 760 0 0 {name=l303 lab=k2}
C {lab_pin.sym} 1160 760 0 0 {name=l304 lab=k5}
C {lab_pin.sym} 1760 760 0 0 {name=l305 lab=k8}
C {lab_pin.sym} 2060 760 0 0 {name=l306 lab=k9}
C {lab_pin.sym} 2360 760 0 0 {name=l307 lab=k10}
