v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T cell, q on the bl side, q high stores 1} -160 -260 0 0 0.3 0.3 {}
T {pull-down 2.25x the pass gate,
read SNM 200 mV at fs_hot} 150 40 0 0 0.2 0.2 {}
T {minimum pull-up, so the pass gate
wins the write at sf_cold} 150 -140 0 0 0.2 0.2 {}
T {0.2u pass gate, read current
34 uA at ss_cold} -250 60 0 0 0.2 0.2 {}
T {mirror of the q side} 450 -260 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=wl}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=bl}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=blb}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=Mpullup_q l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l1 lab=q_b}
C {lab_pin.sym} 120 -130 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=q}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=Mpulldown_q l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 60 0 0 {name=l5 lab=q_b}
C {lab_pin.sym} 120 30 0 1 {name=l6 lab=q}
C {lab_pin.sym} 120 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=Mpass_q l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 0 0 0 {name=l9 lab=wl}
C {lab_pin.sym} -80 -30 0 1 {name=l10 lab=bl}
C {lab_pin.sym} -80 30 0 1 {name=l11 lab=q}
C {lab_pin.sym} -80 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=Mpullup_q_b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l13 lab=q}
C {lab_pin.sym} 520 -130 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 520 -70 0 1 {name=l15 lab=q_b}
C {lab_pin.sym} 520 -100 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=Mpulldown_q_b l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l17 lab=q}
C {lab_pin.sym} 520 30 0 1 {name=l18 lab=q_b}
C {lab_pin.sym} 520 90 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 520 60 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mpass_q_b l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l21 lab=wl}
C {lab_pin.sym} 320 -30 0 1 {name=l22 lab=blb}
C {lab_pin.sym} 320 30 0 1 {name=l23 lab=q_b}
C {lab_pin.sym} 320 0 0 1 {name=l24 lab=vss}
