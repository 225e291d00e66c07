v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {word line = x & y & enable} -240 -400 0 0 0.3 0.3 {}
T {small NAND3, enable on the NMOS
next to the output because it
arrives last, and the enable net
carries sixteen of these} -100 200 0 0 0.2 0.2 {}
T {each stage about 2.5 times the last,
from the small NAND3 up} 340 -320 0 0 0.2 0.2 {}
T {last inverter sized for a 60 ps
10-90% rise into 16 cells and
8 fF of wire at tt, NMOS for an
equal fall} 700 -320 0 0 0.2 0.2 {}
C {ipin.sym} -240 -340 0 0 {name=p1 lab=x}
C {ipin.sym} -240 -310 0 0 {name=p2 lab=y}
C {ipin.sym} -240 -280 0 0 {name=p3 lab=enable}
C {opin.sym} -240 -250 0 0 {name=p4 lab=wl}
C {iopin.sym} -240 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -240 -190 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -120 0 0 {name=Mpullup_x l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -120 0 0 {name=l1 lab=x}
C {lab_pin.sym} -80 -150 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -80 -90 0 1 {name=l3 lab=select_b}
C {lab_pin.sym} -80 -120 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -120 0 0 {name=Mpullup_y l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=l5 lab=y}
C {lab_pin.sym} 60 -150 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 60 -90 0 1 {name=l7 lab=select_b}
C {lab_pin.sym} 60 -120 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -120 0 0 {name=Mpullup_enable l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -120 0 0 {name=l9 lab=enable}
C {lab_pin.sym} 200 -150 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 200 -90 0 1 {name=l11 lab=select_b}
C {lab_pin.sym} 200 -120 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=Mpulldown_enable l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 0 0 0 {name=l13 lab=enable}
C {lab_pin.sym} -80 -30 0 1 {name=l14 lab=select_b}
C {lab_pin.sym} -80 30 0 1 {name=l15 lab=stack_y}
C {lab_pin.sym} -80 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=Mpulldown_y l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 100 0 0 {name=l17 lab=y}
C {lab_pin.sym} -80 70 0 1 {name=l18 lab=stack_y}
C {lab_pin.sym} -80 130 0 1 {name=l19 lab=stack_x}
C {lab_pin.sym} -80 100 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=Mpulldown_x l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 200 0 0 {name=l21 lab=x}
C {lab_pin.sym} -80 170 0 1 {name=l22 lab=stack_x}
C {lab_pin.sym} -80 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -80 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=Mfirst_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -120 0 0 {name=l25 lab=select_b}
C {lab_pin.sym} 420 -150 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 420 -90 0 1 {name=l27 lab=drive}
C {lab_pin.sym} 420 -120 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mfirst_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l29 lab=select_b}
C {lab_pin.sym} 420 -30 0 1 {name=l30 lab=drive}
C {lab_pin.sym} 420 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -120 0 0 {name=Msecond_p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -120 0 0 {name=l33 lab=drive}
C {lab_pin.sym} 580 -150 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 580 -90 0 1 {name=l35 lab=drive_b}
C {lab_pin.sym} 580 -120 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=Msecond_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l37 lab=drive}
C {lab_pin.sym} 580 -30 0 1 {name=l38 lab=drive_b}
C {lab_pin.sym} 580 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -120 0 0 {name=Mlast_p l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -120 0 0 {name=l41 lab=drive_b}
C {lab_pin.sym} 740 -150 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 740 -90 0 1 {name=l43 lab=wl}
C {lab_pin.sym} 740 -120 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=Mlast_n l=0.13u w=1.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l45 lab=drive_b}
C {lab_pin.sym} 740 -30 0 1 {name=l46 lab=wl}
C {lab_pin.sym} 740 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l48 lab=vss}
