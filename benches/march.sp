* BUKCAL march bench: reset, calibration by the engine in d_cosim, checkerboard in all words
* typed out by benches/make_decks.py from the cycle plans of benches/plan.py
.include $ROOT/spice/bukcal_macro.sp
.include $ROOT/spice/control.sp
.include $ROOT/spice/array.sp
.include $ROOT/benches/engine.inc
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

* bench drivers
vsource_clk source_clk 0 pwl(0 0 10.0000n 0 10.0500n {vdd} 15.0000n {vdd} 15.0500n 0 20.0000n 0 20.0500n {vdd} 25.0000n {vdd} 25.0500n 0 30.0000n 0 30.0500n {vdd} 35.0000n {vdd} 35.0500n 0 40.0000n 0 40.0500n {vdd} 45.0000n {vdd} 45.0500n 0 50.0000n 0 50.0500n {vdd} 55.0000n {vdd} 55.0500n 0 60.0000n 0 60.0500n {vdd} 65.0000n {vdd} 65.0500n 0 70.0000n 0 70.0500n {vdd} 75.0000n {vdd} 75.0500n 0 80.0000n 0 80.0500n {vdd} 85.0000n {vdd} 85.0500n 0 90.0000n 0 90.0500n {vdd} 95.0000n {vdd} 95.0500n 0 100.0000n 0 100.0500n {vdd} 105.0000n {vdd} 105.0500n 0 110.0000n 0 110.0500n {vdd} 115.0000n {vdd} 115.0500n 0 120.0000n 0 120.0500n {vdd} 125.0000n {vdd} 125.0500n 0 130.0000n 0 130.0500n {vdd} 135.0000n {vdd} 135.0500n 0 140.0000n 0 140.0500n {vdd} 145.0000n {vdd} 145.0500n 0 150.0000n 0 150.0500n {vdd} 155.0000n {vdd} 155.0500n 0 160.0000n 0 160.0500n {vdd} 165.0000n {vdd} 165.0500n 0 170.0000n 0 170.0500n {vdd} 175.0000n {vdd} 175.0500n 0 180.0000n 0 180.0500n {vdd} 185.0000n {vdd} 185.0500n 0 190.0000n 0 190.0500n {vdd} 195.0000n {vdd} 195.0500n 0 200.0000n 0 200.0500n {vdd} 205.0000n {vdd} 205.0500n 0 210.0000n 0 210.0500n {vdd} 215.0000n {vdd} 215.0500n 0 220.0000n 0 220.0500n {vdd} 225.0000n {vdd} 225.0500n 0 230.0000n 0 230.0500n {vdd} 235.0000n {vdd} 235.0500n 0 240.0000n 0 240.0500n {vdd} 245.0000n {vdd} 245.0500n 0 250.0000n 0 250.0500n {vdd} 255.0000n {vdd} 255.0500n 0 260.0000n 0 260.0500n {vdd} 265.0000n {vdd} 265.0500n 0 270.0000n 0 270.0500n {vdd} 275.0000n {vdd} 275.0500n 0 280.0000n 0 280.0500n {vdd} 285.0000n {vdd} 285.0500n 0 290.0000n 0 290.0500n {vdd} 295.0000n {vdd} 295.0500n 0 300.0000n 0 300.0500n {vdd} 305.0000n {vdd} 305.0500n 0 310.0000n 0 310.0500n {vdd} 315.0000n {vdd} 315.0500n 0 320.0000n 0 320.0500n {vdd} 325.0000n {vdd} 325.0500n 0 330.0000n 0 330.0500n {vdd} 335.0000n {vdd} 335.0500n 0 340.0000n 0 340.0500n {vdd} 345.0000n {vdd} 345.0500n 0 350.0000n 0 350.0500n {vdd} 355.0000n {vdd} 355.0500n 0 360.0000n 0 360.0500n {vdd} 365.0000n {vdd} 365.0500n 0 370.0000n 0 370.0500n {vdd} 375.0000n {vdd} 375.0500n 0 380.0000n 0 380.0500n {vdd} 385.0000n {vdd} 385.0500n 0 390.0000n 0 390.0500n {vdd} 395.0000n {vdd} 395.0500n 0 400.0000n 0 400.0500n {vdd} 405.0000n {vdd} 405.0500n 0 410.0000n 0 410.0500n {vdd} 415.0000n {vdd} 415.0500n 0 420.0000n 0 420.0500n {vdd} 425.0000n {vdd} 425.0500n 0 430.0000n 0 430.0500n {vdd} 435.0000n {vdd} 435.0500n 0 440.0000n 0 440.0500n {vdd} 445.0000n {vdd} 445.0500n 0 450.0000n 0 450.0500n {vdd} 455.0000n {vdd} 455.0500n 0 460.0000n 0 460.0500n {vdd} 465.0000n {vdd} 465.0500n 0 470.0000n 0 470.0500n {vdd} 475.0000n {vdd} 475.0500n 0 480.0000n 0 480.0500n {vdd} 485.0000n {vdd} 485.0500n 0 490.0000n 0 490.0500n {vdd} 495.0000n {vdd} 495.0500n 0 500.0000n 0 500.0500n {vdd} 505.0000n {vdd} 505.0500n 0 510.0000n 0 510.0500n {vdd} 515.0000n {vdd} 515.0500n 0 520.0000n 0 520.0500n {vdd} 525.0000n {vdd} 525.0500n 0 530.0000n 0 530.0500n {vdd} 535.0000n {vdd} 535.0500n 0 540.0000n 0 540.0500n {vdd} 545.0000n {vdd} 545.0500n 0 550.0000n 0 550.0500n {vdd} 555.0000n {vdd} 555.0500n 0 560.0000n 0 560.0500n {vdd} 565.0000n {vdd} 565.0500n 0 570.0000n 0 570.0500n {vdd} 575.0000n {vdd} 575.0500n 0 580.0000n 0 580.0500n {vdd} 585.0000n {vdd} 585.0500n 0 590.0000n 0 590.0500n {vdd} 595.0000n {vdd} 595.0500n 0 600.0000n 0 600.0500n {vdd} 605.0000n {vdd} 605.0500n 0 610.0000n 0 610.0500n {vdd} 615.0000n {vdd} 615.0500n 0 620.0000n 0 620.0500n {vdd} 625.0000n {vdd} 625.0500n 0 630.0000n 0 630.0500n {vdd} 635.0000n {vdd} 635.0500n 0 640.0000n 0 640.0500n {vdd} 645.0000n {vdd} 645.0500n 0 650.0000n 0 650.0500n {vdd} 655.0000n {vdd} 655.0500n 0 660.0000n 0 660.0500n {vdd} 665.0000n {vdd} 665.0500n 0 670.0000n 0 670.0500n {vdd} 675.0000n {vdd} 675.0500n 0 680.0000n 0 680.0500n {vdd} 685.0000n {vdd} 685.0500n 0 690.0000n 0 690.0500n {vdd} 695.0000n {vdd} 695.0500n 0 700.0000n 0 700.0500n {vdd} 705.0000n {vdd} 705.0500n 0 710.0000n 0 710.0500n {vdd} 715.0000n {vdd} 715.0500n 0 720.0000n 0 720.0500n {vdd} 725.0000n {vdd} 725.0500n 0 730.0000n 0 730.0500n {vdd} 735.0000n {vdd} 735.0500n 0 740.0000n 0 740.0500n {vdd} 745.0000n {vdd} 745.0500n 0 750.0000n 0 750.0500n {vdd} 755.0000n {vdd} 755.0500n 0 760.0000n 0 760.0500n {vdd} 765.0000n {vdd} 765.0500n 0 770.0000n 0 770.0500n {vdd} 775.0000n {vdd} 775.0500n 0 780.0000n 0 780.0500n {vdd} 785.0000n {vdd} 785.0500n 0 790.0000n 0 790.0500n {vdd} 795.0000n {vdd} 795.0500n 0 800.0000n 0 800.0500n {vdd} 805.0000n {vdd} 805.0500n 0 810.0000n 0 810.0500n {vdd} 815.0000n {vdd} 815.0500n 0 820.0000n 0 820.0500n {vdd} 825.0000n {vdd} 825.0500n 0 830.0000n 0 830.0500n {vdd} 835.0000n {vdd} 835.0500n 0 840.0000n 0 840.0500n {vdd} 845.0000n {vdd} 845.0500n 0 850.0000n 0 850.0500n {vdd} 855.0000n {vdd} 855.0500n 0)
rsource_clk source_clk in_clk 1k
xdrive_clk clk in_clk vbench 0 sg13g2_buf_4
vsource_rst_n source_rst_n 0 pwl(0.0000n 0 27.0000n 0 27.0500n {vdd})
rsource_rst_n source_rst_n in_rst_n 1k
xdrive_rst_n rst_n in_rst_n vbench 0 sg13g2_buf_2
vsource_cen source_cen 0 pwl(0.0000n 0 137.0000n 0 137.0500n {vdd})
rsource_cen source_cen in_cen 1k
xdrive_cen cen in_cen vbench 0 sg13g2_buf_2
vsource_we source_we 0 pwl(0.0000n 0 137.0000n 0 137.0500n {vdd} 457.0000n {vdd} 457.0500n 0 777.0000n 0 777.0500n {vdd} 817.0000n {vdd} 817.0500n 0)
rsource_we source_we in_we 1k
xdrive_we we in_we vbench 0 sg13g2_buf_2
vsource_addr0 source_addr0 0 pwl(0.0000n 0 147.0000n 0 147.0500n {vdd} 157.0000n {vdd} 157.0500n 0 167.0000n 0 167.0500n {vdd} 177.0000n {vdd} 177.0500n 0 187.0000n 0 187.0500n {vdd} 197.0000n {vdd} 197.0500n 0 207.0000n 0 207.0500n {vdd} 217.0000n {vdd} 217.0500n 0 227.0000n 0 227.0500n {vdd} 237.0000n {vdd} 237.0500n 0 247.0000n 0 247.0500n {vdd} 257.0000n {vdd} 257.0500n 0 267.0000n 0 267.0500n {vdd} 277.0000n {vdd} 277.0500n 0 287.0000n 0 287.0500n {vdd} 297.0000n {vdd} 297.0500n 0 307.0000n 0 307.0500n {vdd} 317.0000n {vdd} 317.0500n 0 327.0000n 0 327.0500n {vdd} 337.0000n {vdd} 337.0500n 0 347.0000n 0 347.0500n {vdd} 357.0000n {vdd} 357.0500n 0 367.0000n 0 367.0500n {vdd} 377.0000n {vdd} 377.0500n 0 387.0000n 0 387.0500n {vdd} 397.0000n {vdd} 397.0500n 0 407.0000n 0 407.0500n {vdd} 417.0000n {vdd} 417.0500n 0 427.0000n 0 427.0500n {vdd} 437.0000n {vdd} 437.0500n 0 447.0000n 0 447.0500n {vdd} 457.0000n {vdd} 457.0500n 0 467.0000n 0 467.0500n {vdd} 477.0000n {vdd} 477.0500n 0 487.0000n 0 487.0500n {vdd} 497.0000n {vdd} 497.0500n 0 507.0000n 0 507.0500n {vdd} 517.0000n {vdd} 517.0500n 0 527.0000n 0 527.0500n {vdd} 537.0000n {vdd} 537.0500n 0 547.0000n 0 547.0500n {vdd} 557.0000n {vdd} 557.0500n 0 567.0000n 0 567.0500n {vdd} 577.0000n {vdd} 577.0500n 0 587.0000n 0 587.0500n {vdd} 597.0000n {vdd} 597.0500n 0 607.0000n 0 607.0500n {vdd} 617.0000n {vdd} 617.0500n 0 627.0000n 0 627.0500n {vdd} 637.0000n {vdd} 637.0500n 0 647.0000n 0 647.0500n {vdd} 657.0000n {vdd} 657.0500n 0 667.0000n 0 667.0500n {vdd} 677.0000n {vdd} 677.0500n 0 687.0000n 0 687.0500n {vdd} 697.0000n {vdd} 697.0500n 0 707.0000n 0 707.0500n {vdd} 717.0000n {vdd} 717.0500n 0 727.0000n 0 727.0500n {vdd} 737.0000n {vdd} 737.0500n 0 747.0000n 0 747.0500n {vdd} 757.0000n {vdd} 757.0500n 0 767.0000n 0 767.0500n {vdd} 777.0000n {vdd} 777.0500n 0 787.0000n 0 787.0500n {vdd} 797.0000n {vdd} 797.0500n 0 807.0000n 0 807.0500n {vdd} 817.0000n {vdd} 817.0500n 0 827.0000n 0 827.0500n {vdd} 837.0000n {vdd} 837.0500n 0 847.0000n 0 847.0500n {vdd})
rsource_addr0 source_addr0 in_addr0 1k
xdrive_addr0 addr0 in_addr0 vbench 0 sg13g2_buf_2
vsource_addr1 source_addr1 0 pwl(0.0000n 0 157.0000n 0 157.0500n {vdd} 177.0000n {vdd} 177.0500n 0 197.0000n 0 197.0500n {vdd} 217.0000n {vdd} 217.0500n 0 237.0000n 0 237.0500n {vdd} 257.0000n {vdd} 257.0500n 0 277.0000n 0 277.0500n {vdd} 297.0000n {vdd} 297.0500n 0 317.0000n 0 317.0500n {vdd} 337.0000n {vdd} 337.0500n 0 357.0000n 0 357.0500n {vdd} 377.0000n {vdd} 377.0500n 0 397.0000n 0 397.0500n {vdd} 417.0000n {vdd} 417.0500n 0 437.0000n 0 437.0500n {vdd} 457.0000n {vdd} 457.0500n 0 477.0000n 0 477.0500n {vdd} 497.0000n {vdd} 497.0500n 0 517.0000n 0 517.0500n {vdd} 537.0000n {vdd} 537.0500n 0 557.0000n 0 557.0500n {vdd} 577.0000n {vdd} 577.0500n 0 597.0000n 0 597.0500n {vdd} 617.0000n {vdd} 617.0500n 0 637.0000n 0 637.0500n {vdd} 657.0000n {vdd} 657.0500n 0 677.0000n 0 677.0500n {vdd} 697.0000n {vdd} 697.0500n 0 717.0000n 0 717.0500n {vdd} 737.0000n {vdd} 737.0500n 0 757.0000n 0 757.0500n {vdd} 777.0000n {vdd} 777.0500n 0 797.0000n 0 797.0500n {vdd} 817.0000n {vdd} 817.0500n 0 837.0000n 0 837.0500n {vdd})
rsource_addr1 source_addr1 in_addr1 1k
xdrive_addr1 addr1 in_addr1 vbench 0 sg13g2_buf_2
vsource_addr2 source_addr2 0 pwl(0.0000n 0 177.0000n 0 177.0500n {vdd} 217.0000n {vdd} 217.0500n 0 257.0000n 0 257.0500n {vdd} 297.0000n {vdd} 297.0500n 0 337.0000n 0 337.0500n {vdd} 377.0000n {vdd} 377.0500n 0 417.0000n 0 417.0500n {vdd} 457.0000n {vdd} 457.0500n 0 497.0000n 0 497.0500n {vdd} 537.0000n {vdd} 537.0500n 0 577.0000n 0 577.0500n {vdd} 617.0000n {vdd} 617.0500n 0 657.0000n 0 657.0500n {vdd} 697.0000n {vdd} 697.0500n 0 737.0000n 0 737.0500n {vdd} 777.0000n {vdd} 777.0500n 0 797.0000n 0 797.0500n {vdd} 817.0000n {vdd} 817.0500n 0 837.0000n 0 837.0500n {vdd})
rsource_addr2 source_addr2 in_addr2 1k
xdrive_addr2 addr2 in_addr2 vbench 0 sg13g2_buf_2
vsource_addr3 source_addr3 0 pwl(0.0000n 0 217.0000n 0 217.0500n {vdd} 297.0000n {vdd} 297.0500n 0 377.0000n 0 377.0500n {vdd} 457.0000n {vdd} 457.0500n 0 537.0000n 0 537.0500n {vdd} 617.0000n {vdd} 617.0500n 0 697.0000n 0 697.0500n {vdd} 777.0000n {vdd} 777.0500n 0 797.0000n 0 797.0500n {vdd} 817.0000n {vdd} 817.0500n 0 837.0000n 0 837.0500n {vdd})
rsource_addr3 source_addr3 in_addr3 1k
xdrive_addr3 addr3 in_addr3 vbench 0 sg13g2_buf_2
vsource_addr4 source_addr4 0 pwl(0.0000n 0 297.0000n 0 297.0500n {vdd} 457.0000n {vdd} 457.0500n 0 617.0000n 0 617.0500n {vdd} 777.0000n {vdd} 777.0500n 0 797.0000n 0 797.0500n {vdd} 817.0000n {vdd} 817.0500n 0 837.0000n 0 837.0500n {vdd})
rsource_addr4 source_addr4 in_addr4 1k
xdrive_addr4 addr4 in_addr4 vbench 0 sg13g2_buf_2
vsource_din0 source_din0 0 pwl(0.0000n 0 147.0000n 0 147.0500n {vdd} 167.0000n {vdd} 167.0500n 0 187.0000n 0 187.0500n {vdd} 207.0000n {vdd} 207.0500n 0 227.0000n 0 227.0500n {vdd} 247.0000n {vdd} 247.0500n 0 267.0000n 0 267.0500n {vdd} 287.0000n {vdd} 287.0500n 0 307.0000n 0 307.0500n {vdd} 327.0000n {vdd} 327.0500n 0 347.0000n 0 347.0500n {vdd} 367.0000n {vdd} 367.0500n 0 387.0000n 0 387.0500n {vdd} 407.0000n {vdd} 407.0500n 0 427.0000n 0 427.0500n {vdd} 447.0000n {vdd} 447.0500n 0 777.0000n 0 777.0500n {vdd} 787.0000n {vdd} 787.0500n 0 807.0000n 0 807.0500n {vdd} 817.0000n {vdd} 817.0500n 0)
rsource_din0 source_din0 in_din0 1k
xdrive_din0 din0 in_din0 vbench 0 sg13g2_buf_2
vsource_din1 source_din1 0 pwl(0.0000n 0 147.0000n 0 147.0500n {vdd} 167.0000n {vdd} 167.0500n 0 187.0000n 0 187.0500n {vdd} 207.0000n {vdd} 207.0500n 0 227.0000n 0 227.0500n {vdd} 247.0000n {vdd} 247.0500n 0 267.0000n 0 267.0500n {vdd} 287.0000n {vdd} 287.0500n 0 307.0000n 0 307.0500n {vdd} 327.0000n {vdd} 327.0500n 0 347.0000n 0 347.0500n {vdd} 367.0000n {vdd} 367.0500n 0 387.0000n 0 387.0500n {vdd} 407.0000n {vdd} 407.0500n 0 427.0000n 0 427.0500n {vdd} 447.0000n {vdd} 447.0500n 0 777.0000n 0 777.0500n {vdd} 787.0000n {vdd} 787.0500n 0 807.0000n 0 807.0500n {vdd} 817.0000n {vdd} 817.0500n 0)
rsource_din1 source_din1 in_din1 1k
xdrive_din1 din1 in_din1 vbench 0 sg13g2_buf_2
vsource_din2 source_din2 0 pwl(0.0000n 0 147.0000n 0 147.0500n {vdd} 167.0000n {vdd} 167.0500n 0 187.0000n 0 187.0500n {vdd} 207.0000n {vdd} 207.0500n 0 227.0000n 0 227.0500n {vdd} 247.0000n {vdd} 247.0500n 0 267.0000n 0 267.0500n {vdd} 287.0000n {vdd} 287.0500n 0 307.0000n 0 307.0500n {vdd} 327.0000n {vdd} 327.0500n 0 347.0000n 0 347.0500n {vdd} 367.0000n {vdd} 367.0500n 0 387.0000n 0 387.0500n {vdd} 407.0000n {vdd} 407.0500n 0 427.0000n 0 427.0500n {vdd} 447.0000n {vdd} 447.0500n 0 777.0000n 0 777.0500n {vdd} 787.0000n {vdd} 787.0500n 0 807.0000n 0 807.0500n {vdd} 817.0000n {vdd} 817.0500n 0)
rsource_din2 source_din2 in_din2 1k
xdrive_din2 din2 in_din2 vbench 0 sg13g2_buf_2
vsource_din3 source_din3 0 pwl(0.0000n 0 147.0000n 0 147.0500n {vdd} 167.0000n {vdd} 167.0500n 0 187.0000n 0 187.0500n {vdd} 207.0000n {vdd} 207.0500n 0 227.0000n 0 227.0500n {vdd} 247.0000n {vdd} 247.0500n 0 267.0000n 0 267.0500n {vdd} 287.0000n {vdd} 287.0500n 0 307.0000n 0 307.0500n {vdd} 327.0000n {vdd} 327.0500n 0 347.0000n 0 347.0500n {vdd} 367.0000n {vdd} 367.0500n 0 387.0000n 0 387.0500n {vdd} 407.0000n {vdd} 407.0500n 0 427.0000n 0 427.0500n {vdd} 447.0000n {vdd} 447.0500n 0 777.0000n 0 777.0500n {vdd} 787.0000n {vdd} 787.0500n 0 807.0000n 0 807.0500n {vdd} 817.0000n {vdd} 817.0500n 0)
rsource_din3 source_din3 in_din3 1k
xdrive_din3 din3 in_din3 vbench 0 sg13g2_buf_2
vsource_din4 source_din4 0 pwl(0.0000n 0 147.0000n 0 147.0500n {vdd} 167.0000n {vdd} 167.0500n 0 187.0000n 0 187.0500n {vdd} 207.0000n {vdd} 207.0500n 0 227.0000n 0 227.0500n {vdd} 247.0000n {vdd} 247.0500n 0 267.0000n 0 267.0500n {vdd} 287.0000n {vdd} 287.0500n 0 307.0000n 0 307.0500n {vdd} 327.0000n {vdd} 327.0500n 0 347.0000n 0 347.0500n {vdd} 367.0000n {vdd} 367.0500n 0 387.0000n 0 387.0500n {vdd} 407.0000n {vdd} 407.0500n 0 427.0000n 0 427.0500n {vdd} 447.0000n {vdd} 447.0500n 0 777.0000n 0 777.0500n {vdd} 787.0000n {vdd} 787.0500n 0 807.0000n 0 807.0500n {vdd} 817.0000n {vdd} 817.0500n 0)
rsource_din4 source_din4 in_din4 1k
xdrive_din4 din4 in_din4 vbench 0 sg13g2_buf_2
vsource_din5 source_din5 0 pwl(0.0000n 0 147.0000n 0 147.0500n {vdd} 167.0000n {vdd} 167.0500n 0 187.0000n 0 187.0500n {vdd} 207.0000n {vdd} 207.0500n 0 227.0000n 0 227.0500n {vdd} 247.0000n {vdd} 247.0500n 0 267.0000n 0 267.0500n {vdd} 287.0000n {vdd} 287.0500n 0 307.0000n 0 307.0500n {vdd} 327.0000n {vdd} 327.0500n 0 347.0000n 0 347.0500n {vdd} 367.0000n {vdd} 367.0500n 0 387.0000n 0 387.0500n {vdd} 407.0000n {vdd} 407.0500n 0 427.0000n 0 427.0500n {vdd} 447.0000n {vdd} 447.0500n 0 777.0000n 0 777.0500n {vdd} 787.0000n {vdd} 787.0500n 0 807.0000n 0 807.0500n {vdd} 817.0000n {vdd} 817.0500n 0)
rsource_din5 source_din5 in_din5 1k
xdrive_din5 din5 in_din5 vbench 0 sg13g2_buf_2
vsource_din6 source_din6 0 pwl(0.0000n 0 147.0000n 0 147.0500n {vdd} 167.0000n {vdd} 167.0500n 0 187.0000n 0 187.0500n {vdd} 207.0000n {vdd} 207.0500n 0 227.0000n 0 227.0500n {vdd} 247.0000n {vdd} 247.0500n 0 267.0000n 0 267.0500n {vdd} 287.0000n {vdd} 287.0500n 0 307.0000n 0 307.0500n {vdd} 327.0000n {vdd} 327.0500n 0 347.0000n 0 347.0500n {vdd} 367.0000n {vdd} 367.0500n 0 387.0000n 0 387.0500n {vdd} 407.0000n {vdd} 407.0500n 0 427.0000n 0 427.0500n {vdd} 447.0000n {vdd} 447.0500n 0 777.0000n 0 777.0500n {vdd} 787.0000n {vdd} 787.0500n 0 807.0000n 0 807.0500n {vdd} 817.0000n {vdd} 817.0500n 0)
rsource_din6 source_din6 in_din6 1k
xdrive_din6 din6 in_din6 vbench 0 sg13g2_buf_2
vsource_din7 source_din7 0 pwl(0.0000n 0 147.0000n 0 147.0500n {vdd} 167.0000n {vdd} 167.0500n 0 187.0000n 0 187.0500n {vdd} 207.0000n {vdd} 207.0500n 0 227.0000n 0 227.0500n {vdd} 247.0000n {vdd} 247.0500n 0 267.0000n 0 267.0500n {vdd} 287.0000n {vdd} 287.0500n 0 307.0000n 0 307.0500n {vdd} 327.0000n {vdd} 327.0500n 0 347.0000n 0 347.0500n {vdd} 367.0000n {vdd} 367.0500n 0 387.0000n 0 387.0500n {vdd} 407.0000n {vdd} 407.0500n 0 427.0000n 0 427.0500n {vdd} 447.0000n {vdd} 447.0500n 0 777.0000n 0 777.0500n {vdd} 787.0000n {vdd} 787.0500n 0 807.0000n 0 807.0500n {vdd} 817.0000n {vdd} 817.0500n 0)
rsource_din7 source_din7 in_din7 1k
xdrive_din7 din7 in_din7 vbench 0 sg13g2_buf_2

