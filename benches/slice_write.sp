* BUKCAL slice_write bench: column slice on two 16-cell columns, writes through a row driver
* typed out by benches/make_decks.py from the cycle plans of benches/plan.py
* column_slice and the leaf cells come from the configuration, so the deck includes none

* supplies: slice, cells and row driver on vmacro, bench drivers on vbench
vmacro vdd 0 {vdd}
vbench vbench 0 {vdd}

* bench drivers
vsource_high source_high 0 {vdd}
rsource_high source_high in_high 1k
xdrive_high high in_high vbench 0 sg13g2_buf_2
vsource_low source_low 0 0
rsource_low source_low in_low 1k
xdrive_low low in_low vbench 0 sg13g2_buf_2
vsource_data source_data 0 pwl(0.0000n 0 10.0000n 0 10.0500n {vdd} 20.0000n {vdd} 20.0500n 0)
rsource_data source_data in_data 1k
xdrive_data data in_data vbench 0 sg13g2_buf_2
vsource_precharge_b source_precharge_b 0 pwl(0 0 3.0000n 0 3.0500n {vdd} 8.2000n {vdd} 8.2500n 0 13.0000n 0 13.0500n {vdd} 18.2000n {vdd} 18.2500n 0 23.0000n 0 23.0500n {vdd} 28.2000n {vdd} 28.2500n 0)
rsource_precharge_b source_precharge_b in_precharge_b 1k
xdrive_precharge_b precharge_b in_precharge_b vbench 0 sg13g2_buf_2
vsource_select0 source_select0 0 pwl(0 0 3.1000n 0 3.1500n {vdd} 8.1000n {vdd} 8.1500n 0 13.1000n 0 13.1500n {vdd} 18.1000n {vdd} 18.1500n 0 23.1000n 0 23.1500n {vdd} 28.1000n {vdd} 28.1500n 0)
rsource_select0 source_select0 in_select0 1k
xdrive_select0 select0 in_select0 vbench 0 sg13g2_buf_2
vsource_select0_b source_select0_b 0 pwl(0 0 3.1000n 0 3.1500n {vdd} 8.1000n {vdd} 8.1500n 0 13.1000n 0 13.1500n {vdd} 18.1000n {vdd} 18.1500n 0 23.1000n 0 23.1500n {vdd} 28.1000n {vdd} 28.1500n 0)
rsource_select0_b source_select0_b in_select0_b 1k
xdrive_select0_b select0_b in_select0_b vbench 0 sg13g2_inv_2
vsource_write_enable source_write_enable 0 pwl(0 0 3.1000n 0 3.1500n {vdd} 8.1000n {vdd} 8.1500n 0 13.1000n 0 13.1500n {vdd} 18.1000n {vdd} 18.1500n 0 23.1000n 0 23.1500n {vdd} 28.1000n {vdd} 28.1500n 0)
rsource_write_enable source_write_enable in_write_enable 1k
xdrive_write_enable write_enable in_write_enable vbench 0 sg13g2_buf_2
vsource_enable source_enable 0 pwl(0 0 3.2000n 0 3.2500n {vdd} 8.0000n {vdd} 8.0500n 0 13.2000n 0 13.2500n {vdd} 18.0000n {vdd} 18.0500n 0 23.2000n 0 23.2500n {vdd} 28.0000n {vdd} 28.0500n 0)
rsource_enable source_enable in_enable 1k
xdrive_enable enable in_enable vbench 0 sg13g2_buf_2

* slice: column 0 selected, no fire, trim code 16
xslice bl0 blb0 bl1 blb1 precharge_b select0 select0_b low high data write_enable low low low
+ high low low low low dout vdd 0 column_slice

* dout load: 20 fF and the next stage's input
xload_cap dout 0 cap_cmim w=3.65u l=3.65u
xload_gate next dout vbench 0 sg13g2_inv_1

* row driver of the far row, x and y selected
xrow high high enable wl15 vdd 0 row_driver

