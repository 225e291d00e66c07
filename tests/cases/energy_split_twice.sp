* Two definitions of the same slice

.subckt column_slice bl0 dout vdd vss
X0 vdd precharge_b bl0 vdd sg13_lv_pmos w=1u l=1u
.ends column_slice

.subckt column_slice bl0 dout vdd vss
X7 dout xoutput_state_b vdd vdd sg13_lv_pmos w=2u l=3u
.ends column_slice
