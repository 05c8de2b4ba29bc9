# ==============================================================================
# wilqa_block.sdc : 50 MHz clock and port budgets
# ==============================================================================

current_design wilqa_block

set clk_period 20.0
set io_pct     0.2

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay  [expr {$clk_period * $io_pct}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_pct}] -clock clk [all_outputs]
