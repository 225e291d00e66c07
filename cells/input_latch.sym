v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 -50 40 50 40 {}
L 4 -50 -40 -50 40 {}
L 4 50 -40 50 40 {}
L 4 -70 -20 -50 -20 {}
L 4 -70 20 -50 20 {}
L 4 50 -20 70 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -50 10 -40 20 {}
L 4 -40 20 -50 30 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=d dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=clock dir=in}
B 5 67.5 -22.5 72.5 -17.5 {name=y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {d} -45 -27 0 0 0.2 0.2 {}
T {clock} -35 13 0 0 0.2 0.2 {}
T {y} 45 -27 0 1 0.2 0.2 {}
T {vdd} 5 -37 0 0 0.15 0.15 {}
T {vss} 5 25 0 0 0.15 0.15 {}
T {@symname} -35 -5 0 0 0.15 0.15 {}
T {@name} 55 -55 0 0 0.2 0.2 {}
