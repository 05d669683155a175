* ============================================================================
* ladder.sp  -  analog top of the third-order elliptic ladder
* ============================================================================

.subckt ladder inp inn outp outn vcm iref clk vrefp vrefn atp atn
+ rst_int step_en hold mux_en msel0 msel1 vdd vss

* bias and clocks
xbias iref vbp vbpc vbnc vbn vcmi vdd vss                       bias_casc
xclk  clk hold p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss          clkgen

* control complements
xirst rstb  rst_int vdd vss                                     sg13g2_inv_1
xistp stepb step_en vdd vss                                     sg13g2_inv_1

* integrators
xi1   inp inn v2p v2n outp outn vrefp vrefn v1p v1n vcm vcmi
+     vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e rst_int rstb step_en stepb
+     vdd vss integ1_top
xi2   v1p v1n outp outn v2p v2n vcm vcmi
+     vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e rst_int rstb
+     x2p x2n x2p x2n cm2 cm2 vdd vss integ2
xi3   v2p v2n v1p v1n outp outn vcm vcmi
+     vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e rst_int rstb
+     x3p x3n x3p x3n cm3 cm3 vdd vss integ3

* hold damping, closed while every phase is held
xd1   v1p v1n vcm hd hdb vdd vss                                hold_damp
xd2   v2p v2n vcm hd hdb vdd vss                                hold_damp
xd3   outp outn vcm hd hdb vdd vss                              hold_damp

* test multiplexer
xmux  mux_en msel0 msel1 v1p v1n v2p v2n outp outn vcm atp atn vdd vss testmux

* wire loads of the long nets
cvcmi vcmi vss 50f
cvcm  vcm  vss 50f
.ends ladder
