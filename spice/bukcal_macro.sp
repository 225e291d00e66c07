* BUKCAL macro: control, row drivers, array and eight column slices,
* typed out by spice/make_netlists.py
.subckt bukcal_macro clk cen we cal addr[0] addr[1] addr[2] addr[3] addr[4] din[0] din[1] din[2] din[3] din[4] din[5] din[6] din[7] trim[0] trim[1] trim[2] trim[3] trim[4] trim[5] trim[6] trim[7] trim[8] trim[9] trim[10] trim[11] trim[12] trim[13] trim[14] trim[15] trim[16] trim[17] trim[18] trim[19] trim[20] trim[21] trim[22] trim[23] trim[24] trim[25] trim[26] trim[27] trim[28] trim[29] trim[30] trim[31] trim[32] trim[33] trim[34] trim[35] trim[36] trim[37] trim[38] trim[39] dout[0] dout[1] dout[2] dout[3] dout[4] dout[5] dout[6] dout[7] vdd vss

* control
xcontrol clk cen we cal addr[0] addr[1] addr[2] addr[3] addr[4] din[0] din[1] din[2] din[3] din[4] din[5] din[6] din[7] precharge_b select0 select0_b select1 select1_b write_enable fire latch calibrate data0 data1 data2 data3 data4 data5 data6 data7 x0 x1 x2 x3 y0 y1 y2 y3 wl_enable vdd vss control

* row drivers
xrow0 x0 y0 wl_enable wl0 vdd vss row_driver
xrow1 x1 y0 wl_enable wl1 vdd vss row_driver
xrow2 x2 y0 wl_enable wl2 vdd vss row_driver
xrow3 x3 y0 wl_enable wl3 vdd vss row_driver
xrow4 x0 y1 wl_enable wl4 vdd vss row_driver
xrow5 x1 y1 wl_enable wl5 vdd vss row_driver
xrow6 x2 y1 wl_enable wl6 vdd vss row_driver
xrow7 x3 y1 wl_enable wl7 vdd vss row_driver
xrow8 x0 y2 wl_enable wl8 vdd vss row_driver
xrow9 x1 y2 wl_enable wl9 vdd vss row_driver
xrow10 x2 y2 wl_enable wl10 vdd vss row_driver
xrow11 x3 y2 wl_enable wl11 vdd vss row_driver
xrow12 x0 y3 wl_enable wl12 vdd vss row_driver
xrow13 x1 y3 wl_enable wl13 vdd vss row_driver
xrow14 x2 y3 wl_enable wl14 vdd vss row_driver
xrow15 x3 y3 wl_enable wl15 vdd vss row_driver

* array
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss array

* column slices, bit b on columns 2b and 2b+1
xslice0 bl0 blb0 bl1 blb1 precharge_b select0 select0_b select1 select1_b data0 write_enable fire latch calibrate trim[4] trim[3] trim[2] trim[1] trim[0] dout[0] vdd vss column_slice
xslice1 bl2 blb2 bl3 blb3 precharge_b select0 select0_b select1 select1_b data1 write_enable fire latch calibrate trim[9] trim[8] trim[7] trim[6] trim[5] dout[1] vdd vss column_slice
xslice2 bl4 blb4 bl5 blb5 precharge_b select0 select0_b select1 select1_b data2 write_enable fire latch calibrate trim[14] trim[13] trim[12] trim[11] trim[10] dout[2] vdd vss column_slice
xslice3 bl6 blb6 bl7 blb7 precharge_b select0 select0_b select1 select1_b data3 write_enable fire latch calibrate trim[19] trim[18] trim[17] trim[16] trim[15] dout[3] vdd vss column_slice
xslice4 bl8 blb8 bl9 blb9 precharge_b select0 select0_b select1 select1_b data4 write_enable fire latch calibrate trim[24] trim[23] trim[22] trim[21] trim[20] dout[4] vdd vss column_slice
xslice5 bl10 blb10 bl11 blb11 precharge_b select0 select0_b select1 select1_b data5 write_enable fire latch calibrate trim[29] trim[28] trim[27] trim[26] trim[25] dout[5] vdd vss column_slice
xslice6 bl12 blb12 bl13 blb13 precharge_b select0 select0_b select1 select1_b data6 write_enable fire latch calibrate trim[34] trim[33] trim[32] trim[31] trim[30] dout[6] vdd vss column_slice
xslice7 bl14 blb14 bl15 blb15 precharge_b select0 select0_b select1 select1_b data7 write_enable fire latch calibrate trim[39] trim[38] trim[37] trim[36] trim[35] dout[7] vdd vss column_slice
.ends bukcal_macro
