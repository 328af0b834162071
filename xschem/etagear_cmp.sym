v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 160 {}
T {@symname} -90 165 0 0 0.3 0.3 {}
B 5 -122.5 7.5 -117.5 12.5 {name=inp dir=in}
L 4 -120 10 -100 10 {}
T {inp} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=inn dir=in}
L 4 -120 30 -100 30 {}
T {inn} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=clk dir=in}
L 4 -120 50 -100 50 {}
T {clk} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=trim3 dir=in}
L 4 -120 70 -100 70 {}
T {trim3} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=trim2 dir=in}
L 4 -120 90 -100 90 {}
T {trim2} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=trim1 dir=in}
L 4 -120 110 -100 110 {}
T {trim1} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=trim0 dir=in}
L 4 -120 130 -100 130 {}
T {trim0} -95 124 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=q dir=out}
L 4 100 10 120 10 {}
T {q} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=qb dir=out}
L 4 100 30 120 30 {}
T {qb} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=dp dir=out}
L 4 100 50 120 50 {}
T {dp} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=dn dir=out}
L 4 100 70 120 70 {}
T {dn} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=vdd dir=inout}
L 4 100 90 120 90 {}
T {vdd} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=vss dir=inout}
L 4 100 110 120 110 {}
T {vss} 95 104 0 1 0.2 0.2 {}
