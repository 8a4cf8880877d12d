set clk_period 0.65

create_clock -name rclk -period $clk_period [get_ports RCLK]

# ripple clocks
# Each prescaler stage toggles on the falling edge of the one before, so every stage output
# is a clock of its own, created on the flop's output under the name synthesis gives it.
# They exist only once the tree is built, because a generated clock on a divider's own
# output stops the tree builder.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_generated_clock -name ripple1 -source [get_pins {CODE\[0\]$_DFF_PN0_/CLK}] \
    -master_clock rclk -edges {1 3 5} [get_pins {CODE\[0\]$_DFF_PN0_/Q}]
  create_generated_clock -name ripple2 -source [get_pins {CODE\[1\]$_DFF_NN0_/CLK}] \
    -master_clock ripple1 -edges {2 4 6} [get_pins {CODE\[1\]$_DFF_NN0_/Q}]
  create_generated_clock -name ripple3 -source [get_pins {CODE\[2\]$_DFF_NN0_/CLK}] \
    -master_clock ripple2 -edges {2 4 6} [get_pins {CODE\[2\]$_DFF_NN0_/Q}]
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# TCLK is asynchronous and enters two two-flop synchronisers, one for each end of the
# window, so it gets a one-period bound instead of an input delay
set_max_delay -ignore_clock_latency $clk_period -from [get_ports TCLK]
set_false_path -hold -from [get_ports TCLK]

# RST_N and TEST are static during a measurement. Every flop leaves reset idle, with the
# gate closed and the window control waiting for a sampled TCLK low, so their release is
# not timed.
set_false_path -from [get_ports {RST_N TEST}]

# outputs
# CODE stops moving when the gate closes and VALID rises four RCLK periods later, so every
# output is bounded to those four periods. The tester reads them long after VALID.
set_max_delay [expr {4 * $clk_period}] -to [all_outputs]
set_false_path -hold -to [all_outputs]
