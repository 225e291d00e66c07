* BUKCAL access bench: whole macro, writes and reads at 100 MHz, code 16 on every amplifier
* typed out by benches/make_decks.py from the cycle plans of benches/plan.py
.include $ROOT/spice/bukcal_macro.sp
.include $ROOT/spice/control.sp
.include $ROOT/spice/array.sp
* column_slice comes from the configuration, drawn and extracted or as its schematic

* supplies: the macro alone on vmacro, bench drivers and engine on vbench
vmacro vdd 0 {vdd}
vbench vbench 0 {vdd}

* bit cells start resolved
.ic v(xmacro.xarray.xcell_r0_c0.q)={vdd} v(xmacro.xarray.xcell_r0_c0.q_b)=0
.ic v(xmacro.xarray.xcell_r0_c1.q)=0 v(xmacro.xarray.xcell_r0_c1.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r0_c2.q)={vdd} v(xmacro.xarray.xcell_r0_c2.q_b)=0
.ic v(xmacro.xarray.xcell_r0_c3.q)=0 v(xmacro.xarray.xcell_r0_c3.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r0_c4.q)={vdd} v(xmacro.xarray.xcell_r0_c4.q_b)=0
.ic v(xmacro.xarray.xcell_r0_c5.q)=0 v(xmacro.xarray.xcell_r0_c5.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r0_c6.q)={vdd} v(xmacro.xarray.xcell_r0_c6.q_b)=0
.ic v(xmacro.xarray.xcell_r0_c7.q)=0 v(xmacro.xarray.xcell_r0_c7.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r0_c8.q)={vdd} v(xmacro.xarray.xcell_r0_c8.q_b)=0
.ic v(xmacro.xarray.xcell_r0_c9.q)=0 v(xmacro.xarray.xcell_r0_c9.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r0_c10.q)={vdd} v(xmacro.xarray.xcell_r0_c10.q_b)=0
.ic v(xmacro.xarray.xcell_r0_c11.q)=0 v(xmacro.xarray.xcell_r0_c11.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r0_c12.q)={vdd} v(xmacro.xarray.xcell_r0_c12.q_b)=0
.ic v(xmacro.xarray.xcell_r0_c13.q)=0 v(xmacro.xarray.xcell_r0_c13.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r0_c14.q)={vdd} v(xmacro.xarray.xcell_r0_c14.q_b)=0
.ic v(xmacro.xarray.xcell_r0_c15.q)=0 v(xmacro.xarray.xcell_r0_c15.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r1_c0.q)=0 v(xmacro.xarray.xcell_r1_c0.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r1_c1.q)={vdd} v(xmacro.xarray.xcell_r1_c1.q_b)=0
.ic v(xmacro.xarray.xcell_r1_c2.q)=0 v(xmacro.xarray.xcell_r1_c2.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r1_c3.q)={vdd} v(xmacro.xarray.xcell_r1_c3.q_b)=0
.ic v(xmacro.xarray.xcell_r1_c4.q)=0 v(xmacro.xarray.xcell_r1_c4.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r1_c5.q)={vdd} v(xmacro.xarray.xcell_r1_c5.q_b)=0
.ic v(xmacro.xarray.xcell_r1_c6.q)=0 v(xmacro.xarray.xcell_r1_c6.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r1_c7.q)={vdd} v(xmacro.xarray.xcell_r1_c7.q_b)=0
.ic v(xmacro.xarray.xcell_r1_c8.q)=0 v(xmacro.xarray.xcell_r1_c8.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r1_c9.q)={vdd} v(xmacro.xarray.xcell_r1_c9.q_b)=0
.ic v(xmacro.xarray.xcell_r1_c10.q)=0 v(xmacro.xarray.xcell_r1_c10.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r1_c11.q)={vdd} v(xmacro.xarray.xcell_r1_c11.q_b)=0
.ic v(xmacro.xarray.xcell_r1_c12.q)=0 v(xmacro.xarray.xcell_r1_c12.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r1_c13.q)={vdd} v(xmacro.xarray.xcell_r1_c13.q_b)=0
.ic v(xmacro.xarray.xcell_r1_c14.q)=0 v(xmacro.xarray.xcell_r1_c14.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r1_c15.q)={vdd} v(xmacro.xarray.xcell_r1_c15.q_b)=0
.ic v(xmacro.xarray.xcell_r2_c0.q)={vdd} v(xmacro.xarray.xcell_r2_c0.q_b)=0
.ic v(xmacro.xarray.xcell_r2_c1.q)=0 v(xmacro.xarray.xcell_r2_c1.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r2_c2.q)={vdd} v(xmacro.xarray.xcell_r2_c2.q_b)=0
.ic v(xmacro.xarray.xcell_r2_c3.q)=0 v(xmacro.xarray.xcell_r2_c3.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r2_c4.q)={vdd} v(xmacro.xarray.xcell_r2_c4.q_b)=0
.ic v(xmacro.xarray.xcell_r2_c5.q)=0 v(xmacro.xarray.xcell_r2_c5.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r2_c6.q)={vdd} v(xmacro.xarray.xcell_r2_c6.q_b)=0
.ic v(xmacro.xarray.xcell_r2_c7.q)=0 v(xmacro.xarray.xcell_r2_c7.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r2_c8.q)={vdd} v(xmacro.xarray.xcell_r2_c8.q_b)=0
.ic v(xmacro.xarray.xcell_r2_c9.q)=0 v(xmacro.xarray.xcell_r2_c9.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r2_c10.q)={vdd} v(xmacro.xarray.xcell_r2_c10.q_b)=0
.ic v(xmacro.xarray.xcell_r2_c11.q)=0 v(xmacro.xarray.xcell_r2_c11.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r2_c12.q)={vdd} v(xmacro.xarray.xcell_r2_c12.q_b)=0
.ic v(xmacro.xarray.xcell_r2_c13.q)=0 v(xmacro.xarray.xcell_r2_c13.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r2_c14.q)={vdd} v(xmacro.xarray.xcell_r2_c14.q_b)=0
.ic v(xmacro.xarray.xcell_r2_c15.q)=0 v(xmacro.xarray.xcell_r2_c15.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r3_c0.q)=0 v(xmacro.xarray.xcell_r3_c0.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r3_c1.q)={vdd} v(xmacro.xarray.xcell_r3_c1.q_b)=0
.ic v(xmacro.xarray.xcell_r3_c2.q)=0 v(xmacro.xarray.xcell_r3_c2.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r3_c3.q)={vdd} v(xmacro.xarray.xcell_r3_c3.q_b)=0
.ic v(xmacro.xarray.xcell_r3_c4.q)=0 v(xmacro.xarray.xcell_r3_c4.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r3_c5.q)={vdd} v(xmacro.xarray.xcell_r3_c5.q_b)=0
.ic v(xmacro.xarray.xcell_r3_c6.q)=0 v(xmacro.xarray.xcell_r3_c6.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r3_c7.q)={vdd} v(xmacro.xarray.xcell_r3_c7.q_b)=0
.ic v(xmacro.xarray.xcell_r3_c8.q)=0 v(xmacro.xarray.xcell_r3_c8.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r3_c9.q)={vdd} v(xmacro.xarray.xcell_r3_c9.q_b)=0
.ic v(xmacro.xarray.xcell_r3_c10.q)=0 v(xmacro.xarray.xcell_r3_c10.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r3_c11.q)={vdd} v(xmacro.xarray.xcell_r3_c11.q_b)=0
.ic v(xmacro.xarray.xcell_r3_c12.q)=0 v(xmacro.xarray.xcell_r3_c12.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r3_c13.q)={vdd} v(xmacro.xarray.xcell_r3_c13.q_b)=0
.ic v(xmacro.xarray.xcell_r3_c14.q)=0 v(xmacro.xarray.xcell_r3_c14.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r3_c15.q)={vdd} v(xmacro.xarray.xcell_r3_c15.q_b)=0
.ic v(xmacro.xarray.xcell_r4_c0.q)={vdd} v(xmacro.xarray.xcell_r4_c0.q_b)=0
.ic v(xmacro.xarray.xcell_r4_c1.q)=0 v(xmacro.xarray.xcell_r4_c1.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r4_c2.q)={vdd} v(xmacro.xarray.xcell_r4_c2.q_b)=0
.ic v(xmacro.xarray.xcell_r4_c3.q)=0 v(xmacro.xarray.xcell_r4_c3.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r4_c4.q)={vdd} v(xmacro.xarray.xcell_r4_c4.q_b)=0
.ic v(xmacro.xarray.xcell_r4_c5.q)=0 v(xmacro.xarray.xcell_r4_c5.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r4_c6.q)={vdd} v(xmacro.xarray.xcell_r4_c6.q_b)=0
.ic v(xmacro.xarray.xcell_r4_c7.q)=0 v(xmacro.xarray.xcell_r4_c7.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r4_c8.q)={vdd} v(xmacro.xarray.xcell_r4_c8.q_b)=0
.ic v(xmacro.xarray.xcell_r4_c9.q)=0 v(xmacro.xarray.xcell_r4_c9.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r4_c10.q)={vdd} v(xmacro.xarray.xcell_r4_c10.q_b)=0
.ic v(xmacro.xarray.xcell_r4_c11.q)=0 v(xmacro.xarray.xcell_r4_c11.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r4_c12.q)={vdd} v(xmacro.xarray.xcell_r4_c12.q_b)=0
.ic v(xmacro.xarray.xcell_r4_c13.q)=0 v(xmacro.xarray.xcell_r4_c13.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r4_c14.q)={vdd} v(xmacro.xarray.xcell_r4_c14.q_b)=0
.ic v(xmacro.xarray.xcell_r4_c15.q)=0 v(xmacro.xarray.xcell_r4_c15.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r5_c0.q)=0 v(xmacro.xarray.xcell_r5_c0.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r5_c1.q)={vdd} v(xmacro.xarray.xcell_r5_c1.q_b)=0
.ic v(xmacro.xarray.xcell_r5_c2.q)=0 v(xmacro.xarray.xcell_r5_c2.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r5_c3.q)={vdd} v(xmacro.xarray.xcell_r5_c3.q_b)=0
.ic v(xmacro.xarray.xcell_r5_c4.q)=0 v(xmacro.xarray.xcell_r5_c4.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r5_c5.q)={vdd} v(xmacro.xarray.xcell_r5_c5.q_b)=0
.ic v(xmacro.xarray.xcell_r5_c6.q)=0 v(xmacro.xarray.xcell_r5_c6.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r5_c7.q)={vdd} v(xmacro.xarray.xcell_r5_c7.q_b)=0
.ic v(xmacro.xarray.xcell_r5_c8.q)=0 v(xmacro.xarray.xcell_r5_c8.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r5_c9.q)={vdd} v(xmacro.xarray.xcell_r5_c9.q_b)=0
.ic v(xmacro.xarray.xcell_r5_c10.q)=0 v(xmacro.xarray.xcell_r5_c10.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r5_c11.q)={vdd} v(xmacro.xarray.xcell_r5_c11.q_b)=0
.ic v(xmacro.xarray.xcell_r5_c12.q)=0 v(xmacro.xarray.xcell_r5_c12.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r5_c13.q)={vdd} v(xmacro.xarray.xcell_r5_c13.q_b)=0
.ic v(xmacro.xarray.xcell_r5_c14.q)=0 v(xmacro.xarray.xcell_r5_c14.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r5_c15.q)={vdd} v(xmacro.xarray.xcell_r5_c15.q_b)=0
.ic v(xmacro.xarray.xcell_r6_c0.q)={vdd} v(xmacro.xarray.xcell_r6_c0.q_b)=0
.ic v(xmacro.xarray.xcell_r6_c1.q)=0 v(xmacro.xarray.xcell_r6_c1.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r6_c2.q)={vdd} v(xmacro.xarray.xcell_r6_c2.q_b)=0
.ic v(xmacro.xarray.xcell_r6_c3.q)=0 v(xmacro.xarray.xcell_r6_c3.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r6_c4.q)={vdd} v(xmacro.xarray.xcell_r6_c4.q_b)=0
.ic v(xmacro.xarray.xcell_r6_c5.q)=0 v(xmacro.xarray.xcell_r6_c5.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r6_c6.q)={vdd} v(xmacro.xarray.xcell_r6_c6.q_b)=0
.ic v(xmacro.xarray.xcell_r6_c7.q)=0 v(xmacro.xarray.xcell_r6_c7.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r6_c8.q)={vdd} v(xmacro.xarray.xcell_r6_c8.q_b)=0
.ic v(xmacro.xarray.xcell_r6_c9.q)=0 v(xmacro.xarray.xcell_r6_c9.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r6_c10.q)={vdd} v(xmacro.xarray.xcell_r6_c10.q_b)=0
.ic v(xmacro.xarray.xcell_r6_c11.q)=0 v(xmacro.xarray.xcell_r6_c11.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r6_c12.q)={vdd} v(xmacro.xarray.xcell_r6_c12.q_b)=0
.ic v(xmacro.xarray.xcell_r6_c13.q)=0 v(xmacro.xarray.xcell_r6_c13.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r6_c14.q)={vdd} v(xmacro.xarray.xcell_r6_c14.q_b)=0
.ic v(xmacro.xarray.xcell_r6_c15.q)=0 v(xmacro.xarray.xcell_r6_c15.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r7_c0.q)=0 v(xmacro.xarray.xcell_r7_c0.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r7_c1.q)={vdd} v(xmacro.xarray.xcell_r7_c1.q_b)=0
.ic v(xmacro.xarray.xcell_r7_c2.q)=0 v(xmacro.xarray.xcell_r7_c2.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r7_c3.q)={vdd} v(xmacro.xarray.xcell_r7_c3.q_b)=0
.ic v(xmacro.xarray.xcell_r7_c4.q)=0 v(xmacro.xarray.xcell_r7_c4.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r7_c5.q)={vdd} v(xmacro.xarray.xcell_r7_c5.q_b)=0
.ic v(xmacro.xarray.xcell_r7_c6.q)=0 v(xmacro.xarray.xcell_r7_c6.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r7_c7.q)={vdd} v(xmacro.xarray.xcell_r7_c7.q_b)=0
.ic v(xmacro.xarray.xcell_r7_c8.q)=0 v(xmacro.xarray.xcell_r7_c8.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r7_c9.q)={vdd} v(xmacro.xarray.xcell_r7_c9.q_b)=0
.ic v(xmacro.xarray.xcell_r7_c10.q)=0 v(xmacro.xarray.xcell_r7_c10.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r7_c11.q)={vdd} v(xmacro.xarray.xcell_r7_c11.q_b)=0
.ic v(xmacro.xarray.xcell_r7_c12.q)=0 v(xmacro.xarray.xcell_r7_c12.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r7_c13.q)={vdd} v(xmacro.xarray.xcell_r7_c13.q_b)=0
.ic v(xmacro.xarray.xcell_r7_c14.q)=0 v(xmacro.xarray.xcell_r7_c14.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r7_c15.q)={vdd} v(xmacro.xarray.xcell_r7_c15.q_b)=0
.ic v(xmacro.xarray.xcell_r8_c0.q)={vdd} v(xmacro.xarray.xcell_r8_c0.q_b)=0
.ic v(xmacro.xarray.xcell_r8_c1.q)=0 v(xmacro.xarray.xcell_r8_c1.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r8_c2.q)={vdd} v(xmacro.xarray.xcell_r8_c2.q_b)=0
.ic v(xmacro.xarray.xcell_r8_c3.q)=0 v(xmacro.xarray.xcell_r8_c3.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r8_c4.q)={vdd} v(xmacro.xarray.xcell_r8_c4.q_b)=0
.ic v(xmacro.xarray.xcell_r8_c5.q)=0 v(xmacro.xarray.xcell_r8_c5.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r8_c6.q)={vdd} v(xmacro.xarray.xcell_r8_c6.q_b)=0
.ic v(xmacro.xarray.xcell_r8_c7.q)=0 v(xmacro.xarray.xcell_r8_c7.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r8_c8.q)={vdd} v(xmacro.xarray.xcell_r8_c8.q_b)=0
.ic v(xmacro.xarray.xcell_r8_c9.q)=0 v(xmacro.xarray.xcell_r8_c9.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r8_c10.q)={vdd} v(xmacro.xarray.xcell_r8_c10.q_b)=0
.ic v(xmacro.xarray.xcell_r8_c11.q)=0 v(xmacro.xarray.xcell_r8_c11.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r8_c12.q)={vdd} v(xmacro.xarray.xcell_r8_c12.q_b)=0
.ic v(xmacro.xarray.xcell_r8_c13.q)=0 v(xmacro.xarray.xcell_r8_c13.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r8_c14.q)={vdd} v(xmacro.xarray.xcell_r8_c14.q_b)=0
.ic v(xmacro.xarray.xcell_r8_c15.q)=0 v(xmacro.xarray.xcell_r8_c15.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r9_c0.q)=0 v(xmacro.xarray.xcell_r9_c0.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r9_c1.q)={vdd} v(xmacro.xarray.xcell_r9_c1.q_b)=0
.ic v(xmacro.xarray.xcell_r9_c2.q)=0 v(xmacro.xarray.xcell_r9_c2.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r9_c3.q)={vdd} v(xmacro.xarray.xcell_r9_c3.q_b)=0
.ic v(xmacro.xarray.xcell_r9_c4.q)=0 v(xmacro.xarray.xcell_r9_c4.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r9_c5.q)={vdd} v(xmacro.xarray.xcell_r9_c5.q_b)=0
.ic v(xmacro.xarray.xcell_r9_c6.q)=0 v(xmacro.xarray.xcell_r9_c6.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r9_c7.q)={vdd} v(xmacro.xarray.xcell_r9_c7.q_b)=0
.ic v(xmacro.xarray.xcell_r9_c8.q)=0 v(xmacro.xarray.xcell_r9_c8.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r9_c9.q)={vdd} v(xmacro.xarray.xcell_r9_c9.q_b)=0
.ic v(xmacro.xarray.xcell_r9_c10.q)=0 v(xmacro.xarray.xcell_r9_c10.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r9_c11.q)={vdd} v(xmacro.xarray.xcell_r9_c11.q_b)=0
.ic v(xmacro.xarray.xcell_r9_c12.q)=0 v(xmacro.xarray.xcell_r9_c12.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r9_c13.q)={vdd} v(xmacro.xarray.xcell_r9_c13.q_b)=0
.ic v(xmacro.xarray.xcell_r9_c14.q)=0 v(xmacro.xarray.xcell_r9_c14.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r9_c15.q)={vdd} v(xmacro.xarray.xcell_r9_c15.q_b)=0
.ic v(xmacro.xarray.xcell_r10_c0.q)={vdd} v(xmacro.xarray.xcell_r10_c0.q_b)=0
.ic v(xmacro.xarray.xcell_r10_c1.q)=0 v(xmacro.xarray.xcell_r10_c1.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r10_c2.q)={vdd} v(xmacro.xarray.xcell_r10_c2.q_b)=0
.ic v(xmacro.xarray.xcell_r10_c3.q)=0 v(xmacro.xarray.xcell_r10_c3.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r10_c4.q)={vdd} v(xmacro.xarray.xcell_r10_c4.q_b)=0
.ic v(xmacro.xarray.xcell_r10_c5.q)=0 v(xmacro.xarray.xcell_r10_c5.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r10_c6.q)={vdd} v(xmacro.xarray.xcell_r10_c6.q_b)=0
.ic v(xmacro.xarray.xcell_r10_c7.q)=0 v(xmacro.xarray.xcell_r10_c7.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r10_c8.q)={vdd} v(xmacro.xarray.xcell_r10_c8.q_b)=0
.ic v(xmacro.xarray.xcell_r10_c9.q)=0 v(xmacro.xarray.xcell_r10_c9.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r10_c10.q)={vdd} v(xmacro.xarray.xcell_r10_c10.q_b)=0
.ic v(xmacro.xarray.xcell_r10_c11.q)=0 v(xmacro.xarray.xcell_r10_c11.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r10_c12.q)={vdd} v(xmacro.xarray.xcell_r10_c12.q_b)=0
.ic v(xmacro.xarray.xcell_r10_c13.q)=0 v(xmacro.xarray.xcell_r10_c13.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r10_c14.q)={vdd} v(xmacro.xarray.xcell_r10_c14.q_b)=0
.ic v(xmacro.xarray.xcell_r10_c15.q)=0 v(xmacro.xarray.xcell_r10_c15.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r11_c0.q)=0 v(xmacro.xarray.xcell_r11_c0.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r11_c1.q)={vdd} v(xmacro.xarray.xcell_r11_c1.q_b)=0
.ic v(xmacro.xarray.xcell_r11_c2.q)=0 v(xmacro.xarray.xcell_r11_c2.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r11_c3.q)={vdd} v(xmacro.xarray.xcell_r11_c3.q_b)=0
.ic v(xmacro.xarray.xcell_r11_c4.q)=0 v(xmacro.xarray.xcell_r11_c4.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r11_c5.q)={vdd} v(xmacro.xarray.xcell_r11_c5.q_b)=0
.ic v(xmacro.xarray.xcell_r11_c6.q)=0 v(xmacro.xarray.xcell_r11_c6.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r11_c7.q)={vdd} v(xmacro.xarray.xcell_r11_c7.q_b)=0
.ic v(xmacro.xarray.xcell_r11_c8.q)=0 v(xmacro.xarray.xcell_r11_c8.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r11_c9.q)={vdd} v(xmacro.xarray.xcell_r11_c9.q_b)=0
.ic v(xmacro.xarray.xcell_r11_c10.q)=0 v(xmacro.xarray.xcell_r11_c10.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r11_c11.q)={vdd} v(xmacro.xarray.xcell_r11_c11.q_b)=0
.ic v(xmacro.xarray.xcell_r11_c12.q)=0 v(xmacro.xarray.xcell_r11_c12.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r11_c13.q)={vdd} v(xmacro.xarray.xcell_r11_c13.q_b)=0
.ic v(xmacro.xarray.xcell_r11_c14.q)=0 v(xmacro.xarray.xcell_r11_c14.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r11_c15.q)={vdd} v(xmacro.xarray.xcell_r11_c15.q_b)=0
.ic v(xmacro.xarray.xcell_r12_c0.q)={vdd} v(xmacro.xarray.xcell_r12_c0.q_b)=0
.ic v(xmacro.xarray.xcell_r12_c1.q)=0 v(xmacro.xarray.xcell_r12_c1.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r12_c2.q)={vdd} v(xmacro.xarray.xcell_r12_c2.q_b)=0
.ic v(xmacro.xarray.xcell_r12_c3.q)=0 v(xmacro.xarray.xcell_r12_c3.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r12_c4.q)={vdd} v(xmacro.xarray.xcell_r12_c4.q_b)=0
.ic v(xmacro.xarray.xcell_r12_c5.q)=0 v(xmacro.xarray.xcell_r12_c5.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r12_c6.q)={vdd} v(xmacro.xarray.xcell_r12_c6.q_b)=0
.ic v(xmacro.xarray.xcell_r12_c7.q)=0 v(xmacro.xarray.xcell_r12_c7.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r12_c8.q)={vdd} v(xmacro.xarray.xcell_r12_c8.q_b)=0
.ic v(xmacro.xarray.xcell_r12_c9.q)=0 v(xmacro.xarray.xcell_r12_c9.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r12_c10.q)={vdd} v(xmacro.xarray.xcell_r12_c10.q_b)=0
.ic v(xmacro.xarray.xcell_r12_c11.q)=0 v(xmacro.xarray.xcell_r12_c11.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r12_c12.q)={vdd} v(xmacro.xarray.xcell_r12_c12.q_b)=0
.ic v(xmacro.xarray.xcell_r12_c13.q)=0 v(xmacro.xarray.xcell_r12_c13.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r12_c14.q)={vdd} v(xmacro.xarray.xcell_r12_c14.q_b)=0
.ic v(xmacro.xarray.xcell_r12_c15.q)=0 v(xmacro.xarray.xcell_r12_c15.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r13_c0.q)=0 v(xmacro.xarray.xcell_r13_c0.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r13_c1.q)={vdd} v(xmacro.xarray.xcell_r13_c1.q_b)=0
.ic v(xmacro.xarray.xcell_r13_c2.q)=0 v(xmacro.xarray.xcell_r13_c2.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r13_c3.q)={vdd} v(xmacro.xarray.xcell_r13_c3.q_b)=0
.ic v(xmacro.xarray.xcell_r13_c4.q)=0 v(xmacro.xarray.xcell_r13_c4.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r13_c5.q)={vdd} v(xmacro.xarray.xcell_r13_c5.q_b)=0
.ic v(xmacro.xarray.xcell_r13_c6.q)=0 v(xmacro.xarray.xcell_r13_c6.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r13_c7.q)={vdd} v(xmacro.xarray.xcell_r13_c7.q_b)=0
.ic v(xmacro.xarray.xcell_r13_c8.q)=0 v(xmacro.xarray.xcell_r13_c8.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r13_c9.q)={vdd} v(xmacro.xarray.xcell_r13_c9.q_b)=0
.ic v(xmacro.xarray.xcell_r13_c10.q)=0 v(xmacro.xarray.xcell_r13_c10.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r13_c11.q)={vdd} v(xmacro.xarray.xcell_r13_c11.q_b)=0
.ic v(xmacro.xarray.xcell_r13_c12.q)=0 v(xmacro.xarray.xcell_r13_c12.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r13_c13.q)={vdd} v(xmacro.xarray.xcell_r13_c13.q_b)=0
.ic v(xmacro.xarray.xcell_r13_c14.q)=0 v(xmacro.xarray.xcell_r13_c14.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r13_c15.q)={vdd} v(xmacro.xarray.xcell_r13_c15.q_b)=0
.ic v(xmacro.xarray.xcell_r14_c0.q)={vdd} v(xmacro.xarray.xcell_r14_c0.q_b)=0
.ic v(xmacro.xarray.xcell_r14_c1.q)=0 v(xmacro.xarray.xcell_r14_c1.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r14_c2.q)={vdd} v(xmacro.xarray.xcell_r14_c2.q_b)=0
.ic v(xmacro.xarray.xcell_r14_c3.q)=0 v(xmacro.xarray.xcell_r14_c3.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r14_c4.q)={vdd} v(xmacro.xarray.xcell_r14_c4.q_b)=0
.ic v(xmacro.xarray.xcell_r14_c5.q)=0 v(xmacro.xarray.xcell_r14_c5.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r14_c6.q)={vdd} v(xmacro.xarray.xcell_r14_c6.q_b)=0
.ic v(xmacro.xarray.xcell_r14_c7.q)=0 v(xmacro.xarray.xcell_r14_c7.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r14_c8.q)={vdd} v(xmacro.xarray.xcell_r14_c8.q_b)=0
.ic v(xmacro.xarray.xcell_r14_c9.q)=0 v(xmacro.xarray.xcell_r14_c9.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r14_c10.q)={vdd} v(xmacro.xarray.xcell_r14_c10.q_b)=0
.ic v(xmacro.xarray.xcell_r14_c11.q)=0 v(xmacro.xarray.xcell_r14_c11.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r14_c12.q)={vdd} v(xmacro.xarray.xcell_r14_c12.q_b)=0
.ic v(xmacro.xarray.xcell_r14_c13.q)=0 v(xmacro.xarray.xcell_r14_c13.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r14_c14.q)={vdd} v(xmacro.xarray.xcell_r14_c14.q_b)=0
.ic v(xmacro.xarray.xcell_r14_c15.q)=0 v(xmacro.xarray.xcell_r14_c15.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r15_c0.q)=0 v(xmacro.xarray.xcell_r15_c0.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r15_c1.q)={vdd} v(xmacro.xarray.xcell_r15_c1.q_b)=0
.ic v(xmacro.xarray.xcell_r15_c2.q)=0 v(xmacro.xarray.xcell_r15_c2.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r15_c3.q)={vdd} v(xmacro.xarray.xcell_r15_c3.q_b)=0
.ic v(xmacro.xarray.xcell_r15_c4.q)=0 v(xmacro.xarray.xcell_r15_c4.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r15_c5.q)={vdd} v(xmacro.xarray.xcell_r15_c5.q_b)=0
.ic v(xmacro.xarray.xcell_r15_c6.q)=0 v(xmacro.xarray.xcell_r15_c6.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r15_c7.q)={vdd} v(xmacro.xarray.xcell_r15_c7.q_b)=0
.ic v(xmacro.xarray.xcell_r15_c8.q)=0 v(xmacro.xarray.xcell_r15_c8.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r15_c9.q)={vdd} v(xmacro.xarray.xcell_r15_c9.q_b)=0
.ic v(xmacro.xarray.xcell_r15_c10.q)=0 v(xmacro.xarray.xcell_r15_c10.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r15_c11.q)={vdd} v(xmacro.xarray.xcell_r15_c11.q_b)=0
.ic v(xmacro.xarray.xcell_r15_c12.q)=0 v(xmacro.xarray.xcell_r15_c12.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r15_c13.q)={vdd} v(xmacro.xarray.xcell_r15_c13.q_b)=0
.ic v(xmacro.xarray.xcell_r15_c14.q)=0 v(xmacro.xarray.xcell_r15_c14.q_b)={vdd}
.ic v(xmacro.xarray.xcell_r15_c15.q)={vdd} v(xmacro.xarray.xcell_r15_c15.q_b)=0