* two columns of 16 cells, the other word lines low
xcell_r0_c0 bl0 blb0 0 vdd 0 bitcell
xcell_r1_c0 bl0 blb0 0 vdd 0 bitcell
xcell_r2_c0 bl0 blb0 0 vdd 0 bitcell
xcell_r3_c0 bl0 blb0 0 vdd 0 bitcell
xcell_r4_c0 bl0 blb0 0 vdd 0 bitcell
xcell_r5_c0 bl0 blb0 0 vdd 0 bitcell
xcell_r6_c0 bl0 blb0 0 vdd 0 bitcell
xcell_r7_c0 bl0 blb0 0 vdd 0 bitcell
xcell_r8_c0 bl0 blb0 0 vdd 0 bitcell
xcell_r9_c0 bl0 blb0 0 vdd 0 bitcell
xcell_r10_c0 bl0 blb0 0 vdd 0 bitcell
xcell_r11_c0 bl0 blb0 0 vdd 0 bitcell
xcell_r12_c0 bl0 blb0 0 vdd 0 bitcell
xcell_r13_c0 bl0 blb0 0 vdd 0 bitcell
xcell_r14_c0 bl0 blb0 0 vdd 0 bitcell
xcell_r15_c0 bl0 blb0 wl15 vdd 0 bitcell
xcell_r0_c1 bl1 blb1 0 vdd 0 bitcell
xcell_r1_c1 bl1 blb1 0 vdd 0 bitcell
xcell_r2_c1 bl1 blb1 0 vdd 0 bitcell
xcell_r3_c1 bl1 blb1 0 vdd 0 bitcell
xcell_r4_c1 bl1 blb1 0 vdd 0 bitcell
xcell_r5_c1 bl1 blb1 0 vdd 0 bitcell
xcell_r6_c1 bl1 blb1 0 vdd 0 bitcell
xcell_r7_c1 bl1 blb1 0 vdd 0 bitcell
xcell_r8_c1 bl1 blb1 0 vdd 0 bitcell
xcell_r9_c1 bl1 blb1 0 vdd 0 bitcell
xcell_r10_c1 bl1 blb1 0 vdd 0 bitcell
xcell_r11_c1 bl1 blb1 0 vdd 0 bitcell
xcell_r12_c1 bl1 blb1 0 vdd 0 bitcell
xcell_r13_c1 bl1 blb1 0 vdd 0 bitcell
xcell_r14_c1 bl1 blb1 0 vdd 0 bitcell
xcell_r15_c1 bl1 blb1 wl15 vdd 0 bitcell
* the other cells of the far row
xcell_r15_c2 vdd vdd wl15 vdd 0 bitcell
xcell_r15_c3 vdd vdd wl15 vdd 0 bitcell
xcell_r15_c4 vdd vdd wl15 vdd 0 bitcell
xcell_r15_c5 vdd vdd wl15 vdd 0 bitcell
xcell_r15_c6 vdd vdd wl15 vdd 0 bitcell
xcell_r15_c7 vdd vdd wl15 vdd 0 bitcell
xcell_r15_c8 vdd vdd wl15 vdd 0 bitcell
xcell_r15_c9 vdd vdd wl15 vdd 0 bitcell
xcell_r15_c10 vdd vdd wl15 vdd 0 bitcell
xcell_r15_c11 vdd vdd wl15 vdd 0 bitcell
xcell_r15_c12 vdd vdd wl15 vdd 0 bitcell
xcell_r15_c13 vdd vdd wl15 vdd 0 bitcell
xcell_r15_c14 vdd vdd wl15 vdd 0 bitcell
xcell_r15_c15 vdd vdd wl15 vdd 0 bitcell
* wire loads, as in the array
xwire_bl0 bl0 0 cparasitic c=5.60f
xwire_blb0 blb0 0 cparasitic c=5.60f
xwire_bl1 bl1 0 cparasitic c=5.60f
xwire_blb1 blb1 0 cparasitic c=5.60f
xwire_wl15 wl15 0 cparasitic c=8.00f

