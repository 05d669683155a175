# ============================================================================
# slack.tcl  -  worst setup and hold slack at each corner
# ============================================================================
# Read the same way as the flow's final report: propagated clocks and the
# extracted parasitics of the routed block.

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

foreach name [sta::scenes] {
  set scene [sta::find_scene $name]
  puts "corner_slack $name [sta::worst_slack_scene $scene max] [sta::worst_slack_scene $scene min]"
}
