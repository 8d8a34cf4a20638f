current_design mf_decoder

# VIRTUAL CLOCK
# TM is static and changes at most once a microsecond. The 10 ns budget stands for the
# tester's strobe, and the port delays take a fifth of it on each side.
set period 10.0
create_clock -name tester -period $period
set_input_delay [expr {0.2 * $period}] -clock tester [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock tester [all_outputs]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
