v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -60 -80 -60 -60 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 60 -80 60 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=bl0 dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=blb0 dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=bl1 dir=inout}
B 5 57.5 -82.5 62.5 -77.5 {name=blb1 dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=select0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=select0_b dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=select1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=select1_b dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=dl dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=dlb dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=vdd dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
T {bl0} -70 -55 0 0 0.2 0.2 {}
T {blb0} -30 -55 0 0 0.2 0.2 {}
T {bl1} 10 -55 0 0 0.2 0.2 {}
T {blb1} 50 -55 0 0 0.2 0.2 {}
T {select0} -75 -47 0 0 0.15 0.15 {}
T {select0_b} -75 -27 0 0 0.15 0.15 {}
T {select1} -75 -7 0 0 0.15 0.15 {}
T {select1_b} -75 13 0 0 0.15 0.15 {}
T {dl} -25 40 0 0 0.2 0.2 {}
T {dlb} 15 40 0 0 0.2 0.2 {}
T {vdd} 75 -27 0 1 0.2 0.2 {}
T {vss} 75 13 0 1 0.2 0.2 {}
T {@symname} -30 20 0 0 0.2 0.2 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
