v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {each PMOS alone matches the inverter} 80 -160 0 0 0.2 0.2 {}
T {stacked NMOS twice the inverter's,
so the pull-down matches it} 80 60 0 0 0.2 0.2 {}
C {ipin.sym} -240 -160 0 0 {name=p1 lab=a}
C {ipin.sym} -240 -130 0 0 {name=p2 lab=b}
C {opin.sym} -240 -100 0 0 {name=p3 lab=y}
C {iopin.sym} -240 -70 0 0 {name=p4 lab=vdd}
C {iopin.sym} -240 -40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=Mpullup_a l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -150 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=y}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -120 0 0 {name=Mpullup_b l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -120 0 0 {name=l5 lab=b}
C {lab_pin.sym} 180 -150 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 180 -90 0 1 {name=l7 lab=y}
C {lab_pin.sym} 180 -120 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mpulldown_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=y}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=stack}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mpulldown_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l13 lab=b}
C {lab_pin.sym} 20 70 0 1 {name=l14 lab=stack}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=vss}
