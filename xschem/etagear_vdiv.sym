v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 220 {}
T {@symname} -90 225 0 0 0.3 0.3 {}
B 5 117.5 7.5 122.5 12.5 {name=vin dir=inout}
L 4 100 10 120 10 {}
T {vin} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=sense dir=inout}
L 4 100 30 120 30 {}
T {sense} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=sel7 dir=inout}
L 4 100 50 120 50 {}
T {sel7} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=sel6 dir=inout}
L 4 100 70 120 70 {}
T {sel6} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=sel5 dir=inout}
L 4 100 90 120 90 {}
T {sel5} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=sel4 dir=inout}
L 4 100 110 120 110 {}
T {sel4} 95 104 0 1 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=sel3 dir=inout}
L 4 100 130 120 130 {}
T {sel3} 95 124 0 1 0.2 0.2 {}
B 5 117.5 147.5 122.5 152.5 {name=sel2 dir=inout}
L 4 100 150 120 150 {}
T {sel2} 95 144 0 1 0.2 0.2 {}
B 5 117.5 167.5 122.5 172.5 {name=sel1 dir=inout}
L 4 100 170 120 170 {}
T {sel1} 95 164 0 1 0.2 0.2 {}
B 5 117.5 187.5 122.5 192.5 {name=vss dir=inout}
L 4 100 190 120 190 {}
T {vss} 95 184 0 1 0.2 0.2 {}
