* ============================================================================
* integ2.sp  -  integrator 2, the inductor current
* ============================================================================
* Integrates on phase 2, so its CMFB runs on swapped phases and its direct
* branches take their inputs while integrators 1 and 3 hold.

.subckt integ2 v1p v1n v3p v3n outp outn vcm vcmi
+ vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e rst rstb xp xn xpo xno cmf cmo vdd vss

* amplifier
xota  xpo xno outp outn cmo vbp vbpc vbnc vbn vdd vss           ota_fc
xcmfb outp outn cmf vcm vbn p2 p2b p1 p1b vdd vss             cmfb_sc

* capacitors
xcap  xn outp xp outn
+     t12_p b12_p t12_n b12_n
+     t32_p b32_p t32_n b32_n                                 capbank2

* from integrator 1, direct, crossed
x12p  v1n  b12_p t12_p xn vcm vcmi p2 p2b p1 p1b p1e p2e vdd vss branch
x12n  v1p  b12_n t12_n xp vcm vcmi p2 p2b p1 p1b p1e p2e vdd vss branch

* from integrator 3, direct
x32p  v3p  b32_p t32_p xn vcm vcmi p2 p2b p1 p1b p1e p2e vdd vss branch
x32n  v3n  b32_n t32_n xp vcm vcmi p2 p2b p1 p1b p1e p2e vdd vss branch

* reset shorts
xrso  outp outn rst rstb vdd vss                              sw_tg
xrsx  xp   xn   rst rstb vdd vss                              sw_tg

* wire loads
cbip  outp vss 34f
cbin  outn vss 34f
cxp   xp   vss 20f
cxn   xn   vss 20f
cop   outp vss 30f
con   outn vss 30f
.ends integ2
