v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 430 {}
T {@symname} -90 435 0 0 0.3 0.3 {}
T {@name} 90 -30 0 1 0.3 0.3 {}
B 5 -122.5 7.5 -117.5 12.5 {name=clk dir=in}
L 4 -120 10 -100 10 {}
T {clk} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=en dir=in}
L 4 -120 30 -100 30 {}
T {en} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=dp dir=in}
L 4 -120 50 -100 50 {}
T {dp} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=hold dir=in}
L 4 -120 70 -100 70 {}
T {hold} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=half dir=in}
L 4 -120 90 -100 90 {}
T {half} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=p1_3 dir=in}
L 4 -120 110 -100 110 {}
T {p1_3} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=p2_3 dir=in}
L 4 -120 130 -100 130 {}
T {p2_3} -95 124 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=p1_4 dir=in}
L 4 -120 150 -100 150 {}
T {p1_4} -95 144 0 0 0.2 0.2 {}
B 5 -122.5 167.5 -117.5 172.5 {name=p2_4 dir=in}
L 4 -120 170 -100 170 {}
T {p2_4} -95 164 0 0 0.2 0.2 {}
B 5 -122.5 187.5 -117.5 192.5 {name=p1_5 dir=in}
L 4 -120 190 -100 190 {}
T {p1_5} -95 184 0 0 0.2 0.2 {}
B 5 -122.5 207.5 -117.5 212.5 {name=p2_5 dir=in}
L 4 -120 210 -100 210 {}
T {p2_5} -95 204 0 0 0.2 0.2 {}
B 5 -122.5 227.5 -117.5 232.5 {name=p1_6 dir=in}
L 4 -120 230 -100 230 {}
T {p1_6} -95 224 0 0 0.2 0.2 {}
B 5 -122.5 247.5 -117.5 252.5 {name=p2_6 dir=in}
L 4 -120 250 -100 250 {}
T {p2_6} -95 244 0 0 0.2 0.2 {}
B 5 -122.5 267.5 -117.5 272.5 {name=p1_7 dir=in}
L 4 -120 270 -100 270 {}
T {p1_7} -95 264 0 0 0.2 0.2 {}
B 5 -122.5 287.5 -117.5 292.5 {name=p2_7 dir=in}
L 4 -120 290 -100 290 {}
T {p2_7} -95 284 0 0 0.2 0.2 {}
B 5 -122.5 307.5 -117.5 312.5 {name=p1_8 dir=in}
L 4 -120 310 -100 310 {}
T {p1_8} -95 304 0 0 0.2 0.2 {}
B 5 -122.5 327.5 -117.5 332.5 {name=p2_8 dir=in}
L 4 -120 330 -100 330 {}
T {p2_8} -95 324 0 0 0.2 0.2 {}
B 5 -122.5 347.5 -117.5 352.5 {name=p1_10 dir=in}
L 4 -120 350 -100 350 {}
T {p1_10} -95 344 0 0 0.2 0.2 {}
B 5 -122.5 367.5 -117.5 372.5 {name=p2_10 dir=in}
L 4 -120 370 -100 370 {}
T {p2_10} -95 364 0 0 0.2 0.2 {}
B 5 -122.5 387.5 -117.5 392.5 {name=p2_12 dir=in}
L 4 -120 390 -100 390 {}
T {p2_12} -95 384 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=g1 dir=out}
L 4 100 10 120 10 {}
T {g1} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=g1n dir=out}
L 4 100 30 120 30 {}
T {g1n} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=g3 dir=out}
L 4 100 50 120 50 {}
T {g3} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=g4 dir=out}
L 4 100 70 120 70 {}
T {g4} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=g4n dir=out}
L 4 100 90 120 90 {}
T {g4n} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=g5 dir=out}
L 4 100 110 120 110 {}
T {g5} 95 104 0 1 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=g5n dir=out}
L 4 100 130 120 130 {}
T {g5n} 95 124 0 1 0.2 0.2 {}
B 5 117.5 147.5 122.5 152.5 {name=g6 dir=out}
L 4 100 150 120 150 {}
T {g6} 95 144 0 1 0.2 0.2 {}
B 5 117.5 167.5 122.5 172.5 {name=g7 dir=out}
L 4 100 170 120 170 {}
T {g7} 95 164 0 1 0.2 0.2 {}
B 5 117.5 187.5 122.5 192.5 {name=g7n dir=out}
L 4 100 190 120 190 {}
T {g7n} 95 184 0 1 0.2 0.2 {}
B 5 117.5 207.5 122.5 212.5 {name=g8 dir=out}
L 4 100 210 120 210 {}
T {g8} 95 204 0 1 0.2 0.2 {}
B 5 117.5 227.5 122.5 232.5 {name=g8n dir=out}
L 4 100 230 120 230 {}
T {g8n} 95 224 0 1 0.2 0.2 {}
B 5 117.5 247.5 122.5 252.5 {name=g10 dir=out}
L 4 100 250 120 250 {}
T {g10} 95 244 0 1 0.2 0.2 {}
B 5 117.5 267.5 122.5 272.5 {name=g10n dir=out}
L 4 100 270 120 270 {}
T {g10n} 95 264 0 1 0.2 0.2 {}
B 5 117.5 287.5 122.5 292.5 {name=g11 dir=out}
L 4 100 290 120 290 {}
T {g11} 95 284 0 1 0.2 0.2 {}
B 5 117.5 307.5 122.5 312.5 {name=g12 dir=out}
L 4 100 310 120 310 {}
T {g12} 95 304 0 1 0.2 0.2 {}
B 5 117.5 327.5 122.5 332.5 {name=pump dir=out}
L 4 100 330 120 330 {}
T {pump} 95 324 0 1 0.2 0.2 {}
B 5 117.5 347.5 122.5 352.5 {name=clkc dir=out}
L 4 100 350 120 350 {}
T {clkc} 95 344 0 1 0.2 0.2 {}
B 5 117.5 367.5 122.5 372.5 {name=vdd dir=inout}
L 4 100 370 120 370 {}
T {vdd} 95 364 0 1 0.2 0.2 {}
B 5 117.5 387.5 122.5 392.5 {name=vdbl dir=inout}
L 4 100 390 120 390 {}
T {vdbl} 95 384 0 1 0.2 0.2 {}
B 5 117.5 407.5 122.5 412.5 {name=vss dir=inout}
L 4 100 410 120 410 {}
T {vss} 95 404 0 1 0.2 0.2 {}
