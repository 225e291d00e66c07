calibration engine through d_cosim with fixed dout patterns
* Expected codes by bit: 31 0 22 9 5 26 17 12. tests/test_engine.py runs it with the project
* root in place of the root variable, as signoff does.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include $ROOT/benches/engine.inc
.param vdd=1.2
.temp 25
.options method=gear reltol=1e-4

* Supplies and control
vbench vbench 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vreset rst_n 0 pwl(0 0 20n 0 20.05n {vdd})

* Decisions are read at 45, 65, 85, 105 and 125 ns, MSB first. Each dout level changes
* 3 ns after the odd edge before its decision, as the macro's would.
vdout0 dout0 0 {vdd}
vdout1 dout1 0 0
vdout2 dout2 0 pwl(0 {vdd} 58n {vdd} 58.05n 0 78n 0 78.05n {vdd} 98n {vdd} 98.05n {vdd} 118n {vdd} 118.05n 0)
vdout3 dout3 0 pwl(0 0 58n 0 58.05n {vdd} 78n {vdd} 78.05n 0 98n 0 98.05n 0 118n 0 118.05n {vdd})
vdout4 dout4 0 pwl(0 0 58n 0 58.05n 0 78n 0 78.05n {vdd} 98n {vdd} 98.05n 0 118n 0 118.05n {vdd})
vdout5 dout5 0 pwl(0 {vdd} 58n {vdd} 58.05n {vdd} 78n {vdd} 78.05n 0 98n 0 98.05n {vdd} 118n {vdd} 118.05n 0)
vdout6 dout6 0 pwl(0 {vdd} 58n {vdd} 58.05n 0 78n 0 78.05n 0 98n 0 98.05n 0 118n 0 118.05n {vdd})
vdout7 dout7 0 pwl(0 0 58n 0 58.05n {vdd} 78n {vdd} 78.05n {vdd} 98n {vdd} 98.05n 0 118n 0 118.05n 0)

xengine clk rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 cal done
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9
+ trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19
+ trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39
+ vbench vss engine_cosim

.control
save cal done trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9
+ trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19
+ trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39
+ xengine.cal_logic xengine.done_logic
+ xengine.trim_logic0 xengine.trim_logic1 xengine.trim_logic2 xengine.trim_logic3
+ xengine.trim_logic4 xengine.trim_logic5 xengine.trim_logic6 xengine.trim_logic7
+ xengine.trim_logic8 xengine.trim_logic9 xengine.trim_logic10 xengine.trim_logic11
+ xengine.trim_logic12 xengine.trim_logic13 xengine.trim_logic14 xengine.trim_logic15
+ xengine.trim_logic16 xengine.trim_logic17 xengine.trim_logic18 xengine.trim_logic19
+ xengine.trim_logic20 xengine.trim_logic21 xengine.trim_logic22 xengine.trim_logic23
+ xengine.trim_logic24 xengine.trim_logic25 xengine.trim_logic26 xengine.trim_logic27
+ xengine.trim_logic28 xengine.trim_logic29 xengine.trim_logic30 xengine.trim_logic31
+ xengine.trim_logic32 xengine.trim_logic33 xengine.trim_logic34 xengine.trim_logic35
+ xengine.trim_logic36 xengine.trim_logic37 xengine.trim_logic38 xengine.trim_logic39
tran 100p 140n
meas tran done_rise_ns when v(done)=0.6 rise=1
meas tran done_fall_ns when v(done)=0.6 fall=1
foreach edge 1 2 3 4 5 6
  meas tran cal_rise_ns$edge when v(cal)=0.6 rise=$edge
end
meas tran cal_end find v(cal) at=139n
meas tran cal_logic_end find v(xengine.cal_logic) at=139n
meas tran done_logic_end find v(xengine.done_logic) at=139n
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  meas tran buffered$bit find v(trim$bit) at=139n
  meas tran logic$bit find v(xengine.trim_logic$bit) at=139n
end
.endc

.end
