* The cells of bench offset
* sense_amp
.subckt sense_amp dl dlb precharge_b fire latch calibrate trim[4] trim[3] trim[2] trim[1] trim[0] q q_b vdd vss
XMtail src fire vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
.ends
* column_slice
.SUBCKT column_slice bl0 blb0 bl1 blb1 precharge_b select0 select0_b select1 select1_b data
+ write_enable fire latch calibrate trim4 trim3 trim2 trim1 trim0 dout vdd vss
.ends column_slice
