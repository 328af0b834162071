v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 180 {}
T {@symname} -90 185 0 0 0.3 0.3 {}
B 5 117.5 7.5 122.5 12.5 {name=vout dir=inout}
L 4 100 10 120 10 {}
T {vout} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=vdbl dir=out}
L 4 100 30 120 30 {}
T {vdbl} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=vtri dir=out}
L 4 100 50 120 50 {}
T {vtri} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=pump dir=in}
L 4 100 70 120 70 {}
T {pump} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=en dir=in}
L 4 100 90 120 90 {}
T {en} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=boost dir=in}
L 4 100 110 120 110 {}
T {boost} 95 104 0 1 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=vdd dir=inout}
L 4 100 130 120 130 {}
T {vdd} 95 124 0 1 0.2 0.2 {}
B 5 117.5 147.5 122.5 152.5 {name=vss dir=inout}
L 4 100 150 120 150 {}
T {vss} 95 144 0 1 0.2 0.2 {}