* trim code 16 from two bench drivers
vsource_trim_high source_trim_high 0 {vdd}
rsource_trim_high source_trim_high in_trim_high 1k
xdrive_trim_high trim_high in_trim_high vbench 0 sg13g2_buf_2
vsource_trim_low source_trim_low 0 0
rsource_trim_low source_trim_low in_trim_low 1k
xdrive_trim_low trim_low in_trim_low vbench 0 sg13g2_buf_2
rtrim0 trim_low trim0 10
rtrim1 trim_low trim1 10
rtrim2 trim_low trim2 10
rtrim3 trim_low trim3 10
rtrim4 trim_high trim4 10
rtrim5 trim_low trim5 10
rtrim6 trim_low trim6 10
rtrim7 trim_low trim7 10
rtrim8 trim_low trim8 10
rtrim9 trim_high trim9 10
rtrim10 trim_low trim10 10
rtrim11 trim_low trim11 10
rtrim12 trim_low trim12 10
rtrim13 trim_low trim13 10
rtrim14 trim_high trim14 10
rtrim15 trim_low trim15 10
rtrim16 trim_low trim16 10
rtrim17 trim_low trim17 10
rtrim18 trim_low trim18 10
rtrim19 trim_high trim19 10
rtrim20 trim_low trim20 10
rtrim21 trim_low trim21 10
rtrim22 trim_low trim22 10
rtrim23 trim_low trim23 10
rtrim24 trim_high trim24 10
rtrim25 trim_low trim25 10
rtrim26 trim_low trim26 10
rtrim27 trim_low trim27 10
rtrim28 trim_low trim28 10
rtrim29 trim_high trim29 10
rtrim30 trim_low trim30 10
rtrim31 trim_low trim31 10
rtrim32 trim_low trim32 10
rtrim33 trim_low trim33 10
rtrim34 trim_high trim34 10
rtrim35 trim_low trim35 10
rtrim36 trim_low trim36 10
rtrim37 trim_low trim37 10
rtrim38 trim_low trim38 10
rtrim39 trim_high trim39 10

