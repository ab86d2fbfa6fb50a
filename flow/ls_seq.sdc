current_design ls_seq

# CLOCK
set period 50.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

# PORTS
# PD and VALIDL clear every register at once and are released through the synchroniser, so they
# are timed like any input, against a fifth of the period.
set inputs [list [get_ports PD] [get_ports VALIDL]]
set outputs [all_outputs]
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk $outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.03 $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
