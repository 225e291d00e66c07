v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS 1.5x the NMOS,
rise and fall within 25%} 80 -80 0 0 0.2 0.2 {}
C {ipin.sym} -240 -120 0 0 {name=p1 lab=a}
C {opin.sym} -240 -90 0 0 {name=p2 lab=y}
C {iopin.sym} -240 -60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -240 -30 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=Mpullup l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=y}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Mpulldown l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=y}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
