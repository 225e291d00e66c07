* 16 x 16 bitcell array, typed out by spice/make_netlists.py
* row 0 sits next to the column periphery, row 15 is the far end
.subckt array bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss
xcell_r0_c0 bl0 blb0 wl0 vdd vss bitcell
xcell_r0_c1 bl1 blb1 wl0 vdd vss bitcell
xcell_r0_c2 bl2 blb2 wl0 vdd vss bitcell
xcell_r0_c3 bl3 blb3 wl0 vdd vss bitcell
xcell_r0_c4 bl4 blb4 wl0 vdd vss bitcell
xcell_r0_c5 bl5 blb5 wl0 vdd vss bitcell
xcell_r0_c6 bl6 blb6 wl0 vdd vss bitcell
xcell_r0_c7 bl7 blb7 wl0 vdd vss bitcell
xcell_r0_c8 bl8 blb8 wl0 vdd vss bitcell
xcell_r0_c9 bl9 blb9 wl0 vdd vss bitcell
xcell_r0_c10 bl10 blb10 wl0 vdd vss bitcell
xcell_r0_c11 bl11 blb11 wl0 vdd vss bitcell
xcell_r0_c12 bl12 blb12 wl0 vdd vss bitcell
xcell_r0_c13 bl13 blb13 wl0 vdd vss bitcell
xcell_r0_c14 bl14 blb14 wl0 vdd vss bitcell
xcell_r0_c15 bl15 blb15 wl0 vdd vss bitcell
xcell_r1_c0 bl0 blb0 wl1 vdd vss bitcell
xcell_r1_c1 bl1 blb1 wl1 vdd vss bitcell
xcell_r1_c2 bl2 blb2 wl1 vdd vss bitcell
xcell_r1_c3 bl3 blb3 wl1 vdd vss bitcell
xcell_r1_c4 bl4 blb4 wl1 vdd vss bitcell
xcell_r1_c5 bl5 blb5 wl1 vdd vss bitcell
xcell_r1_c6 bl6 blb6 wl1 vdd vss bitcell
xcell_r1_c7 bl7 blb7 wl1 vdd vss bitcell
xcell_r1_c8 bl8 blb8 wl1 vdd vss bitcell
xcell_r1_c9 bl9 blb9 wl1 vdd vss bitcell
xcell_r1_c10 bl10 blb10 wl1 vdd vss bitcell
xcell_r1_c11 bl11 blb11 wl1 vdd vss bitcell
xcell_r1_c12 bl12 blb12 wl1 vdd vss bitcell
xcell_r1_c13 bl13 blb13 wl1 vdd vss bitcell
xcell_r1_c14 bl14 blb14 wl1 vdd vss bitcell
xcell_r1_c15 bl15 blb15 wl1 vdd vss bitcell
xcell_r2_c0 bl0 blb0 wl2 vdd vss bitcell
xcell_r2_c1 bl1 blb1 wl2 vdd vss bitcell
xcell_r2_c2 bl2 blb2 wl2 vdd vss bitcell
xcell_r2_c3 bl3 blb3 wl2 vdd vss bitcell
xcell_r2_c4 bl4 blb4 wl2 vdd vss bitcell
xcell_r2_c5 bl5 blb5 wl2 vdd vss bitcell
xcell_r2_c6 bl6 blb6 wl2 vdd vss bitcell
xcell_r2_c7 bl7 blb7 wl2 vdd vss bitcell
xcell_r2_c8 bl8 blb8 wl2 vdd vss bitcell
xcell_r2_c9 bl9 blb9 wl2 vdd vss bitcell
xcell_r2_c10 bl10 blb10 wl2 vdd vss bitcell
xcell_r2_c11 bl11 blb11 wl2 vdd vss bitcell
xcell_r2_c12 bl12 blb12 wl2 vdd vss bitcell
xcell_r2_c13 bl13 blb13 wl2 vdd vss bitcell
xcell_r2_c14 bl14 blb14 wl2 vdd vss bitcell
xcell_r2_c15 bl15 blb15 wl2 vdd vss bitcell
xcell_r3_c0 bl0 blb0 wl3 vdd vss bitcell
xcell_r3_c1 bl1 blb1 wl3 vdd vss bitcell
xcell_r3_c2 bl2 blb2 wl3 vdd vss bitcell
xcell_r3_c3 bl3 blb3 wl3 vdd vss bitcell
xcell_r3_c4 bl4 blb4 wl3 vdd vss bitcell
xcell_r3_c5 bl5 blb5 wl3 vdd vss bitcell
xcell_r3_c6 bl6 blb6 wl3 vdd vss bitcell
xcell_r3_c7 bl7 blb7 wl3 vdd vss bitcell
xcell_r3_c8 bl8 blb8 wl3 vdd vss bitcell
xcell_r3_c9 bl9 blb9 wl3 vdd vss bitcell
xcell_r3_c10 bl10 blb10 wl3 vdd vss bitcell
xcell_r3_c11 bl11 blb11 wl3 vdd vss bitcell
xcell_r3_c12 bl12 blb12 wl3 vdd vss bitcell
xcell_r3_c13 bl13 blb13 wl3 vdd vss bitcell
xcell_r3_c14 bl14 blb14 wl3 vdd vss bitcell
xcell_r3_c15 bl15 blb15 wl3 vdd vss bitcell
xcell_r4_c0 bl0 blb0 wl4 vdd vss bitcell
xcell_r4_c1 bl1 blb1 wl4 vdd vss bitcell
xcell_r4_c2 bl2 blb2 wl4 vdd vss bitcell
xcell_r4_c3 bl3 blb3 wl4 vdd vss bitcell
xcell_r4_c4 bl4 blb4 wl4 vdd vss bitcell
xcell_r4_c5 bl5 blb5 wl4 vdd vss bitcell
xcell_r4_c6 bl6 blb6 wl4 vdd vss bitcell
xcell_r4_c7 bl7 blb7 wl4 vdd vss bitcell
xcell_r4_c8 bl8 blb8 wl4 vdd vss bitcell
xcell_r4_c9 bl9 blb9 wl4 vdd vss bitcell
xcell_r4_c10 bl10 blb10 wl4 vdd vss bitcell
xcell_r4_c11 bl11 blb11 wl4 vdd vss bitcell
xcell_r4_c12 bl12 blb12 wl4 vdd vss bitcell
xcell_r4_c13 bl13 blb13 wl4 vdd vss bitcell
xcell_r4_c14 bl14 blb14 wl4 vdd vss bitcell
xcell_r4_c15 bl15 blb15 wl4 vdd vss bitcell
xcell_r5_c0 bl0 blb0 wl5 vdd vss bitcell
xcell_r5_c1 bl1 blb1 wl5 vdd vss bitcell
xcell_r5_c2 bl2 blb2 wl5 vdd vss bitcell
xcell_r5_c3 bl3 blb3 wl5 vdd vss bitcell
xcell_r5_c4 bl4 blb4 wl5 vdd vss bitcell
xcell_r5_c5 bl5 blb5 wl5 vdd vss bitcell
xcell_r5_c6 bl6 blb6 wl5 vdd vss bitcell
xcell_r5_c7 bl7 blb7 wl5 vdd vss bitcell
xcell_r5_c8 bl8 blb8 wl5 vdd vss bitcell
xcell_r5_c9 bl9 blb9 wl5 vdd vss bitcell
xcell_r5_c10 bl10 blb10 wl5 vdd vss bitcell
xcell_r5_c11 bl11 blb11 wl5 vdd vss bitcell
xcell_r5_c12 bl12 blb12 wl5 vdd vss bitcell
xcell_r5_c13 bl13 blb13 wl5 vdd vss bitcell
xcell_r5_c14 bl14 blb14 wl5 vdd vss bitcell
xcell_r5_c15 bl15 blb15 wl5 vdd vss bitcell
xcell_r6_c0 bl0 blb0 wl6 vdd vss bitcell
xcell_r6_c1 bl1 blb1 wl6 vdd vss bitcell
xcell_r6_c2 bl2 blb2 wl6 vdd vss bitcell
xcell_r6_c3 bl3 blb3 wl6 vdd vss bitcell
xcell_r6_c4 bl4 blb4 wl6 vdd vss bitcell
xcell_r6_c5 bl5 blb5 wl6 vdd vss bitcell
xcell_r6_c6 bl6 blb6 wl6 vdd vss bitcell
xcell_r6_c7 bl7 blb7 wl6 vdd vss bitcell
xcell_r6_c8 bl8 blb8 wl6 vdd vss bitcell
xcell_r6_c9 bl9 blb9 wl6 vdd vss bitcell
xcell_r6_c10 bl10 blb10 wl6 vdd vss bitcell
xcell_r6_c11 bl11 blb11 wl6 vdd vss bitcell
xcell_r6_c12 bl12 blb12 wl6 vdd vss bitcell
xcell_r6_c13 bl13 blb13 wl6 vdd vss bitcell
xcell_r6_c14 bl14 blb14 wl6 vdd vss bitcell
xcell_r6_c15 bl15 blb15 wl6 vdd vss bitcell
xcell_r7_c0 bl0 blb0 wl7 vdd vss bitcell
xcell_r7_c1 bl1 blb1 wl7 vdd vss bitcell
xcell_r7_c2 bl2 blb2 wl7 vdd vss bitcell
xcell_r7_c3 bl3 blb3 wl7 vdd vss bitcell
xcell_r7_c4 bl4 blb4 wl7 vdd vss bitcell
xcell_r7_c5 bl5 blb5 wl7 vdd vss bitcell
xcell_r7_c6 bl6 blb6 wl7 vdd vss bitcell
xcell_r7_c7 bl7 blb7 wl7 vdd vss bitcell
xcell_r7_c8 bl8 blb8 wl7 vdd vss bitcell
xcell_r7_c9 bl9 blb9 wl7 vdd vss bitcell
xcell_r7_c10 bl10 blb10 wl7 vdd vss bitcell
xcell_r7_c11 bl11 blb11 wl7 vdd vss bitcell
xcell_r7_c12 bl12 blb12 wl7 vdd vss bitcell
xcell_r7_c13 bl13 blb13 wl7 vdd vss bitcell
xcell_r7_c14 bl14 blb14 wl7 vdd vss bitcell
xcell_r7_c15 bl15 blb15 wl7 vdd vss bitcell
xcell_r8_c0 bl0 blb0 wl8 vdd vss bitcell
xcell_r8_c1 bl1 blb1 wl8 vdd vss bitcell
xcell_r8_c2 bl2 blb2 wl8 vdd vss bitcell
xcell_r8_c3 bl3 blb3 wl8 vdd vss bitcell
xcell_r8_c4 bl4 blb4 wl8 vdd vss bitcell
xcell_r8_c5 bl5 blb5 wl8 vdd vss bitcell
xcell_r8_c6 bl6 blb6 wl8 vdd vss bitcell
xcell_r8_c7 bl7 blb7 wl8 vdd vss bitcell
xcell_r8_c8 bl8 blb8 wl8 vdd vss bitcell
xcell_r8_c9 bl9 blb9 wl8 vdd vss bitcell
xcell_r8_c10 bl10 blb10 wl8 vdd vss bitcell
xcell_r8_c11 bl11 blb11 wl8 vdd vss bitcell
xcell_r8_c12 bl12 blb12 wl8 vdd vss bitcell
xcell_r8_c13 bl13 blb13 wl8 vdd vss bitcell
xcell_r8_c14 bl14 blb14 wl8 vdd vss bitcell
xcell_r8_c15 bl15 blb15 wl8 vdd vss bitcell
xcell_r9_c0 bl0 blb0 wl9 vdd vss bitcell
xcell_r9_c1 bl1 blb1 wl9 vdd vss bitcell
xcell_r9_c2 bl2 blb2 wl9 vdd vss bitcell
xcell_r9_c3 bl3 blb3 wl9 vdd vss bitcell
xcell_r9_c4 bl4 blb4 wl9 vdd vss bitcell
xcell_r9_c5 bl5 blb5 wl9 vdd vss bitcell
xcell_r9_c6 bl6 blb6 wl9 vdd vss bitcell
xcell_r9_c7 bl7 blb7 wl9 vdd vss bitcell
xcell_r9_c8 bl8 blb8 wl9 vdd vss bitcell
xcell_r9_c9 bl9 blb9 wl9 vdd vss bitcell
xcell_r9_c10 bl10 blb10 wl9 vdd vss bitcell
xcell_r9_c11 bl11 blb11 wl9 vdd vss bitcell
xcell_r9_c12 bl12 blb12 wl9 vdd vss bitcell
xcell_r9_c13 bl13 blb13 wl9 vdd vss bitcell
xcell_r9_c14 bl14 blb14 wl9 vdd vss bitcell
xcell_r9_c15 bl15 blb15 wl9 vdd vss bitcell
xcell_r10_c0 bl0 blb0 wl10 vdd vss bitcell
xcell_r10_c1 bl1 blb1 wl10 vdd vss bitcell
xcell_r10_c2 bl2 blb2 wl10 vdd vss bitcell
xcell_r10_c3 bl3 blb3 wl10 vdd vss bitcell
xcell_r10_c4 bl4 blb4 wl10 vdd vss bitcell
xcell_r10_c5 bl5 blb5 wl10 vdd vss bitcell
xcell_r10_c6 bl6 blb6 wl10 vdd vss bitcell
xcell_r10_c7 bl7 blb7 wl10 vdd vss bitcell
xcell_r10_c8 bl8 blb8 wl10 vdd vss bitcell
xcell_r10_c9 bl9 blb9 wl10 vdd vss bitcell
xcell_r10_c10 bl10 blb10 wl10 vdd vss bitcell
xcell_r10_c11 bl11 blb11 wl10 vdd vss bitcell
xcell_r10_c12 bl12 blb12 wl10 vdd vss bitcell
xcell_r10_c13 bl13 blb13 wl10 vdd vss bitcell
xcell_r10_c14 bl14 blb14 wl10 vdd vss bitcell
xcell_r10_c15 bl15 blb15 wl10 vdd vss bitcell
xcell_r11_c0 bl0 blb0 wl11 vdd vss bitcell
xcell_r11_c1 bl1 blb1 wl11 vdd vss bitcell
xcell_r11_c2 bl2 blb2 wl11 vdd vss bitcell
xcell_r11_c3 bl3 blb3 wl11 vdd vss bitcell
xcell_r11_c4 bl4 blb4 wl11 vdd vss bitcell
xcell_r11_c5 bl5 blb5 wl11 vdd vss bitcell
xcell_r11_c6 bl6 blb6 wl11 vdd vss bitcell
xcell_r11_c7 bl7 blb7 wl11 vdd vss bitcell
xcell_r11_c8 bl8 blb8 wl11 vdd vss bitcell
xcell_r11_c9 bl9 blb9 wl11 vdd vss bitcell
xcell_r11_c10 bl10 blb10 wl11 vdd vss bitcell
xcell_r11_c11 bl11 blb11 wl11 vdd vss bitcell
xcell_r11_c12 bl12 blb12 wl11 vdd vss bitcell
xcell_r11_c13 bl13 blb13 wl11 vdd vss bitcell
xcell_r11_c14 bl14 blb14 wl11 vdd vss bitcell
xcell_r11_c15 bl15 blb15 wl11 vdd vss bitcell
xcell_r12_c0 bl0 blb0 wl12 vdd vss bitcell
xcell_r12_c1 bl1 blb1 wl12 vdd vss bitcell
xcell_r12_c2 bl2 blb2 wl12 vdd vss bitcell
xcell_r12_c3 bl3 blb3 wl12 vdd vss bitcell
xcell_r12_c4 bl4 blb4 wl12 vdd vss bitcell
xcell_r12_c5 bl5 blb5 wl12 vdd vss bitcell
xcell_r12_c6 bl6 blb6 wl12 vdd vss bitcell
xcell_r12_c7 bl7 blb7 wl12 vdd vss bitcell
xcell_r12_c8 bl8 blb8 wl12 vdd vss bitcell
xcell_r12_c9 bl9 blb9 wl12 vdd vss bitcell
xcell_r12_c10 bl10 blb10 wl12 vdd vss bitcell
xcell_r12_c11 bl11 blb11 wl12 vdd vss bitcell
xcell_r12_c12 bl12 blb12 wl12 vdd vss bitcell
xcell_r12_c13 bl13 blb13 wl12 vdd vss bitcell
xcell_r12_c14 bl14 blb14 wl12 vdd vss bitcell
xcell_r12_c15 bl15 blb15 wl12 vdd vss bitcell
xcell_r13_c0 bl0 blb0 wl13 vdd vss bitcell
xcell_r13_c1 bl1 blb1 wl13 vdd vss bitcell
xcell_r13_c2 bl2 blb2 wl13 vdd vss bitcell
xcell_r13_c3 bl3 blb3 wl13 vdd vss bitcell
xcell_r13_c4 bl4 blb4 wl13 vdd vss bitcell
xcell_r13_c5 bl5 blb5 wl13 vdd vss bitcell
xcell_r13_c6 bl6 blb6 wl13 vdd vss bitcell
xcell_r13_c7 bl7 blb7 wl13 vdd vss bitcell
xcell_r13_c8 bl8 blb8 wl13 vdd vss bitcell
xcell_r13_c9 bl9 blb9 wl13 vdd vss bitcell
xcell_r13_c10 bl10 blb10 wl13 vdd vss bitcell
xcell_r13_c11 bl11 blb11 wl13 vdd vss bitcell
xcell_r13_c12 bl12 blb12 wl13 vdd vss bitcell
xcell_r13_c13 bl13 blb13 wl13 vdd vss bitcell
xcell_r13_c14 bl14 blb14 wl13 vdd vss bitcell
xcell_r13_c15 bl15 blb15 wl13 vdd vss bitcell
xcell_r14_c0 bl0 blb0 wl14 vdd vss bitcell
xcell_r14_c1 bl1 blb1 wl14 vdd vss bitcell
xcell_r14_c2 bl2 blb2 wl14 vdd vss bitcell
xcell_r14_c3 bl3 blb3 wl14 vdd vss bitcell
xcell_r14_c4 bl4 blb4 wl14 vdd vss bitcell
xcell_r14_c5 bl5 blb5 wl14 vdd vss bitcell
xcell_r14_c6 bl6 blb6 wl14 vdd vss bitcell
xcell_r14_c7 bl7 blb7 wl14 vdd vss bitcell
xcell_r14_c8 bl8 blb8 wl14 vdd vss bitcell
xcell_r14_c9 bl9 blb9 wl14 vdd vss bitcell
xcell_r14_c10 bl10 blb10 wl14 vdd vss bitcell
xcell_r14_c11 bl11 blb11 wl14 vdd vss bitcell
xcell_r14_c12 bl12 blb12 wl14 vdd vss bitcell
xcell_r14_c13 bl13 blb13 wl14 vdd vss bitcell
xcell_r14_c14 bl14 blb14 wl14 vdd vss bitcell
xcell_r14_c15 bl15 blb15 wl14 vdd vss bitcell
xcell_r15_c0 bl0 blb0 wl15 vdd vss bitcell
xcell_r15_c1 bl1 blb1 wl15 vdd vss bitcell
xcell_r15_c2 bl2 blb2 wl15 vdd vss bitcell
xcell_r15_c3 bl3 blb3 wl15 vdd vss bitcell
xcell_r15_c4 bl4 blb4 wl15 vdd vss bitcell
xcell_r15_c5 bl5 blb5 wl15 vdd vss bitcell
xcell_r15_c6 bl6 blb6 wl15 vdd vss bitcell
xcell_r15_c7 bl7 blb7 wl15 vdd vss bitcell
xcell_r15_c8 bl8 blb8 wl15 vdd vss bitcell
xcell_r15_c9 bl9 blb9 wl15 vdd vss bitcell
xcell_r15_c10 bl10 blb10 wl15 vdd vss bitcell
xcell_r15_c11 bl11 blb11 wl15 vdd vss bitcell
xcell_r15_c12 bl12 blb12 wl15 vdd vss bitcell
xcell_r15_c13 bl13 blb13 wl15 vdd vss bitcell
xcell_r15_c14 bl14 blb14 wl15 vdd vss bitcell
xcell_r15_c15 bl15 blb15 wl15 vdd vss bitcell

