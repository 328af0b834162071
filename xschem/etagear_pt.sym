v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 350 {}
T {@symname} -90 355 0 0 0.3 0.3 {}
T {@name} -90 -30 0 0 0.3 0.3 {}
B 5 117.5 7.5 122.5 12.5 {name=vin dir=inout}
L 4 100 10 120 10 {}
T {vin} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=vout dir=inout}
L 4 100 30 120 30 {}
T {vout} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=vdbl dir=inout}
L 4 100 50 120 50 {}
T {vdbl} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=vtri dir=inout}
L 4 100 70 120 70 {}
T {vtri} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=vss dir=inout}
L 4 100 90 120 90 {}
T {vss} 95 84 0 1 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=g1 dir=in}
L 4 -120 10 -100 10 {}
T {g1} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=g1n dir=in}
L 4 -120 30 -100 30 {}
T {g1n} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=g3 dir=in}
L 4 -120 50 -100 50 {}
T {g3} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=g4 dir=in}
L 4 -120 70 -100 70 {}
T {g4} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=g4n dir=in}
L 4 -120 90 -100 90 {}
T {g4n} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=g5 dir=in}
L 4 -120 110 -100 110 {}
T {g5} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=g5n dir=in}
L 4 -120 130 -100 130 {}
T {g5n} -95 124 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=g6 dir=in}
L 4 -120 150 -100 150 {}
T {g6} -95 144 0 0 0.2 0.2 {}
B 5 -122.5 167.5 -117.5 172.5 {name=g7 dir=in}
L 4 -120 170 -100 170 {}
T {g7} -95 164 0 0 0.2 0.2 {}
B 5 -122.5 187.5 -117.5 192.5 {name=g7n dir=in}
L 4 -120 190 -100 190 {}
T {g7n} -95 184 0 0 0.2 0.2 {}
B 5 -122.5 207.5 -117.5 212.5 {name=g8 dir=in}
L 4 -120 210 -100 210 {}
T {g8} -95 204 0 0 0.2 0.2 {}
B 5 -122.5 227.5 -117.5 232.5 {name=g8n dir=in}
L 4 -120 230 -100 230 {}
T {g8n} -95 224 0 0 0.2 0.2 {}
B 5 -122.5 247.5 -117.5 252.5 {name=g10 dir=in}
L 4 -120 250 -100 250 {}
T {g10} -95 244 0 0 0.2 0.2 {}
B 5 -122.5 267.5 -117.5 272.5 {name=g10n dir=in}
L 4 -120 270 -100 270 {}
T {g10n} -95 264 0 0 0.2 0.2 {}
B 5 -122.5 287.5 -117.5 292.5 {name=g11 dir=in}
L 4 -120 290 -100 290 {}
T {g11} -95 284 0 0 0.2 0.2 {}
B 5 -122.5 307.5 -117.5 312.5 {name=g12 dir=in}
L 4 -120 310 -100 310 {}
T {g12} -95 304 0 0 0.2 0.2 {}
