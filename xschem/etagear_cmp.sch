v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -120 -400 2420 640 {fill=false}
T {etagear_cmp.sch   StrongARM comparator with threshold trim} -80 -380 0 0 0.5 0.5 {}
T {----------------------------------------------------------------------------} -80 -345 0 0 0.3 0.3 {}
T {p-side balance} 120 40 0 0 0.25 0.25 {}
T {StrongARM core} 520 -260 0 0 0.3 0.3 {}
T {n-side trim bank} 980 40 0 0 0.25 0.25 {}
T {decision buffers} 1440 -260 0 0 0.3 0.3 {}
T {output latch} 1800 -300 0 0 0.3 0.3 {}

C {ipin.sym} 0 200 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 360 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 290 0 0 {name=p3 lab=clk}
C {ipin.sym} 0 460 0 0 {name=p4 lab=trim3}
C {ipin.sym} 0 490 0 0 {name=p5 lab=trim2}
C {ipin.sym} 0 520 0 0 {name=p6 lab=trim1}
C {ipin.sym} 0 550 0 0 {name=p7 lab=trim0}
C {opin.sym} 2300 -85 0 0 {name=p8 lab=q}
C {opin.sym} 2300 -230 0 0 {name=p9 lab=qb}
C {opin.sym} 2300 200 0 0 {name=p10 lab=dp}
C {opin.sym} 2300 240 0 0 {name=p11 lab=dn}
C {iopin.sym} 160 -140 0 1 {name=p12 lab=vdd}
C {iopin.sym} 160 400 0 1 {name=p13 lab=vss}

