# Calibration engine at 100 MHz beside the macro
source /opt/signoff/sdc.tcl

create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budgets count from the registers' mean clock arrival once the tree is built
set outside [at_mean_arrival clk]

# dout from the macro's output latch, valid by the read access limit and held until
# the next read resolves
set_input_delay {*}$outside -max 3.2 [get_ports {dout[*]}]
set_input_delay {*}$outside -min 1.0 [get_ports {dout[*]}]

# rst_n from the system's reset synchroniser
set_input_delay {*}$outside -max 2.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.5 [get_ports rst_n]

# cal and trim into the macro's input latches, which are open while clk is low and
# close about two gate delays after the rising edge
set_output_delay {*}$outside -max 1.0 [get_ports {cal trim[*]}]
set_output_delay {*}$outside -min -0.1 [get_ports {cal trim[*]}]

# done to the system
set_output_delay {*}$outside -max 2.0 [get_ports done]
set_output_delay {*}$outside -min 0.0 [get_ports done]
