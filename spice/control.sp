* BUKCAL control: clock buffers, input latches, access timing, column select and predecode

.subckt control clk cen we cal addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7
+ precharge_b select0 select0_b select1 select1_b write_enable fire latch calibrate
+ data0 data1 data2 data3 data4 data5 data6 data7 x0 x1 x2 x3 y0 y1 y2 y3 wl_enable vdd vss
xtiming clk cen we cal a0 precharge_b select0 select0_b select1 select1_b write_enable fire latch
+ calibrate hold wl_enable vdd vss control_timing
xinputs we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7 hold a0
+ data0 data1 data2 data3 data4 data5 data6 data7 x0 x1 x2 x3 y0 y1 y2 y3 vdd vss control_inputs
.ends control

* clock, access timing and column select
.subckt control_timing clk cen we cal a0 precharge_b select0 select0_b select1 select1_b write_enable
+ fire latch calibrate hold wl_enable vdd vss

* clock buffers
* clock drives three small gates only, so its buffer is no larger than they are.
xclock1 clk clock_b vdd vss inverter
xclock2 clock_b clock vdd vss inverter
xclock3 clock clock_b2 vdd vss inverter

* input latch hold
* The latches close two gate delays after the clock pin rises, which sets the input hold time,
* and reopen four gate delays after the clock falls, so a new address can not reach the row
* drivers while a write's word line is still falling.
xlate1 clock late1 vdd vss inverter
xlate2 late1 late2 vdd vss inverter
xlate3 late2 late3 vdd vss inverter
xlate4 late3 late4 vdd vss inverter
xhold1 clk late4 hold_b vdd vss nor2
xhold2 hold_b hold vdd vss inverter_x4

* control input latches
xlatch_cen cen hold cen_l vdd vss input_latch
xlatch_we we hold we_l vdd vss input_latch
xlatch_cal cal hold cal_l vdd vss input_latch

* access enable, on a rising clock with cen or cal
xaccess cen_l cal_l access_b vdd vss nor2
xenable clock_b2 access_b enable vdd vss nor2
xenable_b enable enable_b vdd vss inverter

* write only with cen and never while calibrating
xwrite1 we_l cen_l write_cen_b vdd vss nand2
xwrite2 write_cen_b cal_l write vdd vss nor2
xwrite3 write write_b vdd vss inverter
xwe1 enable write write_enable_b vdd vss nand2
xwe2 write_enable_b write_enable vdd vss inverter_x4

* sense timing
* Four inverters and a chain from the ungated enable time fire, so calibration fires with the
* same timing as a read. A second chain sets the fire pulse, so the pulse also tracks the cell
* and the preamplifier. A pulse much longer than about 0.4 ns drives the preamplifier into its
* linear region, where the latch's own offset decides.
* The first delay was a chain as well, and left the weak cell a split several times what it
* needs at every corner. Four inverters end the word line and bring fire about 80 ps earlier.
xchain1a enable chain1_a vdd vss inverter
xchain1b chain1_a chain1_b vdd vss inverter
xchain1c chain1_b chain1_c vdd vss inverter
xchain1d chain1_c chain_half vdd vss inverter
xchain chain_half chain vdd vss delay_chain
xchain2 chain chain2 vdd vss delay_chain
xchain3 chain2 chain2_b vdd vss inverter
xfire1 chain chain2_b fire_window_b vdd vss nand2
xfire2 fire_window_b write fire_b vdd vss nor2
* The extracted slice took 20 fF from fire (its metal3 bus and mirror branch beside isolate_b
* and hold_b, and a tail of 1 by 0.5 um, since cut to 0.5 by 0.13 um), 171 fF over eight slices
* with the wire: one x4 output let the 0.3 ns pulse peak at 0.74 V at tt and no amplifier fired.
* Four x4 outputs in parallel.
xfire3 fire_b fire_n vdd vss inverter_x4
xfire4a fire_n fire vdd vss inverter_x4
xfire4b fire_n fire vdd vss inverter_x4
xfire4c fire_n fire vdd vss inverter_x4
xfire4d fire_n fire vdd vss inverter_x4
* The latch waits for fire itself to fall, so the two never overlap at any corner.
xlatch1 chain2_b write latch_window vdd vss nor2
xlatch2 latch_window latch_window_b vdd vss inverter
xlatch3 latch_window_b fire latch_ready vdd vss nor2
xlatch4 latch_ready latch_ready_b vdd vss inverter
xlatch5 latch_ready_b latch vdd vss inverter_x4

