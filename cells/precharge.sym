v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -30 40 -30 60 {}
L 4 30 40 30 60 {}
L 4 -80 0 -60 0 {}
L 4 0 -60 0 -40 {}
B 5 -32.5 57.5 -27.5 62.5 {name=bl dir=inout}
B 5 27.5 57.5 32.5 62.5 {name=blb dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=precharge_b dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
T {bl} -35 20 0 0 0.2 0.2 {}
T {blb} 25 20 0 0 0.2 0.2 {}
T {precharge_b} -55 -7 0 0 0.2 0.2 {}
T {vdd} 5 -37 0 0 0.2 0.2 {}
T {@symname} -30 10 0 0 0.2 0.2 {}
T {@name} 5 -75 0 0 0.2 0.2 {}
