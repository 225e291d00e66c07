v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {a} -35 -7 0 0 0.2 0.2 {}
T {y} 35 -7 0 1 0.2 0.2 {}
T {vdd} 5 -27 0 0 0.15 0.15 {}
T {vss} 5 15 0 0 0.15 0.15 {}
T {@symname} -30 -20 0 0 0.15 0.15 {}
T {@name} 45 -45 0 0 0.2 0.2 {}
