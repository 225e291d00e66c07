v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {restores 25 fF from 0 V to 95% of vdd
in 0.42 ns at ss_cold, against 1 ns} 60 -200 0 0 0.2 0.2 {}
T {equaliser smaller, the pull-ups
do the restoring} 360 40 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=precharge_b}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=bl}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=blb}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=Mpullup_bl l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=precharge_b}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=bl}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=Mpullup_blb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=precharge_b}
C {lab_pin.sym} 220 -130 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -70 0 1 {name=l7 lab=blb}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 40 0 0 {name=Mequalise l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 40 0 0 {name=l9 lab=precharge_b}
C {lab_pin.sym} 320 10 0 1 {name=l10 lab=bl}
C {lab_pin.sym} 320 70 0 1 {name=l11 lab=blb}
C {lab_pin.sym} 320 40 0 1 {name=l12 lab=vdd}
