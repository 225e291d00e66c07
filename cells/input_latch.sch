v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transparent while clock is low, y holds through the feedback gate while it is high} -240 -340 0 0 0.3 0.3 {}
T {local clock inverter,
drives four gates} -120 -120 0 0 0.2 0.2 {}
T {input gate twice the hold gate,
so d wins quickly, setup 55 ps at tt} 120 -120 0 0 0.2 0.2 {}
T {storage inverter sees only
the output inverter} 360 -120 0 0 0.2 0.2 {}
T {output inverter at the general
inverter's size for the decode load} 600 -120 0 0 0.2 0.2 {}
T {minimum feedback gate, it only
holds the storage node} 840 -120 0 0 0.2 0.2 {}
C {ipin.sym} -240 -280 0 0 {name=p1 lab=d}
C {ipin.sym} -240 -250 0 0 {name=p2 lab=clock}
C {opin.sym} -240 -220 0 0 {name=p3 lab=y}
C {iopin.sym} -240 -190 0 0 {name=p4 lab=vdd}
C {iopin.sym} -240 -160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -40 0 0 {name=Mclock_p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -40 0 0 {name=l1 lab=clock}
C {lab_pin.sym} -80 -70 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -80 -10 0 1 {name=l3 lab=clock_b}
C {lab_pin.sym} -80 -40 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=Mclock_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 60 0 0 {name=l5 lab=clock}
C {lab_pin.sym} -80 30 0 1 {name=l6 lab=clock_b}
C {lab_pin.sym} -80 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -80 60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -40 0 0 {name=Minput_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -40 0 0 {name=l9 lab=clock}
C {lab_pin.sym} 160 -70 0 1 {name=l10 lab=d}
C {lab_pin.sym} 160 -10 0 1 {name=l11 lab=store}
C {lab_pin.sym} 160 -40 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 60 0 0 {name=Minput_n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 60 0 0 {name=l13 lab=clock_b}
C {lab_pin.sym} 160 30 0 1 {name=l14 lab=d}
C {lab_pin.sym} 160 90 0 1 {name=l15 lab=store}
C {lab_pin.sym} 160 60 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -40 0 0 {name=Mstore_p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -40 0 0 {name=l17 lab=store}
C {lab_pin.sym} 400 -70 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 400 -10 0 1 {name=l19 lab=store_b}
C {lab_pin.sym} 400 -40 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 60 0 0 {name=Mstore_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 60 0 0 {name=l21 lab=store}
C {lab_pin.sym} 400 30 0 1 {name=l22 lab=store_b}
C {lab_pin.sym} 400 90 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 400 60 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -40 0 0 {name=Moutput_p l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -40 0 0 {name=l25 lab=store_b}
C {lab_pin.sym} 640 -70 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 640 -10 0 1 {name=l27 lab=y}
C {lab_pin.sym} 640 -40 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 60 0 0 {name=Moutput_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 60 0 0 {name=l29 lab=store_b}
C {lab_pin.sym} 640 30 0 1 {name=l30 lab=y}
C {lab_pin.sym} 640 90 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 640 60 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -40 0 0 {name=Mhold_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -40 0 0 {name=l33 lab=clock_b}
C {lab_pin.sym} 880 -70 0 1 {name=l34 lab=y}
C {lab_pin.sym} 880 -10 0 1 {name=l35 lab=store}
C {lab_pin.sym} 880 -40 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 60 0 0 {name=Mhold_n l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 60 0 0 {name=l37 lab=clock}
C {lab_pin.sym} 880 30 0 1 {name=l38 lab=y}
C {lab_pin.sym} 880 90 0 1 {name=l39 lab=store}
C {lab_pin.sym} 880 60 0 1 {name=l40 lab=vss}
