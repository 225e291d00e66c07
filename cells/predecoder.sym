v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 -50 50 50 50 {}
L 4 -50 -50 -50 50 {}
L 4 50 -50 50 50 {}
L 4 -70 -30 -50 -30 {}
L 4 -70 -10 -50 -10 {}
L 4 -70 10 -50 10 {}
L 4 -70 30 -50 30 {}
L 6 50 0 70 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -72.5 -32.5 -67.5 -27.5 {name=a1 dir=in}
B 5 -72.5 -12.5 -67.5 -7.5 {name=a1_b dir=in}
B 5 -72.5 7.5 -67.5 12.5 {name=a0 dir=in}
B 5 -72.5 27.5 -67.5 32.5 {name=a0_b dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=y[3:0] dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {a1} -45 -37 0 0 0.2 0.2 {}
T {a1_b} -45 -17 0 0 0.2 0.2 {}
T {a0} -45 3 0 0 0.2 0.2 {}
T {a0_b} -45 23 0 0 0.2 0.2 {}
T {y[3:0]} 45 -17 0 1 0.2 0.2 {}
T {vdd} 5 -47 0 0 0.15 0.15 {}
T {vss} 5 35 0 0 0.15 0.15 {}
T {@symname} -25 -5 0 0 0.15 0.15 {}
T {@name} 55 -65 0 0 0.2 0.2 {}
