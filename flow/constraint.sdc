current_design pll_ctrl

set ref_period 20.0
set fb_period 5.0
set io_delay [expr {0.2 * $ref_period}]

# clocks
create_clock -name clk_ref -period $ref_period [get_ports clk_ref_i]

# fb is timed at 200 MHz. The fastest count the controller takes is band 7 of range 3 at vref_hi
# and N = 12, below 170 MHz at ff_cold on the extracted ring.
create_clock -name fb -period $fb_period [get_ports fb_i]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_input_delay -max $io_delay -clock clk_ref [all_inputs -no_clocks]
set_input_delay -min 0.0 -clock clk_ref [all_inputs -no_clocks]
set_output_delay -max $io_delay -clock clk_ref [all_outputs]
set_output_delay -min 0.0 -clock clk_ref [all_outputs]

# fb to clk_ref crossing
# The Gray count is sampled by two flops on the falling clk_ref edge. Each bit is bounded to one fb
# period from its launch, so a sample is off by at most one count, and hold is not checked here.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]

# The fb counter leaves reset asynchronously and every count is a difference of two samples,
# so an fb edge lost at the release moves no window. Its reset is not timed against fb.
set_false_path -from [get_ports rst_ni] -to [get_clocks fb]
