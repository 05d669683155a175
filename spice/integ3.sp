* ============================================================================
* integ3.sp  -  integrator 3, load termination and output
* ============================================================================
* Integrates on phase 1. The load termination samples the present output.

.subckt integ3 v2p v2n v1p v1n outp outn vcm vcmi
+ vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e rst rstb xp xn xpo xno cmf cmo vdd vss

* amplifier
xota  xpo xno outp outn cmo vbp vbpc vbnc vbn vdd vss           ota_fc
xcmfb outp outn cmf vcm vbn p1 p1b p2 p2b vdd vss             cmfb_sc

* capacitors
xcap  xn outp xp outn
+     t23_p b23_p t23_n b23_n
+     tt3_p bt3_p tt3_n bt3_n
+     xn v1n xp v1p                                           capbank3

* from integrator 2, direct, crossed
x23p  v2n  b23_p t23_p xn vcm vcmi p1 p1b p2 p2b p2e p1e vdd vss branch
x23n  v2p  b23_n t23_n xp vcm vcmi p1 p1b p2 p2b p2e p1e vdd vss branch

* load termination, present output, direct
xt3p  outp bt3_p tt3_p xn vcm vcmi p1 p1b p2 p2b p2e p1e vdd vss branch
xt3n  outn bt3_n tt3_n xp vcm vcmi p1 p1b p2 p2b p2e p1e vdd vss branch

* reset shorts
xrso  outp outn rst rstb vdd vss                              sw_tg
xrsx  xp   xn   rst rstb vdd vss                              sw_tg

* wire loads
cbip  outp vss 34f
cbin  outn vss 34f
cbfp  v1n  vss 3f
cbfn  v1p  vss 3f
cxp   xp   vss 20f
cxn   xn   vss 20f
cop   outp vss 30f
con   outn vss 30f
.ends integ3