* bench drivers
vsource_clk source_clk 0 pwl(0 0 10.0000n 0 10.0500n {vdd} 15.0000n {vdd} 15.0500n 0 20.0000n 0 20.0500n {vdd} 25.0000n {vdd} 25.0500n 0 30.0000n 0 30.0500n {vdd} 35.0000n {vdd} 35.0500n 0 40.0000n 0 40.0500n {vdd} 45.0000n {vdd} 45.0500n 0 50.0000n 0 50.0500n {vdd} 55.0000n {vdd} 55.0500n 0 60.0000n 0 60.0500n {vdd} 65.0000n {vdd} 65.0500n 0 70.0000n 0 70.0500n {vdd} 75.0000n {vdd} 75.0500n 0 80.0000n 0 80.0500n {vdd} 85.0000n {vdd} 85.0500n 0 90.0000n 0 90.0500n {vdd} 95.0000n {vdd} 95.0500n 0 100.0000n 0 100.0500n {vdd} 105.0000n {vdd} 105.0500n 0)
rsource_clk source_clk in_clk 1k
xdrive_clk clk in_clk vbench 0 sg13g2_buf_4
vsource_cen source_cen 0 pwl(0.0000n {vdd})
rsource_cen source_cen in_cen 1k
xdrive_cen cen in_cen vbench 0 sg13g2_buf_2
vsource_we source_we 0 pwl(0.0000n {vdd} 37.0000n {vdd} 37.0500n 0 87.0000n 0 87.0500n {vdd} 97.0000n {vdd} 97.0500n 0)
rsource_we source_we in_we 1k
xdrive_we we in_we vbench 0 sg13g2_buf_2
vsource_cal source_cal 0 pwl(0.0000n 0)
rsource_cal source_cal in_cal 1k
xdrive_cal cal in_cal vbench 0 sg13g2_buf_2
vsource_addr0 source_addr0 0 pwl(0.0000n 0)
rsource_addr0 source_addr0 in_addr0 1k
xdrive_addr0 addr0 in_addr0 vbench 0 sg13g2_buf_2
vsource_addr1 source_addr1 0 pwl(0.0000n 0 17.0000n 0 17.0500n {vdd} 37.0000n {vdd} 37.0500n 0 47.0000n 0 47.0500n {vdd} 57.0000n {vdd} 57.0500n 0 67.0000n 0 67.0500n {vdd} 77.0000n {vdd} 77.0500n 0 87.0000n 0 87.0500n {vdd})
rsource_addr1 source_addr1 in_addr1 1k
xdrive_addr1 addr1 in_addr1 vbench 0 sg13g2_buf_2
vsource_addr2 source_addr2 0 pwl(0.0000n 0 17.0000n 0 17.0500n {vdd} 37.0000n {vdd} 37.0500n 0 47.0000n 0 47.0500n {vdd} 57.0000n {vdd} 57.0500n 0 67.0000n 0 67.0500n {vdd} 77.0000n {vdd} 77.0500n 0 87.0000n 0 87.0500n {vdd})
rsource_addr2 source_addr2 in_addr2 1k
xdrive_addr2 addr2 in_addr2 vbench 0 sg13g2_buf_2
vsource_addr3 source_addr3 0 pwl(0.0000n 0 17.0000n 0 17.0500n {vdd} 37.0000n {vdd} 37.0500n 0 47.0000n 0 47.0500n {vdd} 57.0000n {vdd} 57.0500n 0 67.0000n 0 67.0500n {vdd} 77.0000n {vdd} 77.0500n 0 87.0000n 0 87.0500n {vdd})
rsource_addr3 source_addr3 in_addr3 1k
xdrive_addr3 addr3 in_addr3 vbench 0 sg13g2_buf_2
vsource_addr4 source_addr4 0 pwl(0.0000n 0 17.0000n 0 17.0500n {vdd} 37.0000n {vdd} 37.0500n 0 47.0000n 0 47.0500n {vdd} 57.0000n {vdd} 57.0500n 0 67.0000n 0 67.0500n {vdd} 77.0000n {vdd} 77.0500n 0 87.0000n 0 87.0500n {vdd})
rsource_addr4 source_addr4 in_addr4 1k
xdrive_addr4 addr4 in_addr4 vbench 0 sg13g2_buf_2
vsource_din0 source_din0 0 pwl(0.0000n 0 27.0000n 0 27.0500n {vdd} 37.0000n {vdd} 37.0500n 0)
rsource_din0 source_din0 in_din0 1k
xdrive_din0 din0 in_din0 vbench 0 sg13g2_buf_2
vsource_din1 source_din1 0 pwl(0.0000n 0 27.0000n 0 27.0500n {vdd} 37.0000n {vdd} 37.0500n 0)
rsource_din1 source_din1 in_din1 1k
xdrive_din1 din1 in_din1 vbench 0 sg13g2_buf_2
vsource_din2 source_din2 0 pwl(0.0000n 0 27.0000n 0 27.0500n {vdd} 37.0000n {vdd} 37.0500n 0)
rsource_din2 source_din2 in_din2 1k
xdrive_din2 din2 in_din2 vbench 0 sg13g2_buf_2
vsource_din3 source_din3 0 pwl(0.0000n 0 27.0000n 0 27.0500n {vdd} 37.0000n {vdd} 37.0500n 0)
rsource_din3 source_din3 in_din3 1k
xdrive_din3 din3 in_din3 vbench 0 sg13g2_buf_2
vsource_din4 source_din4 0 pwl(0.0000n 0 27.0000n 0 27.0500n {vdd} 37.0000n {vdd} 37.0500n 0)
rsource_din4 source_din4 in_din4 1k
xdrive_din4 din4 in_din4 vbench 0 sg13g2_buf_2
vsource_din5 source_din5 0 pwl(0.0000n 0 27.0000n 0 27.0500n {vdd} 37.0000n {vdd} 37.0500n 0)
rsource_din5 source_din5 in_din5 1k
xdrive_din5 din5 in_din5 vbench 0 sg13g2_buf_2
vsource_din6 source_din6 0 pwl(0.0000n 0 27.0000n 0 27.0500n {vdd} 37.0000n {vdd} 37.0500n 0)
rsource_din6 source_din6 in_din6 1k
xdrive_din6 din6 in_din6 vbench 0 sg13g2_buf_2
vsource_din7 source_din7 0 pwl(0.0000n 0 27.0000n 0 27.0500n {vdd} 37.0000n {vdd} 37.0500n 0)
rsource_din7 source_din7 in_din7 1k
xdrive_din7 din7 in_din7 vbench 0 sg13g2_buf_2