* calibration engine, clocked from the macro's clock pin
xengine clk rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 cal done trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 vbench 0 engine_cosim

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

.options method=trap reltol=1e-3 klu
.tran 0.5n 860.0n
.save v(clk) v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31) v(trim32) v(trim33) v(trim34) v(trim35) v(trim36) v(trim37) v(trim38) v(trim39) v(xengine.cal_logic) v(xengine.done_logic) v(xengine.trim_logic0) v(xengine.trim_logic1) v(xengine.trim_logic2) v(xengine.trim_logic3) v(xengine.trim_logic4) v(xengine.trim_logic5) v(xengine.trim_logic6) v(xengine.trim_logic7) v(xengine.trim_logic8) v(xengine.trim_logic9) v(xengine.trim_logic10) v(xengine.trim_logic11) v(xengine.trim_logic12) v(xengine.trim_logic13) v(xengine.trim_logic14) v(xengine.trim_logic15) v(xengine.trim_logic16) v(xengine.trim_logic17) v(xengine.trim_logic18) v(xengine.trim_logic19) v(xengine.trim_logic20) v(xengine.trim_logic21) v(xengine.trim_logic22) v(xengine.trim_logic23) v(xengine.trim_logic24) v(xengine.trim_logic25) v(xengine.trim_logic26) v(xengine.trim_logic27) v(xengine.trim_logic28) v(xengine.trim_logic29) v(xengine.trim_logic30) v(xengine.trim_logic31) v(xengine.trim_logic32) v(xengine.trim_logic33) v(xengine.trim_logic34) v(xengine.trim_logic35) v(xengine.trim_logic36) v(xengine.trim_logic37) v(xengine.trim_logic38) v(xengine.trim_logic39)
.control
* ngspice cuts trtol to 1 where XSPICE devices are present, which doubles the time points
set xtrtol=5
run
* the run's time, for the CPU times recorded in the README
rusage time
set wr_singlescale
set wr_vecnames
wrdata march.dat v(clk) v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31) v(trim32) v(trim33) v(trim34) v(trim35) v(trim36) v(trim37) v(trim38) v(trim39) v(xengine.cal_logic) v(xengine.done_logic) v(xengine.trim_logic0) v(xengine.trim_logic1) v(xengine.trim_logic2) v(xengine.trim_logic3) v(xengine.trim_logic4) v(xengine.trim_logic5) v(xengine.trim_logic6) v(xengine.trim_logic7) v(xengine.trim_logic8) v(xengine.trim_logic9) v(xengine.trim_logic10) v(xengine.trim_logic11) v(xengine.trim_logic12) v(xengine.trim_logic13) v(xengine.trim_logic14) v(xengine.trim_logic15) v(xengine.trim_logic16) v(xengine.trim_logic17) v(xengine.trim_logic18) v(xengine.trim_logic19) v(xengine.trim_logic20) v(xengine.trim_logic21) v(xengine.trim_logic22) v(xengine.trim_logic23) v(xengine.trim_logic24) v(xengine.trim_logic25) v(xengine.trim_logic26) v(xengine.trim_logic27) v(xengine.trim_logic28) v(xengine.trim_logic29) v(xengine.trim_logic30) v(xengine.trim_logic31) v(xengine.trim_logic32) v(xengine.trim_logic33) v(xengine.trim_logic34) v(xengine.trim_logic35) v(xengine.trim_logic36) v(xengine.trim_logic37) v(xengine.trim_logic38) v(xengine.trim_logic39)
.endc
.end
