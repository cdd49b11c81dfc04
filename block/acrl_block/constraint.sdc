# Tag match block constraints
#
# The period suits the ACRL cells at 0.40 V, whose output slews reach
# microseconds. The kit flip-flops are timed from their 1.20 V Liberty, so
# no slack of this block holds at the library's supply.

current_design acrl_block

set clk_name clk
set clk_period 10000
set clk_io_pct 0.2

# Clock and port delays
create_clock -name $clk_name -period $clk_period [get_ports clk]
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]
