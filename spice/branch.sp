* ============================================================================
* branch.sp  -  switch set of one switched-capacitor branch
* ============================================================================
* The bottom plate goes to x in phase xon and to vcm in phase cmon. The top
* plate goes to vcmi in early phase tcmi and to the virtual ground in early
* phase tvg, so the top switches open first and their charge does not depend
* on the signal. branch_sw is the drawn set; branch adds the estimated wire
* loads for the integrators that are not drawn.

.subckt branch_sw x bot top vg vcm vcmi xon xonb cmon cmonb tcmi tvg vdd vss
xbx   x    bot  xon   xonb  vdd vss  sw_tg
xbc   vcm  bot  cmon  cmonb vdd vss  sw_tg
xtc   top  vcmi tcmi  vss            sw_n
xtv   top  vg   tvg   vss            sw_n
.ends branch_sw

.subckt branch x bot top vg vcm vcmi xon xonb cmon cmonb tcmi tvg vdd vss cbot=10f
xsw   x bot top vg vcm vcmi xon xonb cmon cmonb tcmi tvg vdd vss branch_sw

* wire loads
cbot  bot  vss  {cbot}
ctop  top  vss  4f
.ends branch
