* Calibration engine RTL in Icarus through d_cosim, with a kit buffer on every output
* Nodes inside: cal_logic, done_logic, trim_logic0 to trim_logic39 before the buffers, at vdd/2 where the RTL is unknown

* The bridges take their levels from the vdd parameter, so vbench must sit at vdd. ngspice carries on
* with every output at 0 when d_cosim can't load the shim or the .vvp, and the outputs also read 0
* rather than unknown before the first clock edge in reset, so a bench must check that done rises.

.subckt engine_cosim clk rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 cal done
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9
+ trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19
+ trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39
+ vbench vss

* Inputs
ainputs [clk rst_n dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ [clk_d rst_n_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] engine_adc
.model engine_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* Engine
* The top level of the .vvp is bukcal_calibration_cosim. Each vector maps its ports in order, highest bit first.
aengine [clk_d rst_n_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [cal_d done_d
+ trim39_d trim38_d trim37_d trim36_d trim35_d trim34_d trim33_d trim32_d trim31_d trim30_d
+ trim29_d trim28_d trim27_d trim26_d trim25_d trim24_d trim23_d trim22_d trim21_d trim20_d
+ trim19_d trim18_d trim17_d trim16_d trim15_d trim14_d trim13_d trim12_d trim11_d trim10_d
+ trim9_d trim8_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] engine_rtl
* The output delay stands for the clock-to-output time of the engine's registers (a kit flip-flop
* takes about 0.15 ns at tt), which the macro's input hold time relies on.
.model engine_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bukcal_calibration.vvp"] delay=100p

* Outputs
aoutputs [cal_d done_d
+ trim39_d trim38_d trim37_d trim36_d trim35_d trim34_d trim33_d trim32_d trim31_d trim30_d
+ trim29_d trim28_d trim27_d trim26_d trim25_d trim24_d trim23_d trim22_d trim21_d trim20_d
+ trim19_d trim18_d trim17_d trim16_d trim15_d trim14_d trim13_d trim12_d trim11_d trim10_d
+ trim9_d trim8_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [cal_logic done_logic
+ trim_logic39 trim_logic38 trim_logic37 trim_logic36 trim_logic35
+ trim_logic34 trim_logic33 trim_logic32 trim_logic31 trim_logic30
+ trim_logic29 trim_logic28 trim_logic27 trim_logic26 trim_logic25
+ trim_logic24 trim_logic23 trim_logic22 trim_logic21 trim_logic20
+ trim_logic19 trim_logic18 trim_logic17 trim_logic16 trim_logic15
+ trim_logic14 trim_logic13 trim_logic12 trim_logic11 trim_logic10
+ trim_logic9 trim_logic8 trim_logic7 trim_logic6 trim_logic5
+ trim_logic4 trim_logic3 trim_logic2 trim_logic1 trim_logic0] engine_dac
.model engine_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

* Buffers
xbuffer_cal cal cal_logic vbench vss sg13g2_buf_1
xbuffer_done done done_logic vbench vss sg13g2_buf_1
xbuffer_trim0 trim0 trim_logic0 vbench vss sg13g2_buf_1
xbuffer_trim1 trim1 trim_logic1 vbench vss sg13g2_buf_1
xbuffer_trim2 trim2 trim_logic2 vbench vss sg13g2_buf_1
xbuffer_trim3 trim3 trim_logic3 vbench vss sg13g2_buf_1
xbuffer_trim4 trim4 trim_logic4 vbench vss sg13g2_buf_1
xbuffer_trim5 trim5 trim_logic5 vbench vss sg13g2_buf_1
xbuffer_trim6 trim6 trim_logic6 vbench vss sg13g2_buf_1
xbuffer_trim7 trim7 trim_logic7 vbench vss sg13g2_buf_1
xbuffer_trim8 trim8 trim_logic8 vbench vss sg13g2_buf_1
xbuffer_trim9 trim9 trim_logic9 vbench vss sg13g2_buf_1
xbuffer_trim10 trim10 trim_logic10 vbench vss sg13g2_buf_1
xbuffer_trim11 trim11 trim_logic11 vbench vss sg13g2_buf_1
xbuffer_trim12 trim12 trim_logic12 vbench vss sg13g2_buf_1
xbuffer_trim13 trim13 trim_logic13 vbench vss sg13g2_buf_1
xbuffer_trim14 trim14 trim_logic14 vbench vss sg13g2_buf_1
xbuffer_trim15 trim15 trim_logic15 vbench vss sg13g2_buf_1
xbuffer_trim16 trim16 trim_logic16 vbench vss sg13g2_buf_1
xbuffer_trim17 trim17 trim_logic17 vbench vss sg13g2_buf_1
xbuffer_trim18 trim18 trim_logic18 vbench vss sg13g2_buf_1
xbuffer_trim19 trim19 trim_logic19 vbench vss sg13g2_buf_1
xbuffer_trim20 trim20 trim_logic20 vbench vss sg13g2_buf_1
xbuffer_trim21 trim21 trim_logic21 vbench vss sg13g2_buf_1
xbuffer_trim22 trim22 trim_logic22 vbench vss sg13g2_buf_1
xbuffer_trim23 trim23 trim_logic23 vbench vss sg13g2_buf_1
xbuffer_trim24 trim24 trim_logic24 vbench vss sg13g2_buf_1
xbuffer_trim25 trim25 trim_logic25 vbench vss sg13g2_buf_1
xbuffer_trim26 trim26 trim_logic26 vbench vss sg13g2_buf_1
xbuffer_trim27 trim27 trim_logic27 vbench vss sg13g2_buf_1
xbuffer_trim28 trim28 trim_logic28 vbench vss sg13g2_buf_1
xbuffer_trim29 trim29 trim_logic29 vbench vss sg13g2_buf_1
xbuffer_trim30 trim30 trim_logic30 vbench vss sg13g2_buf_1
xbuffer_trim31 trim31 trim_logic31 vbench vss sg13g2_buf_1
xbuffer_trim32 trim32 trim_logic32 vbench vss sg13g2_buf_1
xbuffer_trim33 trim33 trim_logic33 vbench vss sg13g2_buf_1
xbuffer_trim34 trim34 trim_logic34 vbench vss sg13g2_buf_1
xbuffer_trim35 trim35 trim_logic35 vbench vss sg13g2_buf_1
xbuffer_trim36 trim36 trim_logic36 vbench vss sg13g2_buf_1
xbuffer_trim37 trim37 trim_logic37 vbench vss sg13g2_buf_1
xbuffer_trim38 trim38 trim_logic38 vbench vss sg13g2_buf_1
xbuffer_trim39 trim39 trim_logic39 vbench vss sg13g2_buf_1

.ends
