current_design topqcal_logic

# CLOCK
set period 20000
create_clock -name clk -period $period [get_ports clk]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Both comparators decide on the falling edge, so comp and tcmp arrive half a period after the rising edge.
set_input_delay [expr {$period / 2}] -clock clk [get_ports {comp tcmp}]

# rst_n is asynchronous and the sequence tolerates a release next to an edge. Its recovery and
# removal are timed as for a release on the falling edge, so the reset tree still gets a bound.
set_input_delay [expr {$period / 2}] -clock clk [get_ports rst_n]

# tsel is a static pin and reaches tsel_q only through the latch that rst_n holds open in reset, so
# neither end of the mode latch is timed against clk.
set_false_path -from [get_ports tsel]
set_false_path -to [get_ports tsel_q]

# The codes, enables and CSA reset must settle before the comparators decide on the falling edge.
set_output_delay [expr {$period / 2}] -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
