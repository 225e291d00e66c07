* The small slice with a transistor line cut short after its gate

.subckt column_slice bl0 dout vdd vss
X0 vdd precharge_b bl0 vdd sg13_lv_pmos w=1u l=1u
X3 xsense_d xsense_d_b vdd
X7 dout xoutput_state_b vdd vdd sg13_lv_pmos w=2u l=3u
Cw0 bl0 vdd 1f
.ends column_slice
