* ============================================================================
* integ1.sp  -  integrator 1: input, source termination, test step
* ============================================================================
* Integrates on phase 1. A branch landing on xn moves outp. Signs of the
* prototype are made by the choice of branch and by crossing the wires:
*   delayed (sample p2, transfer p1)   adds    +C/Ci (x - vcm)
*   direct (x in p1)                   adds    -C/Ci (x - vcm)
*   unswitched                         adds    -C/Ci dx
* The test capacitor and its switches, and the reset shorts, are part of
* the cell, so the drawn integrator carries them too. The test branch runs
* on clkgen's test phases, which keep its top plate on vcmi and its bottom
* plate on vcm until the registered step, so that it does not load xn and xp
* in normal operation. The cell is drawn, so
* it has no estimated wire loads: its extracted netlist carries the real ones.
* The loop-break pairs (xp and xpo, xn and xno, cmf and cmo) stay apart here
* so that the loop bench can break them; integ1_top joins them.

.subckt integ1 inp inn v2p v2n v3p v3n vrefp vrefn outp outn vcm vcmi
+ vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e t1 t1b t2 t2b t1e t2e rst rstb step stepb xp xn xpo xno cmf cmo vdd vss

* amplifier
xota  xpo xno outp outn cmo vbp vbpc vbnc vbn vdd vss           ota_fc
xcmfb outp outn cmf vcm vbn p1 p1b p2 p2b vdd vss             cmfb_sc

* capacitors
xcap  xn outp xp outn
+     tin_p bin_p tin_n bin_n
+     tt1_p bt1_p tt1_n bt1_n
+     t21_p b21_p t21_n b21_n
+     xn v3n xp v3p
+     tst_p bst_p tst_n bst_n                                 capbank1

* input, delayed
xinp  inp  bin_p tin_p xn vcm vcmi p2 p2b p1 p1b p2e p1e vdd vss branch_sw
xinn  inn  bin_n tin_n xp vcm vcmi p2 p2b p1 p1b p2e p1e vdd vss branch_sw

* source termination, previous output, crossed
xt1p  outn bt1_p tt1_p xn vcm vcmi p2 p2b p1 p1b p2e p1e vdd vss branch_sw
xt1n  outp bt1_n tt1_n xp vcm vcmi p2 p2b p1 p1b p2e p1e vdd vss branch_sw

* from integrator 2, direct
x21p  v2p  b21_p t21_p xn vcm vcmi p1 p1b p2 p2b p2e p1e vdd vss branch_sw
x21n  v2n  b21_n t21_n xp vcm vcmi p1 p1b p2 p2b p2e p1e vdd vss branch_sw

* test charge step, direct, on the test phases; vref or vcm chosen by step
xstp  trefn bst_p tst_p xn vcm vcmi t1 t1b t2 t2b t2e t1e vdd vss branch_sw
xstn  trefp bst_n tst_n xp vcm vcmi t1 t1b t2 t2b t2e t1e vdd vss branch_sw
xrfp  vrefp trefp step  stepb vdd vss                         sw_tg
xrcp  vcm   trefp stepb step  vdd vss                         sw_tg
xrfn  vrefn trefn step  stepb vdd vss                         sw_tg
xrcn  vcm   trefn stepb step  vdd vss                         sw_tg

* reset shorts
xrso  outp outn rst rstb vdd vss                              sw_tg
xrsx  xp   xn   rst rstb vdd vss                              sw_tg

.ends integ1

.subckt integ1_top inp inn v2p v2n v3p v3n vrefp vrefn outp outn vcm vcmi
+ vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e t1 t1b t2 t2b t1e t2e rst rstb step stepb vdd vss

* integrator with its three straps
xi    inp inn v2p v2n v3p v3n vrefp vrefn outp outn vcm vcmi
+     vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e t1 t1b t2 t2b t1e t2e rst rstb step stepb
+     xp xn xp xn cm cm vdd vss integ1
.ends integ1_top
