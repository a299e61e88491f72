# saichop decimator timing

set period 100.0
create_clock -name clk -period $period [get_ports clk]

# modulator pins
# bit_in, chop_in and rst_n launch at the rise of clk from the modulator's pin registers, and the
# decimator takes them at the fall.
set inputs [list [get_ports bit_in] [get_ports chop_in] [get_ports rst_n]]
set_input_delay -max [expr 0.2 * $period] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs

# Hold chop_in against a move 0.3 ns after the sampling fall, as a clock generator that drives the pin
# from its chop state at the fall would.
set_input_delay -min 0.3 -clock clk -clock_fall -add_delay [get_ports chop_in]

# outputs taken at the next fall
set_output_delay -max [expr 0.2 * $period] -clock clk -clock_fall [all_outputs]
set_output_delay -min 0.0 -clock clk -clock_fall [all_outputs]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
