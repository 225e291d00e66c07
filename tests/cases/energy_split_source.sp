* The small slice with a voltage source on its supply, which no part can take

.subckt column_slice bl0 dout vdd vss
X0 vdd precharge_b bl0 vdd sg13_lv_pmos w=1u l=1u
vhold vdd xsense_d 0
X7 dout xoutput_state_b vdd vdd sg13_lv_pmos w=2u l=3u
.ends column_slice
