# ==============================================================================
# constraint.sdc    Timing constraints of the trim search
# ==============================================================================

current_design trim_sar

set period        1953.125
set input_delay   500
set output_delay  500
set output_load   0.010

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate every corner by 5%, in repair as in sign-off
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# cmp moves after the edge that ends sense and is read one cycle later: the
# copier latch gets 500 ns
set_input_delay -max $input_delay -clock clk [get_ports cmp]
set_input_delay -min 0            -clock clk [get_ports cmp]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 [get_ports cmp]

# rst_n is asynchronous: the two-stage release pipe takes both of its edges
set_input_delay 0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Control buffers and switches of the analog blocks
set analog_outputs [all_outputs]
set_output_delay -max $output_delay -clock clk $analog_outputs
set_output_delay -min 0             -clock clk $analog_outputs
set_load $output_load $analog_outputs
