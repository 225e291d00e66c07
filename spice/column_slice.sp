* one bit of BUKCAL: precharge on both columns, 2:1 mux, write driver, sense amplifier, output latch
.subckt column_slice bl0 blb0 bl1 blb1 precharge_b select0 select0_b select1 select1_b data
+ write_enable fire latch calibrate trim4 trim3 trim2 trim1 trim0 dout vdd vss

xprecharge0 bl0 blb0 precharge_b vdd precharge
xprecharge1 bl1 blb1 precharge_b vdd precharge
xmux bl0 blb0 bl1 blb1 select0 select0_b select1 select1_b dl dlb vdd vss column_mux
xwrite dl dlb data write_enable vdd vss write_driver
xsense dl dlb precharge_b fire latch calibrate trim4 trim3 trim2 trim1 trim0 q q_b vdd vss sense_amp
xoutput q q_b dout vdd vss output_latch

* no wire loads here: the drawn slice is extracted, and the extraction gives them
.ends column_slice
