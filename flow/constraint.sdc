# ============================================================================
# constraint.sdc  -  sequencer timing at the 4 MHz bench clock
# ============================================================================

current_design seq

set clk_period 250.0
set io_fraction 0.2

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_input_delay  [expr {$clk_period * $io_fraction}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# On-chip variation
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
