* ============================================================================
* branch.sp  -  switch set of one switched-capacitor branch
* ============================================================================
* The bottom plate goes to x in phase xon and to vcm in phase cmon. The top
* plate goes to vcmi in early phase tcmi and to the virtual ground in early
* phase tvg, so the top switches open first and their charge does not depend
* on the signal. Wire loads are estimates for the first cut.

.subckt branch x bot top vg vcm vcmi xon xonb cmon cmonb tcmi tvg vdd vss cbot=10f
xbx   x    bot  xon   xonb  vdd vss  sw_tg
xbc   vcm  bot  cmon  cmonb vdd vss  sw_tg
xtc   top  vcmi tcmi  vss            sw_n
xtv   top  vg   tvg   vss            sw_n

* wire loads
cbot  bot  vss  {cbot}
ctop  top  vss  4f
.ends branch
