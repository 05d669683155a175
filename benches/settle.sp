* settle: sampling branch and integrator settling
* ============================================================================
* settle.sp  -  worst sampling branch and each integrator's settling
* ============================================================================
* Part 1 is the input branch alone with its real switches, clocks and bias:
* it samples vcm plus and minus 0.36 V through 500 ohm in phase 2 and
* returns its bottom plate to vcm in phase 1, where the transmission gate
* has the least gate drive. Part 2 is the whole ladder with a 0.6 V input
* step; an integrator's output moves on during the next phase by what it
* had not settled at the end of its own.

.include $ROOT/spice/levels.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/idle.sp

* ----------------------------------------------------------------------------
* part 1: sampling branch
* ----------------------------------------------------------------------------

xbb   iref2 bvbp bvbpc bvbnc bvbn bvcmi vdd vss             bias_casc
ib2   vdd   iref2 pwl(0 0 2u 10u)
rb2   iref2 vss   100meg
xbc   clk2 vss vss q1 q1b q2 q2b q1e q1eb q2e q2eb
+     qt1 qt1b qt2 qt2b qt1e qt2e qhd qhdb vdd vss            clkgen
vclk2 clk2s vss   pulse(0 {vdd} 2u 1n 1n 124n 250n)
rclk2 clk2s clk2  50

vxp   xps   vss   pwl(0 0 2u {vdd/2 + 0.36})
vxn   xns   vss   pwl(0 0 2u {vdd/2 - 0.36})
rxp   xps   srcp  500
rxn   xns   srcn  500
xsp   srcp bp tp bvcmi vcm bvcmi q2 q2b q1 q1b q2e q1e vdd vss branch
xsn   srcn bn tn bvcmi vcm bvcmi q2 q2b q1 q1b q2e q1e vdd vss branch
xcp   tp  bp  cap_cmim w=25.765u l=25.765u
xcn   tn  bn  cap_cmim w=25.765u l=25.765u

* ----------------------------------------------------------------------------
* part 2: whole ladder, 0.6 V differential step in phase 2 at 6.56 us
* ----------------------------------------------------------------------------

vip   inp  vcm   pwl(0 0 6.55u 0 6.56u 0.3)
vin   inn  vcm   pwl(0 0 6.55u 0 6.56u -0.3)

.options method=gear reltol=1e-4 num_threads=1
.save v(tp) v(bp) v(tn) v(bn) v(q1e) v(q2e) v(xl.p1) v(xl.p2) v(xl.p1e) v(xl.p2e)
+ v(xl.v1p) v(xl.v1n) v(xl.v2p) v(xl.v2n) v(outp) v(outn)
.control
tran 5n 8u 0 5n uic
wrdata settle_branch.txt (v(tp)-v(bp))-(v(tn)-v(bn)) v(q1e) v(q2e)
wrdata settle_ladder.txt v(xl.p1) v(xl.p2) v(xl.p1e) v(xl.p2e) v(xl.v1p)-v(xl.v1n) v(xl.v2p)-v(xl.v2n) v(outp)-v(outn)
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
