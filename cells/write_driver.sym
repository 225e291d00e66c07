v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 -70 50 70 50 {}
L 4 -70 -50 -70 50 {}
L 4 70 -50 70 50 {}
L 4 -20 -70 -20 -50 {}
L 4 20 -70 20 -50 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 20 -70 20 {}
L 4 0 50 0 70 {}
L 4 70 0 90 0 {}
B 5 -22.5 -72.5 -17.5 -67.5 {name=dl dir=inout}
B 5 17.5 -72.5 22.5 -67.5 {name=dlb dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=data dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=write_enable dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {dl} -25 -45 0 0 0.2 0.2 {}
T {dlb} 15 -45 0 0 0.2 0.2 {}
T {data} -65 -27 0 0 0.2 0.2 {}
T {write_enable} -65 13 0 0 0.2 0.2 {}
T {vdd} 65 -7 0 1 0.2 0.2 {}
T {vss} 5 30 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} 75 -65 0 0 0.2 0.2 {}
