* ============================================================================
* branch_sw.sp  -  switch set of one switched-capacitor branch
* ============================================================================
* The bottom plate goes to x in phase xon and to vcm in phase cmon. The top
* plate goes to vcmi in early phase tcmi and to the virtual ground in early
* phase tvg, so the top switches open first and their charge does not depend
* on the signal. Integrator 1 draws this set with no wire loads.

.subckt branch_sw x bot top vg vcm vcmi xon xonb cmon cmonb tcmi tvg vdd vss
xbx   x    bot  xon   xonb  vdd vss  sw_tg
xbc   vcm  bot  cmon  cmonb vdd vss  sw_tg
xtc   top  vcmi tcmi  vss            sw_n
xtv   top  vg   tvg   vss            sw_n
.ends branch_sw
