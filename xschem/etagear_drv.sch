v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
etagear_drv   pulse latch, non-overlap and gate drivers
------------------------------------------------------------------------------} -1600 -1560 0 0 0.5 0.5 {}
T {clock buffer} -1440 -880 0 0 0.4 0.4 {}
T {blanking} -1140 -660 0 0 0.4 0.4 {}
T {pulse latch} -440 -800 0 0 0.4 0.4 {}
T {non-overlap core} 360 -800 0 0 0.4 0.4 {}
T {half-mode reset
while clk is low} 160 -840 0 0 0.22 0.22 {}
T {0.5 / 0.3 um: the pulse
ends about 1 ns after
clk falls} 150 -630 0 0 0.2 0.2 {}
T {phase toggle} -280 -300 0 0 0.4 0.4 {}
T {pattern gating} 1300 -1060 0 0 0.4 0.4 {}
T {channels} 1840 -1320 0 0 0.4 0.4 {}
T {fire_n is reset from clk rising until early rises (clkn and early both
low), so a full pulse ends at the next rising clk whatever dp does. dp then
sets it while early is high and late_n still high, unless hold is high, so
a late dp starts nothing. In half mode fire_n is also reset while clk is low.
early comes from a slow stage and a full inverter, so the reset devices keep
their whole gate drive until early switches and never fight the set stack.
Between two pulses fire then stays low for at least 0.7 ns at every
corner (1.1 ns at tt, 1.5 ns at ss_cold), which the phase latch needs to
flip pump. A slow ramp on early left 0.5 ns of contention at ss_cold, and the
phase latch never flipped between back-to-back pulses.} -1600 -120 0 0 0.3 0.3 {}
T {fire_n clears the windows f1 and f2 at once. Their start waits for
late_fire_n, a few hundred ps, which with the slower turn-on of the
channels gives the gap between phases. Each NOR3 drives the gating
cells of its window directly, and f1_n for channel 1 follows f1. The
floating channels and channel 12 are gated by precharged cells that
fire releases (etagear_drv_dyn). S3 and S6 keep static cells, because
they stay closed between pulses in reset.} 200 200 0 0 0.3 0.3 {}
T {m takes the next phase during each window (f1 clears it, f2 sets
it, hold clears it). The transmission gate copies m into phase only
while fire is low, so phase never moves inside a pulse. After hold
the first pulse is a phase-2 pulse.} 200 320 0 0 0.3 0.3 {}
T {L = 4 um NMOS: early
rises 1.0 ns after clk} -1060 -620 0 0 0.22 0.22 {}
T {full inverter:
sharp early} -900 -680 0 0 0.22 0.22 {}
T {L = 2 um NMOS: late_n falls
0.6 ns after early; hold
keeps it low} -720 -720 0 0 0.22 0.22 {}
T {3 um: reset completes
in 0.2 ns at ss_cold} -340 -760 0 0 0.22 0.22 {}
T {2 um each, sets
through three} -340 -320 0 0 0.22 0.22 {}
T {pulls fire off
while en is low} -240 -680 0 0 0.22 0.22 {}
T {weak keeper,
L = 1 um} -40 -680 0 0 0.22 0.22 {}
T {1 um: fast
release} 460 -660 0 0 0.22 0.22 {}
T {L = 0.75 um: window
starts after the
ground gates fall} 460 -420 0 0 0.22 0.22 {}
T {master pair, weaker
than the write devices} 140 -200 0 0 0.22 0.22 {}
T {3 um writes} -240 110 0 0 0.22 0.22 {}
T {1 um pass} 740 -250 0 0 0.22 0.22 {}
T {keeper,
L = 1 um} 860 -220 0 0 0.22 0.22 {}
T {wire load
estimate} 1060 -640 0 0 0.22 0.22 {}
T {inv_2: also releases
six precharged gates} 120 -440 0 0 0.22 0.22 {}
T {precharged gate of
channel 12, sized as
etagear_drv_dyn} 1620 700 0 0 0.22 0.22 {}
T {wire load
estimate} 1060 -340 0 0 0.22 0.22 {}
N -1600 -800 -1440 -800 {lab=clk}
N -1360 -800 -1330 -800 {lab=clkn}
N -1330 -800 -1300 -800 {lab=clkn}
N -1220 -800 -1140 -800 {lab=clkc}
N -1200 -500 -1160 -500 {lab=clkc}
N -1160 -500 -1160 -560 {lab=clkc}
N -1160 -560 -1120 -560 {lab=clkc}
N -1160 -500 -1160 -440 {lab=clkc}
N -1160 -440 -1120 -440 {lab=clkc}
N -1080 -530 -1080 -500 {lab=early_n}
N -1080 -500 -1080 -470 {lab=early_n}
N -1080 -560 -1040 -560 {lab=vdd}
N -1080 -440 -1040 -440 {lab=vss}
N -1080 -500 -960 -500 {lab=early_n}
N -960 -500 -960 -560 {lab=early_n}
N -960 -560 -920 -560 {lab=early_n}
N -960 -500 -960 -440 {lab=early_n}
N -960 -440 -920 -440 {lab=early_n}
N -880 -530 -880 -500 {lab=early}
N -880 -500 -880 -470 {lab=early}
N -880 -500 -840 -500 {lab=early}
N -880 -560 -840 -560 {lab=vdd}
N -880 -440 -840 -440 {lab=vss}
N -800 -620 -780 -620 {lab=early}
N -800 -540 -780 -540 {lab=hold}
N -800 -440 -780 -440 {lab=early}
N -740 -590 -740 -570 {lab=nl}
N -740 -510 -740 -490 {lab=late_n}
N -740 -490 -740 -470 {lab=late_n}
N -740 -490 -580 -490 {lab=late_n}
N -580 -490 -580 -470 {lab=late_n}
N -580 -490 -540 -490 {lab=late_n}
N -650 -440 -620 -440 {lab=hold}
N -740 -620 -710 -620 {lab=vdd}
N -740 -540 -710 -540 {lab=vdd}
N -740 -440 -710 -440 {lab=vss}
N -580 -440 -550 -440 {lab=vss}
N -1600 -700 -600 -700 {lab=half}
N -520 -700 -480 -700 {lab=half_n}
N -460 -700 -420 -700 {lab=clkn}
N -460 -600 -420 -600 {lab=early}
N -380 -700 -340 -700 {lab=vdd}
N -380 -670 -380 -630 {lab=nr}
N -380 -600 -340 -600 {lab=vdd}
N -380 -570 -380 -500 {lab=fire_n}
N -380 -500 -380 -470 {lab=fire_n}
N -380 -440 -340 -440 {lab=vss}
N -380 -410 -380 -390 {lab=ns1}
N -380 -360 -340 -360 {lab=vss}
N -380 -330 -380 -310 {lab=ns2}
N -380 -280 -340 -280 {lab=vss}
N -1600 -300 -480 -300 {lab=dp}
N -480 -300 -480 -440 {lab=dp}
N -480 -440 -420 -440 {lab=dp}
N -460 -360 -420 -360 {lab=early}
N -460 -280 -420 -280 {lab=late_n}
N -1600 -900 -260 -900 {lab=en}
N -260 -900 -260 -600 {lab=en}
N -260 -600 -220 -600 {lab=en}
N -180 -600 -140 -600 {lab=vdd}
N -380 -500 -180 -500 {lab=fire_n}
N -180 -570 -180 -500 {lab=fire_n}
N -180 -500 20 -500 {lab=fire_n}
N 20 -570 20 -500 {lab=fire_n}
N 20 -500 20 -470 {lab=fire_n}
N 20 -600 60 -600 {lab=vdd}
N 20 -440 60 -440 {lab=vss}
N 20 -500 70 -500 {lab=fire_n}
N 70 -500 100 -500 {lab=fire_n}
N 100 -500 120 -500 {lab=fire_n}
N 100 -630 100 -500 {lab=fire_n}
N 100 -730 100 -690 {lab=nh}
N 100 -760 140 -760 {lab=vdd}
N 100 -660 140 -660 {lab=vdd}
N 20 -760 60 -760 {lab=half_n}
N 20 -660 60 -660 {lab=clkc}
N 200 -500 260 -500 {lab=fire}
N 260 -500 340 -500 {lab=fire}
N 260 -500 260 -380 {lab=fire}
N 260 -380 -60 -380 {lab=fire}
N -60 -380 -60 -440 {lab=fire}
N -60 -440 -20 -440 {lab=fire}
N -60 -440 -60 -600 {lab=fire}
N -60 -600 -20 -600 {lab=fire}
N 340 -500 340 -600 {lab=fire}
N 340 -600 380 -600 {lab=fire}
N 340 -500 340 -440 {lab=fire}
N 340 -440 380 -440 {lab=fire}
N 420 -600 460 -600 {lab=vdd}
N 420 -440 460 -440 {lab=vss}
N 420 -570 420 -500 {lab=late_fire_n}
N 420 -500 420 -470 {lab=late_fire_n}
N 420 -500 560 -500 {lab=late_fire_n}
N 560 -500 560 -660 {lab=late_fire_n}
N 560 -660 640 -660 {lab=late_fire_n}
N 560 -500 560 -360 {lab=late_fire_n}
N 560 -360 640 -360 {lab=late_fire_n}
N 600 -740 640 -740 {lab=fire_n}
N 600 -440 640 -440 {lab=fire_n}
N 600 -700 640 -700 {lab=pump}
N 600 -400 640 -400 {lab=phase_b}
N 800 -700 900 -700 {lab=f1}
N 900 -700 1040 -700 {lab=f1}
N 1040 -700 1080 -700 {lab=f1}
N 900 -700 900 -780 {lab=f1}
N 900 -780 920 -780 {lab=f1}
N 1000 -780 1040 -780 {lab=f1_n}
N 800 -400 1040 -400 {lab=f2}
N 1040 -400 1080 -400 {lab=f2}
N 1040 -700 1040 -670 {lab=f1}
N 1040 -400 1040 -370 {lab=f2}
N 120 -100 160 -100 {lab=vdd}
N 120 40 160 40 {lab=vss}
N 320 -100 360 -100 {lab=vdd}
N 320 40 360 40 {lab=vss}
N 120 -70 120 -30 {lab=m}
N 120 -30 120 10 {lab=m}
N -230 -30 -80 -30 {lab=m}
N -80 -30 120 -30 {lab=m}
N 120 -30 240 -30 {lab=m}
N 240 -30 240 -100 {lab=m}
N 240 -100 280 -100 {lab=m}
N 240 -30 240 40 {lab=m}
N 240 40 280 40 {lab=m}
N 320 -70 320 -50 {lab=mn}
N 320 -50 320 10 {lab=mn}
N 320 -50 40 -50 {lab=mn}
N 40 -50 40 -100 {lab=mn}
N 40 -100 80 -100 {lab=mn}
N 40 -50 40 40 {lab=mn}
N 40 40 80 40 {lab=mn}
N 320 -50 520 -50 {lab=mn}
N 520 -50 520 10 {lab=mn}
N -80 -30 -80 10 {lab=m}
N -80 40 -40 40 {lab=vss}
N -160 40 -120 40 {lab=f1}
N -230 -30 -230 10 {lab=m}
N -230 40 -190 40 {lab=vss}
N -310 40 -270 40 {lab=hold}
N 520 40 560 40 {lab=vss}
N 440 40 480 40 {lab=f2}
N -230 -30 -230 -220 {lab=m}
N -230 -220 720 -220 {lab=m}
N 720 -220 720 -130 {lab=m}
N 720 -130 620 -130 {lab=m}
N 620 -130 620 70 {lab=m}
N 620 70 720 70 {lab=m}
N 720 -100 760 -100 {lab=vdd}
N 720 40 760 40 {lab=vss}
N 640 -100 680 -100 {lab=fire}
N 640 40 680 40 {lab=fire_n}
N 720 -70 720 -30 {lab=phase}
N 720 -30 720 10 {lab=phase}
N 720 -30 820 -30 {lab=phase}
N 820 -130 820 -30 {lab=phase}
N 820 -30 820 70 {lab=phase}
N 820 -30 880 -30 {lab=phase}
N 820 -160 860 -160 {lab=vdd}
N 820 100 860 100 {lab=vss}
N 740 -160 780 -160 {lab=pump}
N 740 100 780 100 {lab=pump}
N 960 -30 1040 -30 {lab=pump}
N 1040 -30 1080 -30 {lab=pump}
N 1160 -30 1200 -30 {lab=phase_b}
N 1250 -940 1420 -940 {lab=p1_3}
N 1250 -920 1420 -920 {lab=p2_3}
N 1380 -900 1420 -900 {lab=f1}
N 1380 -880 1420 -880 {lab=f2}
N 1250 -690 1400 -690 {lab=p1_4}
N 1400 -690 1400 -710 {lab=p1_4}
N 1400 -710 1420 -710 {lab=p1_4}
N 1250 -670 1340 -670 {lab=p2_4}
N 1340 -670 1340 -630 {lab=p2_4}
N 1340 -630 1420 -630 {lab=p2_4}
N 1380 -670 1420 -670 {lab=f1}
N 1380 -590 1420 -590 {lab=f2}
N 1380 -750 1420 -750 {lab=fire}
N 1250 -440 1400 -440 {lab=p1_5}
N 1400 -440 1400 -460 {lab=p1_5}
N 1400 -460 1420 -460 {lab=p1_5}
N 1250 -420 1340 -420 {lab=p2_5}
N 1340 -420 1340 -380 {lab=p2_5}
N 1340 -380 1420 -380 {lab=p2_5}
N 1380 -420 1420 -420 {lab=f1}
N 1380 -340 1420 -340 {lab=f2}
N 1380 -500 1420 -500 {lab=fire}
N 1250 -190 1420 -190 {lab=p1_6}
N 1250 -170 1420 -170 {lab=p2_6}
N 1380 -150 1420 -150 {lab=f1}
N 1380 -130 1420 -130 {lab=f2}
N 1250 60 1400 60 {lab=p1_7}
N 1400 60 1400 40 {lab=p1_7}
N 1400 40 1420 40 {lab=p1_7}
N 1250 80 1340 80 {lab=p2_7}
N 1340 80 1340 120 {lab=p2_7}
N 1340 120 1420 120 {lab=p2_7}
N 1380 80 1420 80 {lab=f1}
N 1380 160 1420 160 {lab=f2}
N 1380 0 1420 0 {lab=fire}
N 1250 310 1400 310 {lab=p1_8}
N 1400 310 1400 290 {lab=p1_8}
N 1400 290 1420 290 {lab=p1_8}
N 1250 330 1340 330 {lab=p2_8}
N 1340 330 1340 370 {lab=p2_8}
N 1340 370 1420 370 {lab=p2_8}
N 1380 330 1420 330 {lab=f1}
N 1380 410 1420 410 {lab=f2}
N 1380 250 1420 250 {lab=fire}
N 1250 560 1400 560 {lab=p1_10}
N 1400 560 1400 540 {lab=p1_10}
N 1400 540 1420 540 {lab=p1_10}
N 1250 580 1340 580 {lab=p2_10}
N 1340 580 1340 620 {lab=p2_10}
N 1340 620 1420 620 {lab=p2_10}
N 1380 580 1420 580 {lab=f1}
N 1380 660 1420 660 {lab=f2}
N 1380 500 1420 500 {lab=fire}
N 1250 830 1480 830 {lab=p2_12}
N 1480 830 1480 880 {lab=p2_12}
N 1480 880 1540 880 {lab=p2_12}
N 1500 970 1540 970 {lab=f2}
N 1500 760 1540 760 {lab=fire}
N 1580 790 1580 850 {lab=x12}
N 1580 910 1580 940 {lab=n12}
N 1580 760 1620 760 {lab=vdd}
N 1580 880 1620 880 {lab=vss}
N 1580 970 1620 970 {lab=vss}
N 1760 -1150 1820 -1150 {lab=f1_n}
N 1580 -900 1820 -900 {lab=x3}
N 1580 -650 1820 -650 {lab=x4}
N 1580 -400 1820 -400 {lab=x5}
N 1580 -150 1820 -150 {lab=x6}
N 1580 100 1820 100 {lab=x7}
N 1580 350 1820 350 {lab=x8}
N 1580 600 1700 600 {lab=x10}
N 1700 600 1820 600 {lab=x10}
N 1580 850 1820 850 {lab=x12}
N 1980 -1150 2200 -1150 {lab=g1}
N 1980 -1110 2200 -1110 {lab=g1n}
N 1980 -900 2200 -900 {lab=g3}
N 1980 -650 2200 -650 {lab=g4}
N 1980 -610 2200 -610 {lab=g4n}
N 1980 -400 2200 -400 {lab=g5}
N 1980 -360 2200 -360 {lab=g5n}
N 1980 -150 2200 -150 {lab=g6}
N 1980 100 2200 100 {lab=g7}
N 1980 140 2200 140 {lab=g7n}
N 1980 350 2200 350 {lab=g8}
N 1980 390 2200 390 {lab=g8n}
N 1980 600 2200 600 {lab=g10}
N 1980 640 2200 640 {lab=g10n}
N 1980 850 2200 850 {lab=g12}
N 1760 1100 1820 1100 {lab=x10}
N 1980 1100 2200 1100 {lab=g11}
N 2120 -1300 2200 -1300 {lab=clkc}
N 2120 -1260 2200 -1260 {lab=pump}
C {ipin.sym} -1600 -900 0 0 {name=p1 lab=en}
C {ipin.sym} -1600 -800 0 0 {name=p2 lab=clk}
C {ipin.sym} -1600 -700 0 0 {name=p3 lab=half}
C {ipin.sym} -1600 -300 0 0 {name=p4 lab=dp}
C {ipin.sym} -1600 -200 0 0 {name=p5 lab=hold}
C {iopin.sym} -1600 -1300 2 0 {name=p6 lab=vdd}
C {iopin.sym} -1600 -1260 2 0 {name=p7 lab=vdbl}
C {iopin.sym} -1600 -1220 2 0 {name=p8 lab=vss}
C {ipin.sym} 1250 -940 0 0 {name=p9 lab=p1_3}
C {ipin.sym} 1250 -920 0 0 {name=p10 lab=p2_3}
C {ipin.sym} 1250 -690 0 0 {name=p11 lab=p1_4}
C {ipin.sym} 1250 -670 0 0 {name=p12 lab=p2_4}
C {ipin.sym} 1250 -440 0 0 {name=p13 lab=p1_5}
C {ipin.sym} 1250 -420 0 0 {name=p14 lab=p2_5}
C {ipin.sym} 1250 -190 0 0 {name=p15 lab=p1_6}
C {ipin.sym} 1250 -170 0 0 {name=p16 lab=p2_6}
C {ipin.sym} 1250 60 0 0 {name=p17 lab=p1_7}
C {ipin.sym} 1250 80 0 0 {name=p18 lab=p2_7}
C {ipin.sym} 1250 310 0 0 {name=p19 lab=p1_8}
C {ipin.sym} 1250 330 0 0 {name=p20 lab=p2_8}
C {ipin.sym} 1250 560 0 0 {name=p21 lab=p1_10}
C {ipin.sym} 1250 580 0 0 {name=p22 lab=p2_10}
C {ipin.sym} 1250 830 0 0 {name=p23 lab=p2_12}
C {opin.sym} 2200 -1150 0 0 {name=p24 lab=g1}
C {opin.sym} 2200 -1110 0 0 {name=p25 lab=g1n}
C {opin.sym} 2200 -900 0 0 {name=p26 lab=g3}
C {opin.sym} 2200 -650 0 0 {name=p27 lab=g4}
C {opin.sym} 2200 -610 0 0 {name=p28 lab=g4n}
C {opin.sym} 2200 -400 0 0 {name=p29 lab=g5}
C {opin.sym} 2200 -360 0 0 {name=p30 lab=g5n}
C {opin.sym} 2200 -150 0 0 {name=p31 lab=g6}
C {opin.sym} 2200 100 0 0 {name=p32 lab=g7}
C {opin.sym} 2200 140 0 0 {name=p33 lab=g7n}
C {opin.sym} 2200 350 0 0 {name=p34 lab=g8}
C {opin.sym} 2200 390 0 0 {name=p35 lab=g8n}
C {opin.sym} 2200 600 0 0 {name=p36 lab=g10}
C {opin.sym} 2200 640 0 0 {name=p37 lab=g10n}
C {opin.sym} 2200 850 0 0 {name=p38 lab=g12}
C {opin.sym} 2200 -1300 0 0 {name=p39 lab=clkc}
C {opin.sym} 2200 -1260 0 0 {name=p40 lab=pump}
C {lab_pin.sym} 2120 -1300 0 0 {name=l1 lab=clkc}
C {lab_pin.sym} 2120 -1260 0 0 {name=l2 lab=pump}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1400 -800 0 0 {name=xck1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1260 -800 0 0 {name=xck2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1140 -800 2 0 {name=l3 lab=clkc}
C {lab_pin.sym} -1200 -500 0 0 {name=l155 lab=clkc}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -560 0 0 {name=MPB1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -440 0 0 {name=MNB1
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1080 -590 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -1080 -410 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -1040 -560 2 0 {name=l6 lab=vdd}
C {lab_pin.sym} -1040 -440 2 0 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -560 0 0 {name=MPB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -440 0 0 {name=MNB2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -880 -590 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -880 -410 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -840 -560 2 0 {name=l10 lab=vdd}
C {lab_pin.sym} -840 -440 2 0 {name=l11 lab=vss}
C {lab_pin.sym} -840 -500 2 0 {name=l12 lab=early}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -620 0 0 {name=MPB3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -540 0 0 {name=MPB4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 -440 0 0 {name=MNB3
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -440 0 0 {name=MNB4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -740 -650 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} -740 -410 0 0 {name=l157 lab=vss}
C {lab_pin.sym} -580 -410 0 0 {name=l158 lab=vss}
C {lab_pin.sym} -710 -620 2 0 {name=l159 lab=vdd}
C {lab_pin.sym} -710 -540 2 0 {name=l160 lab=vdd}
C {lab_pin.sym} -710 -440 2 0 {name=l161 lab=vss}
C {lab_pin.sym} -550 -440 2 0 {name=l162 lab=vss}
C {lab_pin.sym} -800 -620 0 0 {name=l163 lab=early}
C {lab_pin.sym} -800 -540 0 0 {name=l164 lab=hold}
C {lab_pin.sym} -800 -440 0 0 {name=l165 lab=early}
C {lab_pin.sym} -650 -440 0 0 {name=l166 lab=hold}
C {lab_pin.sym} -540 -490 2 0 {name=l167 lab=late_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -560 -700 0 0 {name=xhalfn VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -480 -700 2 0 {name=l13 lab=half_n}
C {lab_pin.sym} -460 -700 0 0 {name=l14 lab=clkn}
C {lab_pin.sym} -460 -600 0 0 {name=l133 lab=early}
C {lab_pin.sym} -1330 -800 3 0 {name=l134 lab=clkn}
C {lab_pin.sym} -1080 -500 3 0 {name=l135 lab=early_n}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -700 0 0 {name=MPR1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -600 0 0 {name=MPR2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380 -730 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -340 -700 2 0 {name=l16 lab=vdd}
C {lab_pin.sym} -340 -600 2 0 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -440 0 0 {name=MNS1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -360 0 0 {name=MNS2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -280 0 0 {name=MNS3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -340 -440 2 0 {name=l18 lab=vss}
C {lab_pin.sym} -340 -360 2 0 {name=l19 lab=vss}
C {lab_pin.sym} -340 -280 2 0 {name=l20 lab=vss}
C {lab_pin.sym} -380 -250 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -460 -360 0 0 {name=l23 lab=early}
C {lab_pin.sym} -460 -280 0 0 {name=l24 lab=late_n}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -600 0 0 {name=MPE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -630 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -140 -600 2 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPK
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -440 0 0 {name=MNK
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -630 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 -410 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 60 -600 2 0 {name=l29 lab=vdd}
C {lab_pin.sym} 60 -440 2 0 {name=l30 lab=vss}
C {lab_pin.sym} 70 -500 3 0 {name=l31 lab=fire_n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 160 -500 0 0 {name=xfire VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -760 0 0 {name=MPH1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -660 0 0 {name=MPH2
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 -790 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 140 -760 2 0 {name=l137 lab=vdd}
C {lab_pin.sym} 140 -660 2 0 {name=l138 lab=vdd}
C {lab_pin.sym} 20 -760 0 0 {name=l139 lab=half_n}
C {lab_pin.sym} 20 -660 0 0 {name=l140 lab=clkc}
C {lab_pin.sym} 260 -500 3 0 {name=l32 lab=fire}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MPD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -440 0 0 {name=MND
l=0.75u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -630 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 420 -410 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 460 -600 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} 460 -440 2 0 {name=l36 lab=vss}
C {xschem/etagear_drv_win.sym} 720 -700 0 0 {name=xf1}
C {lab_pin.sym} 720 -780 3 0 {name=l146 lab=vdd}
C {lab_pin.sym} 720 -620 1 0 {name=l147 lab=vss}
C {xschem/etagear_drv_win.sym} 720 -400 0 0 {name=xf2}
C {lab_pin.sym} 720 -480 3 0 {name=l148 lab=vdd}
C {lab_pin.sym} 720 -320 1 0 {name=l149 lab=vss}
C {lab_pin.sym} 600 -740 0 0 {name=l37 lab=fire_n}
C {lab_pin.sym} 600 -440 0 0 {name=l38 lab=fire_n}
C {lab_pin.sym} 600 -700 0 0 {name=l39 lab=pump}
C {lab_pin.sym} 600 -400 0 0 {name=l40 lab=phase_b}
C {lab_pin.sym} 1080 -700 2 0 {name=l41 lab=f1}
C {lab_pin.sym} 1080 -400 2 0 {name=l42 lab=f2}
C {capa.sym} 1040 -640 0 0 {name=C1 m=1 value=15f}
C {capa.sym} 1040 -340 0 0 {name=C2 m=1 value=15f}
C {lab_pin.sym} 1040 -610 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1040 -310 0 0 {name=l44 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 960 -780 0 0 {name=xf1n VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 -780 2 0 {name=l45 lab=f1_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPM1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=MNM1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPM2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=MNM2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -130 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 120 70 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 -130 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 320 70 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 160 -100 2 0 {name=l50 lab=vdd}
C {lab_pin.sym} 160 40 2 0 {name=l51 lab=vss}
C {lab_pin.sym} 360 -100 2 0 {name=l52 lab=vdd}
C {lab_pin.sym} 360 40 2 0 {name=l53 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 40 0 0 {name=MNF1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 40 0 0 {name=MNH
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=MNF2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 70 0 0 {name=l54 lab=vss}
C {lab_pin.sym} -40 40 2 0 {name=l55 lab=vss}
C {lab_pin.sym} -160 40 0 0 {name=l56 lab=f1}
C {lab_pin.sym} -230 70 0 0 {name=l57 lab=vss}
C {lab_pin.sym} -190 40 2 0 {name=l58 lab=vss}
C {lab_pin.sym} -310 40 0 0 {name=l59 lab=hold}
C {lab_pin.sym} 520 70 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 560 40 2 0 {name=l61 lab=vss}
C {lab_pin.sym} 440 40 0 0 {name=l62 lab=f2}
C {lab_pin.sym} -80 -30 3 0 {name=l63 lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MPT
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 40 0 0 {name=MNT
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -100 2 0 {name=l64 lab=vdd}
C {lab_pin.sym} 760 40 2 0 {name=l65 lab=vss}
C {lab_pin.sym} 640 -100 0 0 {name=l66 lab=fire}
C {lab_pin.sym} 640 40 0 0 {name=l67 lab=fire_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -160 0 0 {name=MPQ
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNQ
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -190 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 820 130 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 860 -160 2 0 {name=l70 lab=vdd}
C {lab_pin.sym} 860 100 2 0 {name=l71 lab=vss}
C {lab_pin.sym} 740 -160 0 0 {name=l72 lab=pump}
C {lab_pin.sym} 740 100 0 0 {name=l73 lab=pump}
C {lab_pin.sym} 720 -30 3 0 {name=l74 lab=phase}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 920 -30 0 0 {name=xpump VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 -30 2 0 {name=l75 lab=pump}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1120 -30 0 0 {name=xphase VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1200 -30 2 0 {name=l154 lab=phase_b}
T {buffered phase for the phase-2 window, so the
pass gate into phase drives a single inverter.
pump is x4 because it carries the doubler's 250 fF
and must flip in the short fire-low gap
of back-to-back pulses at ss_cold.} 980 10 0 0 0.2 0.2 {}
C {xschem/etagear_drv_gate.sym} 1500 -900 0 0 {name=xg3}
C {xschem/etagear_drv_dyn.sym} 1500 -650 0 0 {name=xg4}
C {lab_pin.sym} 1500 -790 3 0 {name=l150 lab=vdd}
C {lab_pin.sym} 1380 -750 0 0 {name=l168 lab=fire}
C {lab_pin.sym} 1500 -550 1 0 {name=l151 lab=vss}
T {pulse windows only, so a switch closed in both phases
still gets a level-shifter edge on every pulse} 1440 -530 0 0 0.2 0.2 {}
C {xschem/etagear_drv_dyn.sym} 1500 -400 0 0 {name=xg5}
C {lab_pin.sym} 1380 -500 0 0 {name=l170 lab=fire}
C {xschem/etagear_drv_gate.sym} 1500 -150 0 0 {name=xg6}
C {xschem/etagear_drv_dyn.sym} 1500 100 0 0 {name=xg7}
C {lab_pin.sym} 1380 0 0 0 {name=l171 lab=fire}
C {xschem/etagear_drv_dyn.sym} 1500 350 0 0 {name=xg8}
C {lab_pin.sym} 1500 210 3 0 {name=l152 lab=vdd}
C {lab_pin.sym} 1380 250 0 0 {name=l169 lab=fire}
C {lab_pin.sym} 1500 450 1 0 {name=l153 lab=vss}
T {pulse windows only, as ch4} 1440 470 0 0 0.2 0.2 {}
C {xschem/etagear_drv_dyn.sym} 1500 600 0 0 {name=xg10}
C {lab_pin.sym} 1380 500 0 0 {name=l172 lab=fire}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 760 0 0 {name=MP12
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 880 0 0 {name=MN12A
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 970 0 0 {name=MN12B
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 730 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 1620 760 2 0 {name=l174 lab=vdd}
C {lab_pin.sym} 1620 880 2 0 {name=l175 lab=vss}
C {lab_pin.sym} 1620 970 2 0 {name=l176 lab=vss}
C {lab_pin.sym} 1580 1000 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1500 760 0 0 {name=l178 lab=fire}
C {lab_pin.sym} 1380 -900 0 0 {name=l76 lab=f1}
C {lab_pin.sym} 1380 -880 0 0 {name=l77 lab=f2}
C {lab_pin.sym} 1500 -980 3 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1500 -820 1 0 {name=l79 lab=vss}
C {lab_pin.sym} 1380 -670 0 0 {name=l80 lab=f1}
C {lab_pin.sym} 1380 -590 0 0 {name=l81 lab=f2}
C {lab_pin.sym} 1380 -420 0 0 {name=l84 lab=f1}
C {lab_pin.sym} 1380 -340 0 0 {name=l85 lab=f2}
C {lab_pin.sym} 1500 -540 3 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1500 -300 1 0 {name=l87 lab=vss}
C {lab_pin.sym} 1380 -150 0 0 {name=l88 lab=f1}
C {lab_pin.sym} 1380 -130 0 0 {name=l89 lab=f2}
C {lab_pin.sym} 1500 -230 3 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1500 -70 1 0 {name=l91 lab=vss}
C {lab_pin.sym} 1380 80 0 0 {name=l92 lab=f1}
C {lab_pin.sym} 1380 160 0 0 {name=l93 lab=f2}
C {lab_pin.sym} 1500 -40 3 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1500 200 1 0 {name=l95 lab=vss}
C {lab_pin.sym} 1380 330 0 0 {name=l96 lab=f1}
C {lab_pin.sym} 1380 410 0 0 {name=l97 lab=f2}
C {lab_pin.sym} 1380 580 0 0 {name=l100 lab=f1}
C {lab_pin.sym} 1380 660 0 0 {name=l101 lab=f2}
C {lab_pin.sym} 1500 460 3 0 {name=l102 lab=vdd}
C {lab_pin.sym} 1500 700 1 0 {name=l103 lab=vss}
C {lab_pin.sym} 1500 970 0 0 {name=l104 lab=f2}
C {lab_pin.sym} 1760 -1150 0 0 {name=l105 lab=f1_n}
C {xschem/etagear_drv_ch.sym} 1900 -1130 0 0 {name=xc1 wna=6u wnb=4u wpl=0.8u wnm=4u wpm=9u wn=12u ngn=4 wp=28u ngp=7 wnc=8u ngnc=2 wpc=28u ngpc=7}
C {xschem/etagear_drv_gnd.sym} 1900 -880 0 0 {name=xc3 wn=1u lno=0.4u wp=8u ngp=2}
C {xschem/etagear_drv_ch.sym} 1900 -630 0 0 {name=xc4 wna=6u wnb=4u wpl=1u wnm=4u wpm=9u wn=12u ngn=4 wp=28u ngp=7 wnc=8u ngnc=2 wpc=28u ngpc=7}
C {xschem/etagear_drv_ch.sym} 1900 -380 0 0 {name=xc5 wna=6u wnb=4u wpl=1u wnm=4u wpm=9u wn=12u ngn=4 wp=28u ngp=7 wnc=8u ngnc=2 wpc=28u ngpc=7}
C {xschem/etagear_drv_gnd.sym} 1900 -130 0 0 {name=xc6 wn=1u lno=0.4u wp=8u ngp=2}
C {xschem/etagear_drv_ch.sym} 1900 120 0 0 {name=xc7 wna=6u wnb=4u wpl=1u wnm=4u wpm=9u wn=12u ngn=4 wp=28u ngp=7 wnc=8u ngnc=2 wpc=28u ngpc=7}
C {xschem/etagear_drv_ch.sym} 1900 370 0 0 {name=xc8 wna=6u wnb=4u wpl=1u wnm=4u wpm=9u wn=12u ngn=4 wp=28u ngp=7 wnc=8u ngnc=2 wpc=28u ngpc=7}
C {xschem/etagear_drv_ch.sym} 1900 620 0 0 {name=xc10 wna=6u wnb=4u wpl=1u wnm=4u wpm=9u wn=12u ngn=4 wp=28u ngp=7 wnc=8u ngnc=2 wpc=28u ngpc=7}
C {xschem/etagear_drv_chg.sym} 1900 870 0 0 {name=xc12 wna=12u wnb=8u wpl=2u wnm=3u wpm=6u wn=8u ngn=2 wp=40u ngp=10}
C {xschem/etagear_drv_gnd.sym} 1900 1120 0 0 {name=xc11 wn=1.5u lno=0.4u wp=10u ngp=2}
C {lab_pin.sym} 1880 -1210 3 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1920 -1210 3 0 {name=l107 lab=vdbl}
C {lab_pin.sym} 1900 -1050 1 0 {name=l108 lab=vss}
C {lab_pin.sym} 1900 -960 3 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1900 -800 1 0 {name=l111 lab=vss}
C {lab_pin.sym} 1880 -710 3 0 {name=l112 lab=vdd}
C {lab_pin.sym} 1920 -710 3 0 {name=l113 lab=vdbl}
C {lab_pin.sym} 1900 -550 1 0 {name=l114 lab=vss}
C {lab_pin.sym} 1880 -460 3 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1920 -460 3 0 {name=l116 lab=vdbl}
C {lab_pin.sym} 1900 -300 1 0 {name=l117 lab=vss}
C {lab_pin.sym} 1900 -210 3 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1900 -50 1 0 {name=l120 lab=vss}
C {lab_pin.sym} 1880 40 3 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1920 40 3 0 {name=l122 lab=vdbl}
C {lab_pin.sym} 1900 200 1 0 {name=l123 lab=vss}
C {lab_pin.sym} 1880 290 3 0 {name=l124 lab=vdd}
C {lab_pin.sym} 1920 290 3 0 {name=l125 lab=vdbl}
C {lab_pin.sym} 1900 450 1 0 {name=l126 lab=vss}
C {lab_pin.sym} 1880 540 3 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1920 540 3 0 {name=l128 lab=vdbl}
C {lab_pin.sym} 1900 700 1 0 {name=l129 lab=vss}
C {lab_pin.sym} 1880 790 3 0 {name=l130 lab=vdd}
C {lab_pin.sym} 1920 790 3 0 {name=l131 lab=vdbl}
C {lab_pin.sym} 1900 950 1 0 {name=l132 lab=vss}
C {lab_pin.sym} 1900 1040 3 0 {name=l142 lab=vdd}
C {lab_pin.sym} 1900 1200 1 0 {name=l143 lab=vss}
C {lab_pin.sym} 1760 1100 0 0 {name=l144 lab=x10}
C {lab_pin.sym} 1700 600 3 0 {name=l145 lab=x10}
C {opin.sym} 2200 1100 0 0 {name=p41 lab=g11}
T {0.5 pF level-shifter loads} 1990 -1200 0 0 0.22 0.22 {}
T {0.4 pF at vdd, thin-oxide S3;
slow fall so S3 opens last} 1990 -950 0 0 0.22 0.22 {}
T {0.5 pF level-shifter loads} 1990 -700 0 0 0.22 0.22 {}
T {0.5 pF level-shifter loads} 1990 -450 0 0 0.22 0.22 {}
T {0.4 pF at vdd, thin-oxide S6;
slow fall so S6 opens last} 1990 -200 0 0 0.22 0.22 {}
T {0.5 pF level-shifter loads} 1990 50 0 0 0.22 0.22 {}
T {0.5 pF level-shifter loads} 1990 300 0 0 0.22 0.22 {}
T {0.5 pF level-shifter loads of S10} 1990 550 0 0 0.22 0.22 {}
T {1.5 pF, thick-oxide S12 at vdbl, no complement.
Small NMOS so S12 opens after the floating ones,
40 um PMOS so its own charge stays under 0.5 pC.} 1990 800 0 0 0.22 0.22 {}
T {0.6 pF at vdd, thin-oxide S11, from
the gating of S10; slow fall so S11 opens last} 1990 1050 0 0 0.22 0.22 {}
T {pattern bits from the ratio logic,
about 9 fF on each} 1100 -1040 0 0 0.22 0.22 {}
