v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
L 4 60 -30 80 -30 {}
L 4 -80 0 -60 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=bl dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=blb dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=wl dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {bl} -55 -37 0 0 0.2 0.2 {}
T {blb} 55 -37 0 1 0.2 0.2 {}
T {wl} -55 -7 0 0 0.2 0.2 {}
T {vdd} 5 -47 0 0 0.2 0.2 {}
T {vss} 5 30 0 0 0.2 0.2 {}
T {@symname} -30 10 0 0 0.2 0.2 {}
T {@name} 5 -85 0 0 0.2 0.2 {}
