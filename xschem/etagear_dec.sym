v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 60 {}
T {@symname} -90 65 0 0 0.3 0.3 {}
B 5 117.5 7.5 122.5 12.5 {name=vout dir=inout}
L 4 100 10 120 10 {}
T {vout} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=vss dir=inout}
L 4 100 30 120 30 {}
T {vss} 95 24 0 1 0.2 0.2 {}
