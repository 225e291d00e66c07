v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {in rising to out rising is timed by two NMOS discharges into MIM loads, like the bitcell's read current.
in falling resets the last load directly through the NAND's PMOS, so out falls two stages after in.} -240 -420 0 0 0.3 0.3 {}
T {slow NMOS at minimum length,
like the bitcell's} -100 140 0 0 0.2 0.2 {}
T {small PMOS, so the NMOS hardly
fights it on the input ramp} -100 -200 0 0 0.2 0.2 {}
T {main delay knob, about 6 ps per fF
at tt, the reset path never sees it} 60 120 0 0 0.2 0.2 {}
T {skewed high, so it switches early
on the slow fall and gives a sharp edge} 300 -200 0 0 0.2 0.2 {}
T {reset PMOS, third is back above
half vdd 27 ps after in falls at tt} 560 -240 0 0 0.2 0.2 {}
T {keeps the load static} 720 -240 0 0 0.2 0.2 {}
T {stack like the bitcell read path,
second switches on top, in is
already high at the foot} 560 240 0 0 0.2 0.2 {}
T {second knob, it also
slows the reset} 780 120 0 0 0.2 0.2 {}
T {skewed high, drives 10 fF
of pulse gates} 1000 -200 0 0 0.2 0.2 {}
C {ipin.sym} -240 -340 0 0 {name=p1 lab=in}
C {opin.sym} -240 -310 0 0 {name=p2 lab=out}
C {iopin.sym} -240 -280 0 0 {name=p3 lab=vdd}
C {iopin.sym} -240 -250 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -80 0 0 {name=Mfirst_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -80 0 0 {name=l1 lab=in}
C {lab_pin.sym} -80 -110 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -80 -50 0 1 {name=l3 lab=first}
C {lab_pin.sym} -80 -80 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 40 0 0 {name=Mfirst_n l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 40 0 0 {name=l5 lab=in}
C {lab_pin.sym} -80 10 0 1 {name=l6 lab=first}
C {lab_pin.sym} -80 70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -80 40 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 40 0 0 {name=Cfirst model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 100 10 0 1 {name=l9 lab=first}
C {lab_pin.sym} 100 70 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -80 0 0 {name=Msecond_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 0 {name=l11 lab=first}
C {lab_pin.sym} 360 -110 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 360 -50 0 1 {name=l13 lab=second}
C {lab_pin.sym} 360 -80 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 40 0 0 {name=Msecond_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 40 0 0 {name=l15 lab=first}
C {lab_pin.sym} 360 10 0 1 {name=l16 lab=second}
C {lab_pin.sym} 360 70 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 360 40 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -120 0 0 {name=Mreset_p l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -120 0 0 {name=l19 lab=in}
C {lab_pin.sym} 600 -150 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 600 -90 0 1 {name=l21 lab=third}
C {lab_pin.sym} 600 -120 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -120 0 0 {name=Mthird_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -120 0 0 {name=l23 lab=second}
C {lab_pin.sym} 760 -150 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 760 -90 0 1 {name=l25 lab=third}
C {lab_pin.sym} 760 -120 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 40 0 0 {name=Mthird_n l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 40 0 0 {name=l27 lab=second}
C {lab_pin.sym} 600 10 0 1 {name=l28 lab=third}
C {lab_pin.sym} 600 70 0 1 {name=l29 lab=foot}
C {lab_pin.sym} 600 40 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 140 0 0 {name=Mfoot_n l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 140 0 0 {name=l31 lab=in}
C {lab_pin.sym} 600 110 0 1 {name=l32 lab=foot}
C {lab_pin.sym} 600 170 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 600 140 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 40 0 0 {name=Cthird model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 840 10 0 1 {name=l35 lab=third}
C {lab_pin.sym} 840 70 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -80 0 0 {name=Moutput_p l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 0 {name=l37 lab=third}
C {lab_pin.sym} 1060 -110 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1060 -50 0 1 {name=l39 lab=out}
C {lab_pin.sym} 1060 -80 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 40 0 0 {name=Moutput_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 40 0 0 {name=l41 lab=third}
C {lab_pin.sym} 1060 10 0 1 {name=l42 lab=out}
C {lab_pin.sym} 1060 70 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1060 40 0 1 {name=l44 lab=vss}
