v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
B 5 -2.5 -32.5 2.5 -27.5 {name=node dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=ctl dir=in}
B 5 27.5 -2.5 32.5 2.5 {name=vss dir=inout}
L 4 0 -30 0 -6 {}
L 4 -14 -6 14 -6 {}
L 4 -14 4 14 4 {}
L 4 0 4 0 30 {}
L 4 14 4 14 0 {}
L 4 14 0 30 0 {}
T {@name} -16 -28 0 1 0.2 0.2 {}
T {m=@m} -16 10 0 1 0.2 0.2 {}
T {node} 4 -28 0 0 0.15 0.15 {}
T {ctl} 4 16 0 0 0.15 0.15 {}
