current_design trim_search

# CLOCK
set period 20000
create_clock -name clk -period $period [get_ports clk]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator decides on the falling edge, so comp arrives half a period after the rising edge.
set_input_delay [expr {$period / 2}] -clock clk [get_ports comp]

# rst_n is asynchronous and the sequence tolerates a release next to an edge. Its recovery and
# removal are timed as for a release on the falling edge, so the reset tree still gets a bound.
set_input_delay [expr {$period / 2}] -clock clk [get_ports rst_n]

# The DAC code and the CSA reset must settle before the comparator decides on the falling edge.
set_output_delay [expr {$period / 2}] -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
