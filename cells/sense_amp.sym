v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
T {@symname} -40 -110 0 0 0.25 0.25 {}
T {@name} -40 90 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=dl dir=in}
T {dl} -115 -66 0 0 0.15 0.15 {}
L 4 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=dlb dir=in}
T {dlb} -115 -46 0 0 0.15 0.15 {}
L 4 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=precharge_b dir=in}
T {precharge_b} -115 -26 0 0 0.15 0.15 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=fire dir=in}
T {fire} -115 -6 0 0 0.15 0.15 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=latch dir=in}
T {latch} -115 14 0 0 0.15 0.15 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=calibrate dir=in}
T {calibrate} -115 34 0 0 0.15 0.15 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=trim[4:0] dir=in}
T {trim[4:0]} -115 54 0 0 0.15 0.15 {}
L 4 120 -60 140 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=q dir=out}
T {q} 115 -66 0 1 0.15 0.15 {}
L 4 120 -40 140 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=q_b dir=out}
T {q_b} 115 -46 0 1 0.15 0.15 {}
L 4 120 -20 140 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=vdd dir=inout}
T {vdd} 115 -26 0 1 0.15 0.15 {}
L 4 120 0 140 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=vss dir=inout}
T {vss} 115 -6 0 1 0.15 0.15 {}
