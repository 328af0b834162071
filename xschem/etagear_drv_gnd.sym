v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn lno=@lno wp=@wp ngp=@ngp"
template="name=x1 wn=1u lno=0.4u wp=4u ngp=2"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=x dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=g dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {x} -55 -27 0 0 0.2 0.2 {}
T {g} 55 -27 0 1 0.2 0.2 {}
T {vdd} -8 -55 0 0 0.15 0.15 {}
T {vss} -8 42 0 0 0.15 0.15 {}
T {@symname} -55 65 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
