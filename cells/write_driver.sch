v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stacked 1.5u pull-downs, write_enable next to the data line so that
dl and dlb see only a junction while reading. A stack pulls the data
line, the mux and a 16-cell bitline to 3 mV by word-line rise at ss_cold.} -260 160 0 0 0.2 0.2 {}
T {cross-coupled PMOS hold the high side, powered
through the header only while writing, so the
driver floats and holds nothing during reads} 280 -330 0 0 0.2 0.2 {}
T {local inverters, each drives two gates} -260 -330 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=data}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=write_enable}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=dl}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=dlb}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -260 0 0 {name=Mdata_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -260 0 0 {name=l1 lab=data}
C {lab_pin.sym} -180 -290 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -180 -230 0 1 {name=l3 lab=data_b}
C {lab_pin.sym} -180 -260 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -160 0 0 {name=Mdata_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -160 0 0 {name=l5 lab=data}
C {lab_pin.sym} -180 -190 0 1 {name=l6 lab=data_b}
C {lab_pin.sym} -180 -130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -180 -160 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=Menable_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l9 lab=write_enable}
C {lab_pin.sym} 20 -290 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=write_enable_b}
C {lab_pin.sym} 20 -260 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=Menable_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=l13 lab=write_enable}
C {lab_pin.sym} 20 -190 0 1 {name=l14 lab=write_enable_b}
C {lab_pin.sym} 20 -130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -260 0 0 {name=Mheader l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -260 0 0 {name=l17 lab=write_enable_b}
C {lab_pin.sym} 420 -290 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 420 -230 0 1 {name=l19 lab=hold_supply}
C {lab_pin.sym} 420 -260 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -140 0 0 {name=Mhold_dl l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -140 0 0 {name=l21 lab=dlb}
C {lab_pin.sym} 320 -170 0 1 {name=l22 lab=hold_supply}
C {lab_pin.sym} 320 -110 0 1 {name=l23 lab=dl}
C {lab_pin.sym} 320 -140 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -140 0 0 {name=Mhold_dlb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -140 0 0 {name=l25 lab=dl}
C {lab_pin.sym} 520 -170 0 1 {name=l26 lab=hold_supply}
C {lab_pin.sym} 520 -110 0 1 {name=l27 lab=dlb}
C {lab_pin.sym} 520 -140 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mwrite_dl l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l29 lab=write_enable}
C {lab_pin.sym} 20 -30 0 1 {name=l30 lab=dl}
C {lab_pin.sym} 20 30 0 1 {name=l31 lab=stack_dl}
C {lab_pin.sym} 20 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mdata_dl l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l33 lab=data_b}
C {lab_pin.sym} 20 70 0 1 {name=l34 lab=stack_dl}
C {lab_pin.sym} 20 130 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mwrite_dlb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l37 lab=write_enable}
C {lab_pin.sym} 220 -30 0 1 {name=l38 lab=dlb}
C {lab_pin.sym} 220 30 0 1 {name=l39 lab=stack_dlb}
C {lab_pin.sym} 220 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Mdata_dlb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l41 lab=data}
C {lab_pin.sym} 220 70 0 1 {name=l42 lab=stack_dlb}
C {lab_pin.sym} 220 130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l44 lab=vss}