* macro
xmacro clk cen we cal addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 bukcal_macro

* output loads: 20 fF and the next stage's input
xload_cap0 dout0 0 cap_cmim w=3.65u l=3.65u
xload_gate0 next0 dout0 vbench 0 sg13g2_inv_1
xload_cap1 dout1 0 cap_cmim w=3.65u l=3.65u
xload_gate1 next1 dout1 vbench 0 sg13g2_inv_1
xload_cap2 dout2 0 cap_cmim w=3.65u l=3.65u
xload_gate2 next2 dout2 vbench 0 sg13g2_inv_1
xload_cap3 dout3 0 cap_cmim w=3.65u l=3.65u
xload_gate3 next3 dout3 vbench 0 sg13g2_inv_1
xload_cap4 dout4 0 cap_cmim w=3.65u l=3.65u
xload_gate4 next4 dout4 vbench 0 sg13g2_inv_1
xload_cap5 dout5 0 cap_cmim w=3.65u l=3.65u
xload_gate5 next5 dout5 vbench 0 sg13g2_inv_1
xload_cap6 dout6 0 cap_cmim w=3.65u l=3.65u
xload_gate6 next6 dout6 vbench 0 sg13g2_inv_1
xload_cap7 dout7 0 cap_cmim w=3.65u l=3.65u
xload_gate7 next7 dout7 vbench 0 sg13g2_inv_1

.options method=trap reltol=1e-4 klu noopiter
.tran 0.5n 110.0n
.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(xmacro.wl15) v(xmacro.xarray.xcell_r15_c14.q) v(xmacro.xarray.xcell_r15_c14.q_b) i(vmacro) v(xmacro.fire) v(xmacro.xslice7.dl) v(xmacro.xslice7.dlb)
.control
* 4-sigma-weak cell
alter @n.xmacro.xarray.xcell_r0_c14.xmpass_q.nsg13_lv_nmos[delvto] = 0.106
alter @n.xmacro.xarray.xcell_r0_c14.xmpass_q_b.nsg13_lv_nmos[delvto] = 0.106
run
* the run's time, for the CPU budget
rusage time
set wr_singlescale
set wr_vecnames
wrdata access.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(xmacro.wl15) v(xmacro.xarray.xcell_r15_c14.q) v(xmacro.xarray.xcell_r15_c14.q_b) i(vmacro) v(xmacro.fire) v(xmacro.xslice7.dl) v(xmacro.xslice7.dlb)
.endc
.end