* wire loads
xwire_bl0 bl0 vss cparasitic c=5.60f
xwire_blb0 blb0 vss cparasitic c=5.60f
xwire_bl1 bl1 vss cparasitic c=5.60f
xwire_blb1 blb1 vss cparasitic c=5.60f
xwire_bl2 bl2 vss cparasitic c=5.60f
xwire_blb2 blb2 vss cparasitic c=5.60f
xwire_bl3 bl3 vss cparasitic c=5.60f
xwire_blb3 blb3 vss cparasitic c=5.60f
xwire_bl4 bl4 vss cparasitic c=5.60f
xwire_blb4 blb4 vss cparasitic c=5.60f
xwire_bl5 bl5 vss cparasitic c=5.60f
xwire_blb5 blb5 vss cparasitic c=5.60f
xwire_bl6 bl6 vss cparasitic c=5.60f
xwire_blb6 blb6 vss cparasitic c=5.60f
xwire_bl7 bl7 vss cparasitic c=5.60f
xwire_blb7 blb7 vss cparasitic c=5.60f
xwire_bl8 bl8 vss cparasitic c=5.60f
xwire_blb8 blb8 vss cparasitic c=5.60f
xwire_bl9 bl9 vss cparasitic c=5.60f
xwire_blb9 blb9 vss cparasitic c=5.60f
xwire_bl10 bl10 vss cparasitic c=5.60f
xwire_blb10 blb10 vss cparasitic c=5.60f
xwire_bl11 bl11 vss cparasitic c=5.60f
xwire_blb11 blb11 vss cparasitic c=5.60f
xwire_bl12 bl12 vss cparasitic c=5.60f
xwire_blb12 blb12 vss cparasitic c=5.60f
xwire_bl13 bl13 vss cparasitic c=5.60f
xwire_blb13 blb13 vss cparasitic c=5.60f
xwire_bl14 bl14 vss cparasitic c=5.60f
xwire_blb14 blb14 vss cparasitic c=5.60f
xwire_bl15 bl15 vss cparasitic c=5.60f
xwire_blb15 blb15 vss cparasitic c=5.60f
xwire_wl0 wl0 vss cparasitic c=8.00f
xwire_wl1 wl1 vss cparasitic c=8.00f
xwire_wl2 wl2 vss cparasitic c=8.00f
xwire_wl3 wl3 vss cparasitic c=8.00f
xwire_wl4 wl4 vss cparasitic c=8.00f
xwire_wl5 wl5 vss cparasitic c=8.00f
xwire_wl6 wl6 vss cparasitic c=8.00f
xwire_wl7 wl7 vss cparasitic c=8.00f
xwire_wl8 wl8 vss cparasitic c=8.00f
xwire_wl9 wl9 vss cparasitic c=8.00f
xwire_wl10 wl10 vss cparasitic c=8.00f
xwire_wl11 wl11 vss cparasitic c=8.00f
xwire_wl12 wl12 vss cparasitic c=8.00f
xwire_wl13 wl13 vss cparasitic c=8.00f
xwire_wl14 wl14 vss cparasitic c=8.00f
xwire_wl15 wl15 vss cparasitic c=8.00f
.ends array
