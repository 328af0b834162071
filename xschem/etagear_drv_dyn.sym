v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 0 80 0 {}
L 4 0 -140 0 -120 {}
L 4 0 80 0 100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=fire dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=p1 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=f1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=p2 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=f2 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=x dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {fire} -55 -107 0 0 0.2 0.2 {}
T {p1} -55 -67 0 0 0.2 0.2 {}
T {f1} -55 -27 0 0 0.2 0.2 {}
T {p2} -55 13 0 0 0.2 0.2 {}
T {f2} -55 53 0 0 0.2 0.2 {}
T {x} 55 -7 0 1 0.2 0.2 {}
T {vdd} -8 -115 0 0 0.15 0.15 {}
T {vss} -8 62 0 0 0.15 0.15 {}
T {@symname} -55 85 0 0 0.2 0.2 {}
T {@name} 65 -135 0 0 0.2 0.2 {}
