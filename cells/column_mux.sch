v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1u NMOS carries the write low, the bitline is
within 3 mV of ground when the word line rises at ss_cold} -60 120 0 0 0.2 0.2 {}
T {0.8u PMOS carries the read split near vdd, where the NMOS
is off, 126 mV on dl at 0.2 ns after the word line at ss_cold} -60 170 0 0 0.2 0.2 {}
C {ipin.sym} -300 -260 0 0 {name=p1 lab=select0}
C {ipin.sym} -300 -230 0 0 {name=p2 lab=select0_b}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=select1}
C {ipin.sym} -300 -170 0 0 {name=p4 lab=select1_b}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=bl0}
C {iopin.sym} -300 -110 0 0 {name=p6 lab=blb0}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=bl1}
C {iopin.sym} -300 -50 0 0 {name=p8 lab=blb1}
C {iopin.sym} -300 -20 0 0 {name=p9 lab=dl}
C {iopin.sym} -300 10 0 0 {name=p10 lab=dlb}
C {iopin.sym} -300 40 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 70 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Mpass_n_bl0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=select0}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=bl0}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=dl}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -200 0 0 {name=Mpass_p_bl0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 130 -200 0 0 {name=l5 lab=select0_b}
C {lab_pin.sym} 170 -230 0 1 {name=l6 lab=bl0}
C {lab_pin.sym} 170 -170 0 1 {name=l7 lab=dl}
C {lab_pin.sym} 170 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=Mpass_n_blb0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=select0}
C {lab_pin.sym} 320 -230 0 1 {name=l10 lab=blb0}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=dlb}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -200 0 0 {name=Mpass_p_blb0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 -200 0 0 {name=l13 lab=select0_b}
C {lab_pin.sym} 470 -230 0 1 {name=l14 lab=blb0}
C {lab_pin.sym} 470 -170 0 1 {name=l15 lab=dlb}
C {lab_pin.sym} 470 -200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mpass_n_bl1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=select1}
C {lab_pin.sym} 20 -30 0 1 {name=l18 lab=bl1}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=dl}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=Mpass_p_bl1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 130 0 0 0 {name=l21 lab=select1_b}
C {lab_pin.sym} 170 -30 0 1 {name=l22 lab=bl1}
C {lab_pin.sym} 170 30 0 1 {name=l23 lab=dl}
C {lab_pin.sym} 170 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mpass_n_blb1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l25 lab=select1}
C {lab_pin.sym} 320 -30 0 1 {name=l26 lab=blb1}
C {lab_pin.sym} 320 30 0 1 {name=l27 lab=dlb}
C {lab_pin.sym} 320 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=Mpass_p_blb1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 0 0 0 {name=l29 lab=select1_b}
C {lab_pin.sym} 470 -30 0 1 {name=l30 lab=blb1}
C {lab_pin.sym} 470 30 0 1 {name=l31 lab=dlb}
C {lab_pin.sym} 470 0 0 1 {name=l32 lab=vdd}
