v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NOR set/reset latch. q sets dout, q_b resets it, and with both low the latch holds,
so the return of either input at clock fall leaves dout unchanged.} -240 -460 0 0 0.3 0.3 {}
T {set side, dout = not state_b,
so a set reaches dout in two stages} -100 -380 0 0 0.2 0.2 {}
T {late input (state) next to the output} 20 -300 0 0 0.2 0.2 {}
T {reset side, it only drives
the set side's gates} 420 -380 0 0 0.2 0.2 {}
T {output inverter for 20 fF and a
flop's D pin, 10-90% near 100 ps at tt} 900 -380 0 0 0.2 0.2 {}
C {ipin.sym} -240 -400 0 0 {name=p1 lab=q}
C {ipin.sym} -240 -370 0 0 {name=p2 lab=q_b}
C {opin.sym} -240 -340 0 0 {name=p3 lab=dout}
C {iopin.sym} -240 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -240 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -220 0 0 {name=Mset_p_q l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -220 0 0 {name=l1 lab=q}
C {lab_pin.sym} -80 -250 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -80 -190 0 1 {name=l3 lab=set_stack}
C {lab_pin.sym} -80 -220 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -120 0 0 {name=Mset_p_state l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -120 0 0 {name=l5 lab=state}
C {lab_pin.sym} -80 -150 0 1 {name=l6 lab=set_stack}
C {lab_pin.sym} -80 -90 0 1 {name=l7 lab=state_b}
C {lab_pin.sym} -80 -120 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=Mset_n_q l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 0 0 0 {name=l9 lab=q}
C {lab_pin.sym} -80 -30 0 1 {name=l10 lab=state_b}
C {lab_pin.sym} -80 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -80 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=Mset_n_state l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 0 0 0 {name=l13 lab=state}
C {lab_pin.sym} 80 -30 0 1 {name=l14 lab=state_b}
C {lab_pin.sym} 80 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 80 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -220 0 0 {name=Mreset_p_q_b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -220 0 0 {name=l17 lab=q_b}
C {lab_pin.sym} 440 -250 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 440 -190 0 1 {name=l19 lab=reset_stack}
C {lab_pin.sym} 440 -220 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -120 0 0 {name=Mreset_p_state_b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -120 0 0 {name=l21 lab=state_b}
C {lab_pin.sym} 440 -150 0 1 {name=l22 lab=reset_stack}
C {lab_pin.sym} 440 -90 0 1 {name=l23 lab=state}
C {lab_pin.sym} 440 -120 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Mreset_n_q_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l25 lab=q_b}
C {lab_pin.sym} 440 -30 0 1 {name=l26 lab=state}
C {lab_pin.sym} 440 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=Mreset_n_state_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 0 0 0 {name=l29 lab=state_b}
C {lab_pin.sym} 600 -30 0 1 {name=l30 lab=state}
C {lab_pin.sym} 600 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 600 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -120 0 0 {name=Moutput_p l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -120 0 0 {name=l33 lab=state_b}
C {lab_pin.sym} 960 -150 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 960 -90 0 1 {name=l35 lab=dout}
C {lab_pin.sym} 960 -120 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=Moutput_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 0 0 0 {name=l37 lab=state_b}
C {lab_pin.sym} 960 -30 0 1 {name=l38 lab=dout}
C {lab_pin.sym} 960 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 960 0 0 1 {name=l40 lab=vss}