* word-line enable
* A read's word line is stopped by the first delay, so it falls as fire rises and the split
* is frozen while the pair integrates. A write's word line stays up until the clock falls. cal
* gates only this copy of the enable.
xstop1 chain_half write_b stop_b vdd vss nand2
xwordline1 enable stop_b wordline_b vdd vss nand2
xwordline2 wordline_b cal_l wordline vdd vss nor2
xwordline3 wordline wordline_n vdd vss inverter
xwordline4 wordline_n wl_enable vdd vss inverter_x4

* bitline and sense-amplifier precharge, released on every rising clock
* Precharge starts only once latch has fallen. While the latch's foot is still on, precharging
* d and d_b draws current straight through the latch, which took most of the amplifiers'
* precharge charge when precharge started at the clock's fall.
xprecharge1 clock latch precharge_n vdd vss nor2
xprecharge2 precharge_n precharge_b vdd vss inverter_x4

* column select, also during calibration so the amplifier sees the bitline load
xa0_b a0 a0_b vdd vss inverter
xselect0_1 enable a0_b select0_b_pre vdd vss nand2
xselect0_2 select0_b_pre select0 vdd vss inverter_x4
xselect0_3 select0 select0_b vdd vss inverter
xselect1_1 enable a0 select1_b_pre vdd vss nand2
xselect1_2 select1_b_pre select1 vdd vss inverter_x4
xselect1_3 select1 select1_b vdd vss inverter

* half-step leg control
xcalibrate1 cal_l calibrate_n vdd vss inverter
xcalibrate2 calibrate_n calibrate vdd vss inverter

* wire loads
xwire_precharge precharge_b vss cparasitic c=20f
xwire_select0 select0 vss cparasitic c=10f
xwire_select0_b select0_b vss cparasitic c=10f
xwire_select1 select1 vss cparasitic c=10f
xwire_select1_b select1_b vss cparasitic c=10f
xwire_write write_enable vss cparasitic c=10f
xwire_fire fire vss cparasitic c=10f
xwire_latch latch vss cparasitic c=10f
xwire_wordline wl_enable vss cparasitic c=10f
.ends control_timing

* address and data latches, row predecode
.subckt control_inputs we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7 hold a0
+ data0 data1 data2 data3 data4 data5 data6 data7 x0 x1 x2 x3 y0 y1 y2 y3 vdd vss

* data latch hold, on writes only
* The data latches close only in a write cycle, so a read does not clock their eight loads. A
* copy of the we latch, on the same hold, gates it: we_data is settled before hold rises and
* stays so until hold has fallen, so hold_data does not glitch.
xlatch_we_data we hold we_data vdd vss input_latch
xhold_data1 hold we_data hold_data_b vdd vss nand2
xhold_data2 hold_data_b hold_data vdd vss inverter

* input latches
xlatch_a0 addr0 hold a0 vdd vss input_latch
xlatch_a1 addr1 hold a1 vdd vss input_latch
xlatch_a2 addr2 hold a2 vdd vss input_latch
xlatch_a3 addr3 hold a3 vdd vss input_latch
xlatch_a4 addr4 hold a4 vdd vss input_latch
xlatch_d0 din0 hold_data data0 vdd vss input_latch
xlatch_d1 din1 hold_data data1 vdd vss input_latch
xlatch_d2 din2 hold_data data2 vdd vss input_latch
xlatch_d3 din3 hold_data data3 vdd vss input_latch
xlatch_d4 din4 hold_data data4 vdd vss input_latch
xlatch_d5 din5 hold_data data5 vdd vss input_latch
xlatch_d6 din6 hold_data data6 vdd vss input_latch
xlatch_d7 din7 hold_data data7 vdd vss input_latch

* row predecode, x from addr[2:1] and y from addr[4:3]
xa1_b a1 a1_b vdd vss inverter
xa2_b a2 a2_b vdd vss inverter
xa3_b a3 a3_b vdd vss inverter
xa4_b a4 a4_b vdd vss inverter
xpredecode_x a2 a2_b a1 a1_b x3 x2 x1 x0 vdd vss predecoder
xpredecode_y a4 a4_b a3 a3_b y3 y2 y1 y0 vdd vss predecoder

* wire loads
xwire_x0 x0 vss cparasitic c=5f
xwire_x1 x1 vss cparasitic c=5f
xwire_x2 x2 vss cparasitic c=5f
xwire_x3 x3 vss cparasitic c=5f
xwire_y0 y0 vss cparasitic c=5f
xwire_y1 y1 vss cparasitic c=5f
xwire_y2 y2 vss cparasitic c=5f
xwire_y3 y3 vss cparasitic c=5f
.ends control_inputs
