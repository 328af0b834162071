v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {}
T {@symname} -60 45 0 0 0.2 0.2 {}
T {@name} -60 -58 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
L 4 -80 -20 -60 -20 {}
T {in} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inb dir=in}
L 4 -80 20 -60 20 {}
T {inb} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 60 0 80 0 {}
T {out} 55 -6 0 1 0.15 0.15 {}
B 5 -2.5 57.5 2.5 62.5 {name=s dir=inout}
L 4 0 40 0 60 {}
T {s} 4 28 0 0 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=b dir=inout}
L 4 0 -60 0 -40 {}
T {b} 4 -38 0 0 0.15 0.15 {}
B 5 37.5 57.5 42.5 62.5 {name=vss dir=inout}
L 4 40 40 40 60 {}
T {vss} 30 28 0 0 0.15 0.15 {}
