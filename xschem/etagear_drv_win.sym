v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=fire_n dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=block dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=start_n dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=f dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {fire_n} -55 -47 0 0 0.2 0.2 {}
T {block} -55 -7 0 0 0.2 0.2 {}
T {start_n} -55 33 0 0 0.2 0.2 {}
T {f} 55 -7 0 1 0.2 0.2 {}
T {vdd} -8 -55 0 0 0.15 0.15 {}
T {vss} -8 42 0 0 0.15 0.15 {}
T {@symname} -55 65 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
