* a stand-in column slice with a known capacitance on each control line, for the load bench's test
.subckt column_slice bl0 blb0 bl1 blb1 precharge_b select0 select0_b select1 select1_b data
+ write_enable fire latch calibrate trim4 trim3 trim2 trim1 trim0 dout vdd vss
c_precharge_b precharge_b vss 9f
c_select0 select0 vss 2f
c_select0_b select0_b vss 3f
c_select1 select1 vss 4f
c_select1_b select1_b vss 5f
c_write_enable write_enable vss 6f
* fire couples to a node that moves the other way, so its load is twice the cap
c_fire fire against 5f
e_against against vss fire vss -1
c_latch latch vss 7f
c_calibrate calibrate vss 1f
.ends column_slice
