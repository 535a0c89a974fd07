current_design biquad_ctrl

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [get_ports {rst_n load f0_in[*] q_in[*] trim_load trim_in[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.05 $outputs

# The codes and the trim come from registers on the same clock elsewhere on the die.
set_input_delay -max 8.0 -clock clk $inputs
set_input_delay -min 1.0 -clock clk $inputs

# The code lines set static switches of the mirror bank, which settle in microseconds, so
# only a loose output budget is kept, and no hold requirement beyond the clock edge.
set_output_delay -max 4.0 -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
