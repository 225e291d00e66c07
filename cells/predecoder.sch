v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {y[k] is high when a1 a0 spell k, a NAND2 and an inverter each} -240 -520 0 0 0.3 0.3 {}
T {NAND2 drives only its own inverter,
so it stays small} -100 -460 0 0 0.2 0.2 {}
T {inverter drives four row-driver inputs
and 10 fF of wire, 1.5x the general inverter} 260 -460 0 0 0.2 0.2 {}
C {ipin.sym} -240 -440 0 0 {name=p1 lab=a1}
C {ipin.sym} -240 -410 0 0 {name=p2 lab=a1_b}
C {ipin.sym} -240 -380 0 0 {name=p3 lab=a0}
C {ipin.sym} -240 -350 0 0 {name=p4 lab=a0_b}
C {opin.sym} -240 -320 0 0 {name=p5 lab=y[3:0]}
C {iopin.sym} -240 -290 0 0 {name=p6 lab=vdd}
C {iopin.sym} -240 -260 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 0 {name=Mnand0_p_a1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -100 0 0 {name=l9 lab=a1_b}
C {lab_pin.sym} -80 -130 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -80 -70 0 1 {name=l11 lab=select_b0}
C {lab_pin.sym} -80 -100 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -100 0 0 {name=Mnand0_p_a0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 0 {name=l13 lab=a0_b}
C {lab_pin.sym} 60 -130 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 60 -70 0 1 {name=l15 lab=select_b0}
C {lab_pin.sym} 60 -100 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=Mnand0_n_a0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 0 0 0 {name=l17 lab=a0_b}
C {lab_pin.sym} -80 -30 0 1 {name=l18 lab=select_b0}
C {lab_pin.sym} -80 30 0 1 {name=l19 lab=stack0}
C {lab_pin.sym} -80 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=Mnand0_n_a1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 100 0 0 {name=l21 lab=a1_b}
C {lab_pin.sym} -80 70 0 1 {name=l22 lab=stack0}
C {lab_pin.sym} -80 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -80 100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=Mout0_p l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l25 lab=select_b0}
C {lab_pin.sym} 320 -130 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 320 -70 0 1 {name=l27 lab=y[0]}
C {lab_pin.sym} 320 -100 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mout0_n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l29 lab=select_b0}
C {lab_pin.sym} 320 -30 0 1 {name=l30 lab=y[0]}
C {lab_pin.sym} 320 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 260 0 0 {name=Mnand1_p_a1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 260 0 0 {name=l33 lab=a1_b}
C {lab_pin.sym} -80 230 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} -80 290 0 1 {name=l35 lab=select_b1}
C {lab_pin.sym} -80 260 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 260 0 0 {name=Mnand1_p_a0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 260 0 0 {name=l37 lab=a0}
C {lab_pin.sym} 60 230 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 60 290 0 1 {name=l39 lab=select_b1}
C {lab_pin.sym} 60 260 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 360 0 0 {name=Mnand1_n_a0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 360 0 0 {name=l41 lab=a0}
C {lab_pin.sym} -80 330 0 1 {name=l42 lab=select_b1}
C {lab_pin.sym} -80 390 0 1 {name=l43 lab=stack1}
C {lab_pin.sym} -80 360 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 460 0 0 {name=Mnand1_n_a1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 460 0 0 {name=l45 lab=a1_b}
C {lab_pin.sym} -80 430 0 1 {name=l46 lab=stack1}
C {lab_pin.sym} -80 490 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -80 460 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=Mout1_p l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 260 0 0 {name=l49 lab=select_b1}
C {lab_pin.sym} 320 230 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 320 290 0 1 {name=l51 lab=y[1]}
C {lab_pin.sym} 320 260 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=Mout1_n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 360 0 0 {name=l53 lab=select_b1}
C {lab_pin.sym} 320 330 0 1 {name=l54 lab=y[1]}
C {lab_pin.sym} 320 390 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 360 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 620 0 0 {name=Mnand2_p_a1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 620 0 0 {name=l57 lab=a1}
C {lab_pin.sym} -80 590 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} -80 650 0 1 {name=l59 lab=select_b2}
C {lab_pin.sym} -80 620 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 620 0 0 {name=Mnand2_p_a0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 0 {name=l61 lab=a0_b}
C {lab_pin.sym} 60 590 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 60 650 0 1 {name=l63 lab=select_b2}
C {lab_pin.sym} 60 620 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 720 0 0 {name=Mnand2_n_a0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 720 0 0 {name=l65 lab=a0_b}
C {lab_pin.sym} -80 690 0 1 {name=l66 lab=select_b2}
C {lab_pin.sym} -80 750 0 1 {name=l67 lab=stack2}
C {lab_pin.sym} -80 720 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 820 0 0 {name=Mnand2_n_a1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 820 0 0 {name=l69 lab=a1}
C {lab_pin.sym} -80 790 0 1 {name=l70 lab=stack2}
C {lab_pin.sym} -80 850 0 1 {name=l71 lab=vss}
C {lab_pin.sym} -80 820 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 620 0 0 {name=Mout2_p l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 620 0 0 {name=l73 lab=select_b2}
C {lab_pin.sym} 320 590 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 320 650 0 1 {name=l75 lab=y[2]}
C {lab_pin.sym} 320 620 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=Mout2_n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 720 0 0 {name=l77 lab=select_b2}
C {lab_pin.sym} 320 690 0 1 {name=l78 lab=y[2]}
C {lab_pin.sym} 320 750 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 320 720 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 980 0 0 {name=Mnand3_p_a1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 980 0 0 {name=l81 lab=a1}
C {lab_pin.sym} -80 950 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} -80 1010 0 1 {name=l83 lab=select_b3}
C {lab_pin.sym} -80 980 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 980 0 0 {name=Mnand3_p_a0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 980 0 0 {name=l85 lab=a0}
C {lab_pin.sym} 60 950 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 60 1010 0 1 {name=l87 lab=select_b3}
C {lab_pin.sym} 60 980 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1080 0 0 {name=Mnand3_n_a0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 1080 0 0 {name=l89 lab=a0}
C {lab_pin.sym} -80 1050 0 1 {name=l90 lab=select_b3}
C {lab_pin.sym} -80 1110 0 1 {name=l91 lab=stack3}
C {lab_pin.sym} -80 1080 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1180 0 0 {name=Mnand3_n_a1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 1180 0 0 {name=l93 lab=a1}
C {lab_pin.sym} -80 1150 0 1 {name=l94 lab=stack3}
C {lab_pin.sym} -80 1210 0 1 {name=l95 lab=vss}
C {lab_pin.sym} -80 1180 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 980 0 0 {name=Mout3_p l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 980 0 0 {name=l97 lab=select_b3}
C {lab_pin.sym} 320 950 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 320 1010 0 1 {name=l99 lab=y[3]}
C {lab_pin.sym} 320 980 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1080 0 0 {name=Mout3_n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1080 0 0 {name=l101 lab=select_b3}
C {lab_pin.sym} 320 1050 0 1 {name=l102 lab=y[3]}
C {lab_pin.sym} 320 1110 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 320 1080 0 1 {name=l104 lab=vss}