* bit cells start resolved
.ic v(xcell_r0_c0.q)=0 v(xcell_r0_c0.q_b)={vdd}
.ic v(xcell_r1_c0.q)={vdd} v(xcell_r1_c0.q_b)=0
.ic v(xcell_r2_c0.q)=0 v(xcell_r2_c0.q_b)={vdd}
.ic v(xcell_r3_c0.q)={vdd} v(xcell_r3_c0.q_b)=0
.ic v(xcell_r4_c0.q)=0 v(xcell_r4_c0.q_b)={vdd}
.ic v(xcell_r5_c0.q)={vdd} v(xcell_r5_c0.q_b)=0
.ic v(xcell_r6_c0.q)=0 v(xcell_r6_c0.q_b)={vdd}
.ic v(xcell_r7_c0.q)={vdd} v(xcell_r7_c0.q_b)=0
.ic v(xcell_r8_c0.q)=0 v(xcell_r8_c0.q_b)={vdd}
.ic v(xcell_r9_c0.q)={vdd} v(xcell_r9_c0.q_b)=0
.ic v(xcell_r10_c0.q)=0 v(xcell_r10_c0.q_b)={vdd}
.ic v(xcell_r11_c0.q)={vdd} v(xcell_r11_c0.q_b)=0
.ic v(xcell_r12_c0.q)=0 v(xcell_r12_c0.q_b)={vdd}
.ic v(xcell_r13_c0.q)={vdd} v(xcell_r13_c0.q_b)=0
.ic v(xcell_r14_c0.q)=0 v(xcell_r14_c0.q_b)={vdd}
.ic v(xcell_r15_c0.q)={vdd} v(xcell_r15_c0.q_b)=0
.ic v(xcell_r0_c1.q)={vdd} v(xcell_r0_c1.q_b)=0
.ic v(xcell_r1_c1.q)=0 v(xcell_r1_c1.q_b)={vdd}
.ic v(xcell_r2_c1.q)={vdd} v(xcell_r2_c1.q_b)=0
.ic v(xcell_r3_c1.q)=0 v(xcell_r3_c1.q_b)={vdd}
.ic v(xcell_r4_c1.q)={vdd} v(xcell_r4_c1.q_b)=0
.ic v(xcell_r5_c1.q)=0 v(xcell_r5_c1.q_b)={vdd}
.ic v(xcell_r6_c1.q)={vdd} v(xcell_r6_c1.q_b)=0
.ic v(xcell_r7_c1.q)=0 v(xcell_r7_c1.q_b)={vdd}
.ic v(xcell_r8_c1.q)={vdd} v(xcell_r8_c1.q_b)=0
.ic v(xcell_r9_c1.q)=0 v(xcell_r9_c1.q_b)={vdd}
.ic v(xcell_r10_c1.q)={vdd} v(xcell_r10_c1.q_b)=0
.ic v(xcell_r11_c1.q)=0 v(xcell_r11_c1.q_b)={vdd}
.ic v(xcell_r12_c1.q)={vdd} v(xcell_r12_c1.q_b)=0
.ic v(xcell_r13_c1.q)=0 v(xcell_r13_c1.q_b)={vdd}
.ic v(xcell_r14_c1.q)={vdd} v(xcell_r14_c1.q_b)=0
.ic v(xcell_r15_c1.q)=0 v(xcell_r15_c1.q_b)={vdd}
.ic v(xcell_r15_c2.q)={vdd} v(xcell_r15_c2.q_b)=0
.ic v(xcell_r15_c3.q)=0 v(xcell_r15_c3.q_b)={vdd}
.ic v(xcell_r15_c4.q)={vdd} v(xcell_r15_c4.q_b)=0
.ic v(xcell_r15_c5.q)=0 v(xcell_r15_c5.q_b)={vdd}
.ic v(xcell_r15_c6.q)={vdd} v(xcell_r15_c6.q_b)=0
.ic v(xcell_r15_c7.q)=0 v(xcell_r15_c7.q_b)={vdd}
.ic v(xcell_r15_c8.q)={vdd} v(xcell_r15_c8.q_b)=0
.ic v(xcell_r15_c9.q)=0 v(xcell_r15_c9.q_b)={vdd}
.ic v(xcell_r15_c10.q)={vdd} v(xcell_r15_c10.q_b)=0
.ic v(xcell_r15_c11.q)=0 v(xcell_r15_c11.q_b)={vdd}
.ic v(xcell_r15_c12.q)={vdd} v(xcell_r15_c12.q_b)=0
.ic v(xcell_r15_c13.q)=0 v(xcell_r15_c13.q_b)={vdd}
.ic v(xcell_r15_c14.q)={vdd} v(xcell_r15_c14.q_b)=0
.ic v(xcell_r15_c15.q)=0 v(xcell_r15_c15.q_b)={vdd}

.options method=gear reltol=1e-4
.tran 0.5n 33.0n
.save v(wl15) v(xcell_r15_c0.q) v(xcell_r15_c0.q_b) v(bl0) v(blb0) v(write_enable) v(precharge_b)
.control
run
* the run's time, for the CPU budget
rusage time
set wr_singlescale
set wr_vecnames
wrdata slice_write.dat v(wl15) v(xcell_r15_c0.q) v(xcell_r15_c0.q_b) v(bl0) v(blb0) v(write_enable) v(precharge_b)
.endc
.end
