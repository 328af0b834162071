v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wk=@wk"
template="name=x1 wk=1u"
}
V {}
S {}
E {}
B 4 -50 -40 50 40 {}
T {@symname} -50 45 0 0 0.2 0.2 {}
T {@name} -50 -58 0 0 0.2 0.2 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=kick dir=in}
L 4 -70 0 -50 0 {}
T {kick} -45 -6 0 0 0.15 0.15 {}
B 5 -42.5 57.5 -37.5 62.5 {name=g dir=inout}
L 4 -40 40 -40 60 {}
T {g} -36 28 0 0 0.15 0.15 {}
B 5 -2.5 57.5 2.5 62.5 {name=bs dir=inout}
L 4 0 40 0 60 {}
T {bs} 4 28 0 0 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=bt dir=inout}
L 4 0 -60 0 -40 {}
T {bt} 4 -38 0 0 0.15 0.15 {}
B 5 37.5 57.5 42.5 62.5 {name=vss dir=inout}
L 4 40 40 40 60 {}
T {vss} 30 28 0 0 0.15 0.15 {}
