v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=b dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {a} -35 -27 0 0 0.2 0.2 {}
T {b} -35 13 0 0 0.2 0.2 {}
T {y} 35 -7 0 1 0.2 0.2 {}
T {vdd} 5 -37 0 0 0.15 0.15 {}
T {vss} 5 25 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.15 0.15 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
