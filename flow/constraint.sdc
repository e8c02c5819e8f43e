current_design ctrl

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_input_transition 1.0 [all_inputs]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# rst_n is asynchronous to clk. It only clears the synchroniser, whose flops retime its release.
set_false_path -from [get_ports rst_n]

# clkgen latches ph in the gap after the rising edge of clk, so ph must settle 5 ns before
# that edge and hold until 5 ns after it.
set_output_delay -max 5 -clock clk [get_ports ph]
set_output_delay -min -5 -clock clk [get_ports ph]
set_load 0.02 [get_ports ph]
