* ============================================================================
* levels.sp  -  SPICE levels above the leaf cells
* ============================================================================
* Plain decks include this file. A command deck includes each file on its
* own and leaves out any that defines a cell already in its netlist.

.include $ROOT/spice/branch_sw.sp
.include $ROOT/spice/branch.sp
.include $ROOT/spice/integ1.sp
.include $ROOT/spice/integ2.sp
.include $ROOT/spice/integ3.sp
.include $ROOT/spice/hold_damp.sp
.include $ROOT/spice/ladder.sp
