v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 200 {}
T {@symname} -90 205 0 0 0.3 0.3 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vin dir=in}
L 4 -120 10 -100 10 {}
T {vin} -95 4 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=sense dir=out}
L 4 100 10 120 10 {}
T {sense} 95 4 0 1 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vref dir=in}
L 4 -120 30 -100 30 {}
T {vref} -95 24 0 0 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=vrefs dir=out}
L 4 100 30 120 30 {}
T {vrefs} 95 24 0 1 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vsel7 dir=in}
L 4 -120 50 -100 50 {}
T {vsel7} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=vsel6 dir=in}
L 4 -120 70 -100 70 {}
T {vsel6} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=vsel5 dir=in}
L 4 -120 90 -100 90 {}
T {vsel5} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=vsel4 dir=in}
L 4 -120 110 -100 110 {}
T {vsel4} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=vsel3 dir=in}
L 4 -120 130 -100 130 {}
T {vsel3} -95 124 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=vsel2 dir=in}
L 4 -120 150 -100 150 {}
T {vsel2} -95 144 0 0 0.2 0.2 {}
B 5 -122.5 167.5 -117.5 172.5 {name=vsel1 dir=in}
L 4 -120 170 -100 170 {}
T {vsel1} -95 164 0 0 0.2 0.2 {}
B 5 117.5 187.5 122.5 192.5 {name=vss dir=inout}
L 4 100 190 120 190 {}
T {vss} 95 184 0 1 0.2 0.2 {}