N 160 -140 320 -140 {lab=vdd}
N 320 -140 420 -140 {lab=vdd}
N 420 -140 520 -140 {lab=vdd}
N 520 -140 680 -140 {lab=vdd}
N 680 -140 780 -140 {lab=vdd}
N 780 -140 880 -140 {lab=vdd}
N 160 400 600 400 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=M5 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 1 {name=M6 w=0.5u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M7 w=0.3u l=0.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 1 {name=M8 w=0.3u l=0.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 80 0 0 {name=M3 w=0.5u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 1 {name=M4 w=0.5u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 80 0 0 {name=M9 w=0.3u l=0.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 80 0 1 {name=M10 w=0.3u l=0.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M1 w=0.8u l=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 1 {name=M2 w=0.8u l=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 290 0 0 {name=M0 w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}

C {lab_pin.sym} 520 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 680 -60 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 780 -60 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 520 80 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 680 80 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 80 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 880 80 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 520 200 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 680 200 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 600 290 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 380 -60 0 0 {name=l12 lab=clk}
C {lab_pin.sym} 820 -60 0 1 {name=l13 lab=clk}
C {lab_pin.sym} 280 80 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 920 80 0 1 {name=l15 lab=clk}

N 320 50 320 -140 {lab=vdd}
N 420 -90 420 -140 {lab=vdd}
N 520 -90 520 -140 {lab=vdd}
N 680 -90 680 -140 {lab=vdd}
N 780 -90 780 -140 {lab=vdd}
N 880 50 880 -140 {lab=vdd}

N 520 -30 520 30 {lab=xp}
N 520 30 520 50 {lab=xp}
N 420 -30 520 -30 {lab=xp}
N 520 30 720 30 {lab=xp}
N 720 -60 720 30 {lab=xp}
N 720 30 720 80 {lab=xp}
N 720 -85 720 -60 {lab=xp}

N 680 -30 680 10 {lab=xn}
N 680 10 680 50 {lab=xn}
N 780 -30 680 -30 {lab=xn}
N 680 10 480 10 {lab=xn}
N 480 -60 480 10 {lab=xn}
N 480 10 480 80 {lab=xn}

N 520 110 520 170 {lab=p}
N 320 110 520 110 {lab=p}
N 680 110 680 170 {lab=n}
N 880 110 680 110 {lab=n}

N 520 230 600 230 {lab=tail}
N 600 230 680 230 {lab=tail}
N 600 230 600 260 {lab=tail}
N 600 320 600 400 {lab=vss}

N 0 200 480 200 {lab=inp}
N 0 290 560 290 {lab=clk}
N 0 360 760 360 {lab=inn}
N 760 360 760 200 {lab=inn}
N 760 200 720 200 {lab=inn}

T {tail, 0.6 ns decision at 5 mV} 440 330 0 0 0.2 0.2 {}
T {input pair, 0.26 um2, small for kickback and charge} 360 240 0 0 0.2 0.2 {}
T {separate draws} 720 240 0 0 0.2 0.2 {}
T {NMOS latch, small for the x-node charge} 360 130 0 0 0.2 0.2 {}
T {PMOS latch, short for regeneration} 560 -130 0 0 0.2 0.2 {}
T {resets, long so their release skew stays small} 300 -200 0 0 0.2 0.2 {}

C {xschem/etagear_cmp_trim.sym} 140 140 0 0 {name=XBON m=6}
C {xschem/etagear_cmp_trim.sym} 240 140 0 0 {name=XBOFF m=9}
N 140 110 240 110 {lab=p}
N 240 110 320 110 {lab=p}
C {lab_pin.sym} 140 170 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 240 170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 170 140 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 270 140 0 1 {name=l19 lab=vss}
T {code 8 on n less the charge} -100 -20 0 0 0.2 0.2 {}
T {its trim lines pass back: 6 on, 9 off} -100 0 0 0 0.2 0.2 {}

C {xschem/etagear_cmp_trim.sym} 980 140 0 0 {name=XT0 m=1}
C {xschem/etagear_cmp_trim.sym} 1080 140 0 0 {name=XT1 m=2}
C {xschem/etagear_cmp_trim.sym} 1180 140 0 0 {name=XT2 m=4}
C {xschem/etagear_cmp_trim.sym} 1280 140 0 0 {name=XT3 m=8}
N 880 110 980 110 {lab=n}
N 980 110 1080 110 {lab=n}
N 1080 110 1180 110 {lab=n}
N 1180 110 1280 110 {lab=n}
C {lab_pin.sym} 1010 140 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1110 140 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1210 140 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1310 140 0 1 {name=l23 lab=vss}
N 980 170 980 550 {lab=trim0}
N 1080 170 1080 520 {lab=trim1}
N 1180 170 1180 490 {lab=trim2}
N 1280 170 1280 460 {lab=trim3}
N 0 550 980 550 {lab=trim0}
N 0 520 1080 520 {lab=trim1}
N 0 490 1180 490 {lab=trim2}
N 0 460 1280 460 {lab=trim3}
N 1280 460 1380 460 {lab=trim3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 460 0 0 {name=MDEC w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 430 1420 400 {lab=vdd}
C {lab_pin.sym} 1420 400 0 1 {name=l51 lab=vdd}
N 1420 460 1460 460 {lab=vdd}
N 1460 460 1460 430 {lab=vdd}
N 1460 430 1420 430 {lab=vdd}
N 1420 490 1460 490 {lab=vdd}
N 1460 490 1460 460 {lab=vdd}
T {trim3 bypass, inverted while the 8-unit group is on, so its ctl} 1500 440 0 0 0.2 0.2 {}
T {holds through the 1 kohm line while n falls} 1500 465 0 0 0.2 0.2 {}
T {a set bit removes its units from n, so a higher code raises the threshold} 980 580 0 0 0.2 0.2 {}

C {capa.sym} 1100 -115 2 0 {name=CWP value=0.5f}
C {capa.sym} 1100 0 0 0 {name=CWN value=0.5f}
C {lab_pin.sym} 1100 -145 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1100 30 0 0 {name=l25 lab=vss}
T {wire load, estimate} 1120 -160 0 0 0.2 0.2 {}
T {wire load, estimate} 1120 20 0 0 0.2 0.2 {}
N 720 -85 1100 -85 {lab=xp}
N 1100 -85 1480 -85 {lab=xp}
N 780 -30 1100 -30 {lab=xn}
N 1100 -30 1380 -30 {lab=xn}
N 1380 -30 1380 105 {lab=xn}
N 1380 105 1480 105 {lab=xn}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -130 0 0 {name=M12 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -40 0 0 {name=M11 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 60 0 0 {name=M14 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=M13 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -160 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1520 -130 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1520 -40 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1520 -10 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1520 30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1520 60 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1520 150 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1520 180 0 1 {name=l33 lab=vss}
N 1520 -100 1520 -85 {lab=dp}
N 1520 -85 1520 -70 {lab=dp}
N 1480 -130 1480 -85 {lab=xp}
N 1480 -85 1480 -40 {lab=xp}
N 1520 90 1520 105 {lab=dn}
N 1520 105 1520 120 {lab=dn}
N 1480 60 1480 105 {lab=xn}
N 1480 105 1480 150 {lab=xn}
T {smallest that drive 20 fF within the delay} 1400 -200 0 0 0.2 0.2 {}
T {low threshold, so the losing side never glitches} 1400 220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -40 0 0 {name=M15 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -40 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1720 -10 0 1 {name=l35 lab=vss}
N 1520 -85 1620 -85 {lab=dp}
N 1620 -85 1620 -40 {lab=dp}
N 1620 -40 1680 -40 {lab=dp}
N 1620 -40 1620 200 {lab=dp}
N 1620 200 2300 200 {lab=dp}
N 1720 -70 1720 -85 {lab=qb}
N 1720 -85 1820 -85 {lab=qb}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -130 0 0 {name=M16 w=0.3u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -40 0 0 {name=M17 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -160 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1820 -130 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1820 -40 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1820 -10 0 1 {name=l39 lab=vss}
N 1820 -100 1820 -85 {lab=qb}
N 1820 -85 1820 -70 {lab=qb}
N 1780 -130 1780 -40 {lab=q}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -130 0 0 {name=M18 w=0.3u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -40 0 0 {name=M19 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -160 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2020 -130 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2020 -40 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2020 -10 0 1 {name=l43 lab=vss}
N 2020 -100 2020 -85 {lab=q}
N 2020 -85 2020 -70 {lab=q}
N 1980 -130 1980 -85 {lab=qb}
N 1980 -85 1980 -40 {lab=qb}
N 1820 -85 1900 -85 {lab=qb}
N 1900 -85 1980 -85 {lab=qb}
N 1900 -85 1900 -230 {lab=qb}
N 1900 -230 2300 -230 {lab=qb}

C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -40 0 1 {name=M20 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -40 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 2080 -10 0 0 {name=l45 lab=vss}
N 2020 -85 2080 -85 {lab=q}
N 2080 -85 2160 -85 {lab=q}
N 2160 -85 2300 -85 {lab=q}
N 2080 -70 2080 -85 {lab=q}
N 2160 -85 2160 -200 {lab=q}
N 2160 -200 1740 -200 {lab=q}
N 1740 -200 1740 -130 {lab=q}
N 1740 -130 1780 -130 {lab=q}
N 1520 105 2140 105 {lab=dn}
N 2140 105 2140 -40 {lab=dn}
N 2140 -40 2120 -40 {lab=dn}
N 2140 105 2140 240 {lab=dn}
N 2140 240 2300 240 {lab=dn}
T {set and reset overpower the keepers} 1640 30 0 0 0.2 0.2 {}
T {weak keepers} 1840 -190 0 0 0.2 0.2 {}
C {lab_wire.sym} 520 30 0 0 {name=l46 lab=xp}
C {lab_wire.sym} 680 10 0 0 {name=l47 lab=xn}
C {lab_wire.sym} 520 140 0 0 {name=l48 lab=p}
C {lab_wire.sym} 680 140 0 0 {name=l49 lab=n}
C {lab_wire.sym} 600 230 0 0 {name=l50 lab=tail}
