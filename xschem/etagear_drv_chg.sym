v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wna=@wna wnb=@wnb wpl=@wpl wnm=@wnm wpm=@wpm wn=@wn ngn=@ngn wp=@wp ngp=@ngp"
template="name=x1 wna=12u wnb=8u wpl=2u wnm=8u wpm=18u wn=8u ngn=2 wp=120u ngp=30"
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
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=x dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=g dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=vdbl dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {x} -55 -27 0 0 0.2 0.2 {}
T {g} 55 -27 0 1 0.2 0.2 {}
T {vdd} -25 -55 0 0 0.15 0.15 {}
T {vdbl} 15 -55 0 0 0.15 0.15 {}
T {vss} -8 42 0 0 0.15 0.15 {}
T {@symname} -55 65 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
