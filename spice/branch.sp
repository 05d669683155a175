* ============================================================================
* branch.sp  -  switch set with its estimated wire loads
* ============================================================================
* Integrators 2 and 3 are not drawn, so their branches carry estimated wire
* loads around the switch set branch_sw.

.subckt branch x bot top vg vcm vcmi xon xonb cmon cmonb tcmi tvg vdd vss cbot=10f
xsw   x bot top vg vcm vcmi xon xonb cmon cmonb tcmi tvg vdd vss branch_sw

* wire loads
cbot  bot  vss  {cbot}
ctop  top  vss  4f
.ends branch
