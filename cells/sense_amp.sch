v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense amplifier: gated preamplifier with 5-bit trim, then latch} -300 -420 0 0 0.35 0.35 {}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=dl}
C {ipin.sym} -300 -335 0 0 {name=p2 lab=dlb}
C {ipin.sym} -300 -310 0 0 {name=p3 lab=precharge_b}
C {ipin.sym} -300 -285 0 0 {name=p4 lab=fire}
C {ipin.sym} -300 -260 0 0 {name=p5 lab=latch}
C {ipin.sym} -300 -235 0 0 {name=p6 lab=calibrate}
C {ipin.sym} -300 -210 0 0 {name=p7 lab=trim[4:0]}
C {opin.sym} -300 -185 0 0 {name=p8 lab=q}
C {opin.sym} -300 -160 0 0 {name=p9 lab=q_b}
C {iopin.sym} -300 -135 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 -110 0 0 {name=p11 lab=vss}
T {precharge} -40 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mdl_pull l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=precharge_b}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=dl}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {data lines back to vdd between accesses} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=Mdlb_pull l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=precharge_b}
C {lab_pin.sym} 20 150 0 1 {name=l6 lab=dlb}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=Mdl_equal l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l9 lab=precharge_b}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=dl}
C {lab_pin.sym} 20 210 0 1 {name=l11 lab=dlb}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=vdd}
T {equal inputs for calibration} 90 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=Md_pull l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=l13 lab=hold_b}
C {lab_pin.sym} 20 390 0 1 {name=l14 lab=d}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=vdd}
T {integration nodes held at vdd until fire, so a bitline falling before fire can not couple into them} 90 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=Md_b_pull l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l17 lab=hold_b}
C {lab_pin.sym} 20 510 0 1 {name=l18 lab=d_b}
C {lab_pin.sym} 20 450 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Md_equal l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l21 lab=hold_b}
C {lab_pin.sym} 20 630 0 1 {name=l22 lab=d}
C {lab_pin.sym} 20 570 0 1 {name=l23 lab=d_b}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=Mna_pull l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l25 lab=hold_b}
C {lab_pin.sym} 20 750 0 1 {name=l26 lab=na}
C {lab_pin.sym} 20 690 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 720 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=Mnb_pull l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 840 0 0 {name=l29 lab=hold_b}
C {lab_pin.sym} 20 870 0 1 {name=l30 lab=nb}
C {lab_pin.sym} 20 810 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 840 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=Msrc_pull l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 960 0 0 {name=l33 lab=hold_b}
C {lab_pin.sym} 20 990 0 1 {name=l34 lab=src}
C {lab_pin.sym} 20 930 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l36 lab=vdd}
T {common source starts every fire from vdd, whatever the time since the last one} 90 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=Mhold_n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1080 0 0 {name=l37 lab=precharge}
C {lab_pin.sym} 20 1050 0 1 {name=l38 lab=hold_b}
C {lab_pin.sym} 20 1110 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 1080 0 1 {name=l40 lab=vss}
T {NOR latch: fire sets hold_b, precharge clears it, so nothing re-precharges d between fire and latch} 90 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mhold_n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l41 lab=hold_set_b}
C {lab_pin.sym} 20 1170 0 1 {name=l42 lab=hold_b}
C {lab_pin.sym} 20 1230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=Mhold_p1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1320 0 0 {name=l45 lab=precharge}
C {lab_pin.sym} 20 1350 0 1 {name=l46 lab=hold_b}
C {lab_pin.sym} 20 1290 0 1 {name=l47 lab=hold_mid}
C {lab_pin.sym} 20 1320 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=Mhold_p2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1440 0 0 {name=l49 lab=hold_set_b}
C {lab_pin.sym} 20 1470 0 1 {name=l50 lab=hold_mid}
C {lab_pin.sym} 20 1410 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=Mset_n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1560 0 0 {name=l53 lab=fire}
C {lab_pin.sym} 20 1530 0 1 {name=l54 lab=hold_set_b}
C {lab_pin.sym} 20 1590 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=Mset_n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1680 0 0 {name=l57 lab=hold_b}
C {lab_pin.sym} 20 1650 0 1 {name=l58 lab=hold_set_b}
C {lab_pin.sym} 20 1710 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 1680 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Mset_p1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l61 lab=fire}
C {lab_pin.sym} 20 1830 0 1 {name=l62 lab=hold_set_b}
C {lab_pin.sym} 20 1770 0 1 {name=l63 lab=set_mid}
C {lab_pin.sym} 20 1800 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=Mset_p2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1920 0 0 {name=l65 lab=hold_b}
C {lab_pin.sym} 20 1950 0 1 {name=l66 lab=set_mid}
C {lab_pin.sym} 20 1890 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1920 0 1 {name=l68 lab=vdd}
T {isolation} 380 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Mpre_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l69 lab=precharge_b}
C {lab_pin.sym} 440 -30 0 1 {name=l70 lab=precharge}
C {lab_pin.sym} 440 30 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 120 0 0 {name=Mpre_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 120 0 0 {name=l73 lab=precharge_b}
C {lab_pin.sym} 440 150 0 1 {name=l74 lab=precharge}
C {lab_pin.sym} 440 90 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 440 120 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 240 0 0 {name=Miso_n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 240 0 0 {name=l77 lab=fire}
C {lab_pin.sym} 440 210 0 1 {name=l78 lab=isolate_b}
C {lab_pin.sym} 440 270 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 440 240 0 1 {name=l80 lab=vss}
T {NOR: switches on while precharging or firing} 510 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 360 0 0 {name=Miso_n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 360 0 0 {name=l81 lab=precharge}
C {lab_pin.sym} 440 330 0 1 {name=l82 lab=isolate_b}
C {lab_pin.sym} 440 390 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 440 360 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 480 0 0 {name=Miso_p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 480 0 0 {name=l85 lab=fire}
C {lab_pin.sym} 440 510 0 1 {name=l86 lab=isolate_b}
C {lab_pin.sym} 440 450 0 1 {name=l87 lab=iso_mid}
C {lab_pin.sym} 440 480 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=Miso_p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 600 0 0 {name=l89 lab=precharge}
C {lab_pin.sym} 440 630 0 1 {name=l90 lab=iso_mid}
C {lab_pin.sym} 440 570 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 440 600 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 720 0 0 {name=Miso_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 720 0 0 {name=l93 lab=isolate_b}
C {lab_pin.sym} 440 750 0 1 {name=l94 lab=na}
C {lab_pin.sym} 440 690 0 1 {name=l95 lab=d}
C {lab_pin.sym} 440 720 0 1 {name=l96 lab=vdd}
T {PMOS passes the high drain level, no Vt lost} 510 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 840 0 0 {name=Miso_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 840 0 0 {name=l97 lab=isolate_b}
C {lab_pin.sym} 440 870 0 1 {name=l98 lab=nb}
C {lab_pin.sym} 440 810 0 1 {name=l99 lab=d_b}
C {lab_pin.sym} 440 840 0 1 {name=l100 lab=vdd}
T {preamplifier} 800 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mtail l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 0 {name=l101 lab=fire}
C {lab_pin.sym} 860 -30 0 1 {name=l102 lab=src}
C {lab_pin.sym} 860 30 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l104 lab=vss}
T {minimum length, so its charge in a fire tracks the chain that sets the pulse. The 1 um by 0.5 um tail pulled na and nb down to src before fire fell at ss_cold.} 930 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 120 0 0 {name=Mpair_a l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l105 lab=dl}
C {lab_pin.sym} 860 90 0 1 {name=l106 lab=na}
C {lab_pin.sym} 860 150 0 1 {name=l107 lab=src}
C {lab_pin.sym} 860 120 0 1 {name=l108 lab=vss}
T {1.5 um2: 4.5 mV sigma of the pair} 930 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 240 0 0 {name=Mpair_b l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 240 0 0 {name=l109 lab=dlb}
C {lab_pin.sym} 860 210 0 1 {name=l110 lab=nb}
C {lab_pin.sym} 860 270 0 1 {name=l111 lab=src}
C {lab_pin.sym} 860 240 0 1 {name=l112 lab=vss}
T {trim legs, dlb side (code)} 1220 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=Mleg_b0 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 0 0 0 {name=l113 lab=gate_b0}
C {lab_pin.sym} 1280 -30 0 1 {name=l114 lab=nb}
C {lab_pin.sym} 1280 30 0 1 {name=l115 lab=src}
C {lab_pin.sym} 1280 0 0 1 {name=l116 lab=vss}
T {one unit per finger; a code step is two units, 3.2 to 6.6 mV at tt without mismatch} 1350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 120 0 0 {name=Mleg_b1 l=0.8u w=0.30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 120 0 0 {name=l117 lab=gate_b1}
C {lab_pin.sym} 1280 90 0 1 {name=l118 lab=nb}
C {lab_pin.sym} 1280 150 0 1 {name=l119 lab=src}
C {lab_pin.sym} 1280 120 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 240 0 0 {name=Mleg_b2 l=0.8u w=0.60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 240 0 0 {name=l121 lab=gate_b2}
C {lab_pin.sym} 1280 210 0 1 {name=l122 lab=nb}
C {lab_pin.sym} 1280 270 0 1 {name=l123 lab=src}
C {lab_pin.sym} 1280 240 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 360 0 0 {name=Mleg_b3 l=0.8u w=1.20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 360 0 0 {name=l125 lab=gate_b3}
C {lab_pin.sym} 1280 330 0 1 {name=l126 lab=nb}
C {lab_pin.sym} 1280 390 0 1 {name=l127 lab=src}
C {lab_pin.sym} 1280 360 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 480 0 0 {name=Mleg_b4 l=0.8u w=2.40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 480 0 0 {name=l129 lab=gate_b4}
C {lab_pin.sym} 1280 450 0 1 {name=l130 lab=nb}
C {lab_pin.sym} 1280 510 0 1 {name=l131 lab=src}
C {lab_pin.sym} 1280 480 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=Mleg_bdummy1 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 600 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1280 570 0 1 {name=l134 lab=nb}
C {lab_pin.sym} 1280 630 0 1 {name=l135 lab=src}
C {lab_pin.sym} 1280 600 0 1 {name=l136 lab=vss}
T {off units: both sides carry 33 units of drain} 1350 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 720 0 0 {name=Mleg_bdummy2 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 720 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1280 690 0 1 {name=l138 lab=nb}
C {lab_pin.sym} 1280 750 0 1 {name=l139 lab=src}
C {lab_pin.sym} 1280 720 0 1 {name=l140 lab=vss}
T {trim legs, dl side (complement)} 1640 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=Mleg_a0 l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 0 0 0 {name=l141 lab=gate_a0}
C {lab_pin.sym} 1700 -30 0 1 {name=l142 lab=na}
C {lab_pin.sym} 1700 30 0 1 {name=l143 lab=src}
C {lab_pin.sym} 1700 0 0 1 {name=l144 lab=vss}
T {complement legs} 1770 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 120 0 0 {name=Mleg_a1 l=0.8u w=0.30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 120 0 0 {name=l145 lab=gate_a1}
C {lab_pin.sym} 1700 90 0 1 {name=l146 lab=na}
C {lab_pin.sym} 1700 150 0 1 {name=l147 lab=src}
C {lab_pin.sym} 1700 120 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=Mleg_a2 l=0.8u w=0.60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 240 0 0 {name=l149 lab=gate_a2}
C {lab_pin.sym} 1700 210 0 1 {name=l150 lab=na}
C {lab_pin.sym} 1700 270 0 1 {name=l151 lab=src}
C {lab_pin.sym} 1700 240 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 360 0 0 {name=Mleg_a3 l=0.8u w=1.20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 360 0 0 {name=l153 lab=gate_a3}
C {lab_pin.sym} 1700 330 0 1 {name=l154 lab=na}
C {lab_pin.sym} 1700 390 0 1 {name=l155 lab=src}
C {lab_pin.sym} 1700 360 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 480 0 0 {name=Mleg_a4 l=0.8u w=2.40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 480 0 0 {name=l157 lab=gate_a4}
C {lab_pin.sym} 1700 450 0 1 {name=l158 lab=na}
C {lab_pin.sym} 1700 510 0 1 {name=l159 lab=src}
C {lab_pin.sym} 1700 480 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=Mleg_afixed l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 600 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1700 570 0 1 {name=l162 lab=na}
C {lab_pin.sym} 1700 630 0 1 {name=l163 lab=src}
C {lab_pin.sym} 1700 600 0 1 {name=l164 lab=vss}
T {fixed unit: code 16 is balanced} 1770 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 720 0 0 {name=Mleg_acal l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 720 0 0 {name=l165 lab=gate_cal}
C {lab_pin.sym} 1700 690 0 1 {name=l166 lab=na}
C {lab_pin.sym} 1700 750 0 1 {name=l167 lab=src}
C {lab_pin.sym} 1700 720 0 1 {name=l168 lab=vss}
T {half step toward 1 while calibrating} 1770 700 0 0 0.2 0.2 {}
T {trim drivers} 2060 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=Mtrim_n0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l169 lab=trim[0]}
C {lab_pin.sym} 2120 -30 0 1 {name=l170 lab=trim_b0}
C {lab_pin.sym} 2120 30 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 120 0 0 {name=Mtrim_p0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 120 0 0 {name=l173 lab=trim[0]}
C {lab_pin.sym} 2120 150 0 1 {name=l174 lab=trim_b0}
C {lab_pin.sym} 2120 90 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2120 120 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 240 0 0 {name=Mgate_bn0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 240 0 0 {name=l177 lab=trim_b0}
C {lab_pin.sym} 2120 210 0 1 {name=l178 lab=gate_b0}
C {lab_pin.sym} 2120 270 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2120 240 0 1 {name=l180 lab=vss}
T {drivers grow with the leg so its gate holds while src falls} 2190 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 360 0 0 {name=Mgate_bp0 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 360 0 0 {name=l181 lab=trim_b0}
C {lab_pin.sym} 2120 390 0 1 {name=l182 lab=gate_b0}
C {lab_pin.sym} 2120 330 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 2120 360 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 480 0 0 {name=Mgate_an0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 480 0 0 {name=l185 lab=gate_b0}
C {lab_pin.sym} 2120 450 0 1 {name=l186 lab=gate_a0}
C {lab_pin.sym} 2120 510 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 2120 480 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=Mgate_ap0 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 600 0 0 {name=l189 lab=gate_b0}
C {lab_pin.sym} 2120 630 0 1 {name=l190 lab=gate_a0}
C {lab_pin.sym} 2120 570 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 2120 600 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 720 0 0 {name=Mtrim_n1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 720 0 0 {name=l193 lab=trim[1]}
C {lab_pin.sym} 2120 690 0 1 {name=l194 lab=trim_b1}
C {lab_pin.sym} 2120 750 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2120 720 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 840 0 0 {name=Mtrim_p1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 840 0 0 {name=l197 lab=trim[1]}
C {lab_pin.sym} 2120 870 0 1 {name=l198 lab=trim_b1}
C {lab_pin.sym} 2120 810 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 2120 840 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=Mgate_bn1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 960 0 0 {name=l201 lab=trim_b1}
C {lab_pin.sym} 2120 930 0 1 {name=l202 lab=gate_b1}
C {lab_pin.sym} 2120 990 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2120 960 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1080 0 0 {name=Mgate_bp1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1080 0 0 {name=l205 lab=trim_b1}
C {lab_pin.sym} 2120 1110 0 1 {name=l206 lab=gate_b1}
C {lab_pin.sym} 2120 1050 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 2120 1080 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=Mgate_an1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1200 0 0 {name=l209 lab=gate_b1}
C {lab_pin.sym} 2120 1170 0 1 {name=l210 lab=gate_a1}
C {lab_pin.sym} 2120 1230 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 2120 1200 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1320 0 0 {name=Mgate_ap1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1320 0 0 {name=l213 lab=gate_b1}
C {lab_pin.sym} 2120 1350 0 1 {name=l214 lab=gate_a1}
C {lab_pin.sym} 2120 1290 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 2120 1320 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1440 0 0 {name=Mtrim_n2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1440 0 0 {name=l217 lab=trim[2]}
C {lab_pin.sym} 2120 1410 0 1 {name=l218 lab=trim_b2}
C {lab_pin.sym} 2120 1470 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2120 1440 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1560 0 0 {name=Mtrim_p2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1560 0 0 {name=l221 lab=trim[2]}
C {lab_pin.sym} 2120 1590 0 1 {name=l222 lab=trim_b2}
C {lab_pin.sym} 2120 1530 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2120 1560 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1680 0 0 {name=Mgate_bn2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1680 0 0 {name=l225 lab=trim_b2}
C {lab_pin.sym} 2120 1650 0 1 {name=l226 lab=gate_b2}
C {lab_pin.sym} 2120 1710 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 2120 1680 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=Mgate_bp2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1800 0 0 {name=l229 lab=trim_b2}
C {lab_pin.sym} 2120 1830 0 1 {name=l230 lab=gate_b2}
C {lab_pin.sym} 2120 1770 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 2120 1800 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1920 0 0 {name=Mgate_an2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1920 0 0 {name=l233 lab=gate_b2}
C {lab_pin.sym} 2120 1890 0 1 {name=l234 lab=gate_a2}
C {lab_pin.sym} 2120 1950 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 2120 1920 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2040 0 0 {name=Mgate_ap2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 2040 0 0 {name=l237 lab=gate_b2}
C {lab_pin.sym} 2120 2070 0 1 {name=l238 lab=gate_a2}
C {lab_pin.sym} 2120 2010 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 2120 2040 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2160 0 0 {name=Mtrim_n3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 2160 0 0 {name=l241 lab=trim[3]}
C {lab_pin.sym} 2120 2130 0 1 {name=l242 lab=trim_b3}
C {lab_pin.sym} 2120 2190 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 2120 2160 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2280 0 0 {name=Mtrim_p3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 2280 0 0 {name=l245 lab=trim[3]}
C {lab_pin.sym} 2120 2310 0 1 {name=l246 lab=trim_b3}
C {lab_pin.sym} 2120 2250 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 2120 2280 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2400 0 0 {name=Mgate_bn3 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 2400 0 0 {name=l249 lab=trim_b3}
C {lab_pin.sym} 2120 2370 0 1 {name=l250 lab=gate_b3}
C {lab_pin.sym} 2120 2430 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 2120 2400 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2520 0 0 {name=Mgate_bp3 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 2520 0 0 {name=l253 lab=trim_b3}
C {lab_pin.sym} 2120 2550 0 1 {name=l254 lab=gate_b3}
C {lab_pin.sym} 2120 2490 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 2120 2520 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2640 0 0 {name=Mgate_an3 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 2640 0 0 {name=l257 lab=gate_b3}
C {lab_pin.sym} 2120 2610 0 1 {name=l258 lab=gate_a3}
C {lab_pin.sym} 2120 2670 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 2120 2640 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2760 0 0 {name=Mgate_ap3 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 2760 0 0 {name=l261 lab=gate_b3}
C {lab_pin.sym} 2120 2790 0 1 {name=l262 lab=gate_a3}
C {lab_pin.sym} 2120 2730 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 2120 2760 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2880 0 0 {name=Mtrim_n4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 2880 0 0 {name=l265 lab=trim[4]}
C {lab_pin.sym} 2120 2850 0 1 {name=l266 lab=trim_b4}
C {lab_pin.sym} 2120 2910 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 2120 2880 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3000 0 0 {name=Mtrim_p4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 3000 0 0 {name=l269 lab=trim[4]}
C {lab_pin.sym} 2120 3030 0 1 {name=l270 lab=trim_b4}
C {lab_pin.sym} 2120 2970 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 2120 3000 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3120 0 0 {name=Mgate_bn4 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 3120 0 0 {name=l273 lab=trim_b4}
C {lab_pin.sym} 2120 3090 0 1 {name=l274 lab=gate_b4}
C {lab_pin.sym} 2120 3150 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 2120 3120 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3240 0 0 {name=Mgate_bp4 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 3240 0 0 {name=l277 lab=trim_b4}
C {lab_pin.sym} 2120 3270 0 1 {name=l278 lab=gate_b4}
C {lab_pin.sym} 2120 3210 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 2120 3240 0 1 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3360 0 0 {name=Mgate_an4 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 3360 0 0 {name=l281 lab=gate_b4}
C {lab_pin.sym} 2120 3330 0 1 {name=l282 lab=gate_a4}
C {lab_pin.sym} 2120 3390 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 2120 3360 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3480 0 0 {name=Mgate_ap4 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 3480 0 0 {name=l285 lab=gate_b4}
C {lab_pin.sym} 2120 3510 0 1 {name=l286 lab=gate_a4}
C {lab_pin.sym} 2120 3450 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 2120 3480 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3600 0 0 {name=Mcal_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 3600 0 0 {name=l289 lab=calibrate}
C {lab_pin.sym} 2120 3570 0 1 {name=l290 lab=calibrate_b}
C {lab_pin.sym} 2120 3630 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 2120 3600 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3720 0 0 {name=Mcal_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 3720 0 0 {name=l293 lab=calibrate}
C {lab_pin.sym} 2120 3750 0 1 {name=l294 lab=calibrate_b}
C {lab_pin.sym} 2120 3690 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 2120 3720 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3840 0 0 {name=Mgate_caln l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 3840 0 0 {name=l297 lab=calibrate_b}
C {lab_pin.sym} 2120 3810 0 1 {name=l298 lab=gate_cal}
C {lab_pin.sym} 2120 3870 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 2120 3840 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3960 0 0 {name=Mgate_calp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 3960 0 0 {name=l301 lab=calibrate_b}
C {lab_pin.sym} 2120 3990 0 1 {name=l302 lab=gate_cal}
C {lab_pin.sym} 2120 3930 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 2120 3960 0 1 {name=l304 lab=vdd}
T {latch} 2480 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=Mlatch_pa l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 0 0 0 {name=l305 lab=d_b}
C {lab_pin.sym} 2540 30 0 1 {name=l306 lab=d}
C {lab_pin.sym} 2540 -30 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 2540 0 0 1 {name=l308 lab=vdd}
T {longer than minimum: latch offset is divided by a preamplifier gain of only 1.5} 2610 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 120 0 0 {name=Mlatch_pb l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 120 0 0 {name=l309 lab=d}
C {lab_pin.sym} 2540 150 0 1 {name=l310 lab=d_b}
C {lab_pin.sym} 2540 90 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 2540 120 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 240 0 0 {name=Mlatch_na l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 240 0 0 {name=l313 lab=d_b}
C {lab_pin.sym} 2540 210 0 1 {name=l314 lab=d}
C {lab_pin.sym} 2540 270 0 1 {name=l315 lab=foot}
C {lab_pin.sym} 2540 240 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 360 0 0 {name=Mlatch_nb l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 360 0 0 {name=l317 lab=d}
C {lab_pin.sym} 2540 330 0 1 {name=l318 lab=d_b}
C {lab_pin.sym} 2540 390 0 1 {name=l319 lab=foot}
C {lab_pin.sym} 2540 360 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 480 0 0 {name=Mfoot l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 480 0 0 {name=l321 lab=latch}
C {lab_pin.sym} 2540 450 0 1 {name=l322 lab=foot}
C {lab_pin.sym} 2540 510 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 2540 480 0 1 {name=l324 lab=vss}
T {outputs} 2900 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 0 0 0 {name=Mq_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 0 0 0 {name=l325 lab=d}
C {lab_pin.sym} 2960 -30 0 1 {name=l326 lab=q}
C {lab_pin.sym} 2960 30 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 2960 0 0 1 {name=l328 lab=vss}
T {low threshold: q stays low while d only sags during fire} 3030 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 120 0 0 {name=Mq_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 120 0 0 {name=l329 lab=d}
C {lab_pin.sym} 2960 150 0 1 {name=l330 lab=q}
C {lab_pin.sym} 2960 90 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 2960 120 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 240 0 0 {name=Mq_bn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 240 0 0 {name=l333 lab=d_b}
C {lab_pin.sym} 2960 210 0 1 {name=l334 lab=q_b}
C {lab_pin.sym} 2960 270 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 2960 240 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 360 0 0 {name=Mq_bp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 360 0 0 {name=l337 lab=d_b}
C {lab_pin.sym} 2960 390 0 1 {name=l338 lab=q_b}
C {lab_pin.sym} 2960 330 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 2960 360 0 1 {name=l340 lab=vdd}
T {typed out by cells/gen/sense_amp.py: edit the device lists there, not this file} -300 -450 0 0 0.25 0.25 {}
