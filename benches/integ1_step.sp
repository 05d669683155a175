* integ1_step: charge per clock of every branch of integrator 1
* ============================================================================
* integ1_step.sp  -  integrator 1 alone, each branch stepped on its own clock
* ============================================================================
* integ1_top runs on clkgen and bias_casc, with V1 loaded as in the ladder:
* integrator 2's sampling branch, integrator 3's feedthrough and the test
* multiplexer. Each input steps early in phase 2 of a period of its own, so
* the output read once per clock separates every branch's charge from the
* termination's. V3 steps twice for the feedthrough.

.include $ROOT/spice/levels.sp
.include $ROOT/build/netlist/bias_casc.spice
.include $ROOT/build/netlist/clkgen.spice
.include $ROOT/build/netlist/testmux.spice

.param t0 = 2.14u tp = 250n

* supply, references, clock
vdd   vdd   0     pwl(0 0 2u {vdd})
vss   vss   0     0
vcms  vcms  vss   pwl(0 0 2u {vdd/2})
rvcm  vcms  vcm   200
iref  vdd   iref  pwl(0 0 2u 10u)
rref  iref  vss   100meg
vclk  clks  vss   pulse(0 {vdd} 2u 1n 1n 124n 250n)
rclk  clks  clk   50
xbias iref vbp vbpc vbnc vbn vcmi vdd vss                       bias_casc
xclk  clk vss step p1 p1b p2 p2b p1e p1eb p2e p2eb
+     t1 t1b t2 t2b t1e t2e hd hdb vdd vss                       clkgen

* stepped inputs, differential about vcm, each through 500 ohm
.param ta = {t0 + 4*tp} tb = {t0 + 34*tp} tc = {t0 + 12*tp} td = {t0 + 20*tp} te = {t0 + 24*tp}
.param vin1 = 0.15 vin2 = -0.10 v2a = 0.15 v3a = 0.20 v3b = -0.10 vrf = 0.10
vip   ips   vcms  pwl(0 0 {ta} 0 {ta + 1n} {vin1/2} {tb} {vin1/2} {tb + 1n} {vin2/2})
vin   ins   vcms  pwl(0 0 {ta} 0 {ta + 1n} {-vin1/2} {tb} {-vin1/2} {tb + 1n} {-vin2/2})
v2p   v2ps  vcms  pwl(0 0 {tc} 0 {tc + 1n} {v2a/2})
v2n   v2ns  vcms  pwl(0 0 {tc} 0 {tc + 1n} {-v2a/2})
v3p   v3ps  vcms  pwl(0 0 {td} 0 {td + 1n} {v3a/2} {te} {v3a/2} {te + 1n} {v3b/2})
v3n   v3ns  vcms  pwl(0 0 {td} 0 {td + 1n} {-v3a/2} {te} {-v3a/2} {te + 1n} {-v3b/2})
vrp   vrps  vcms  {vrf/2}
vrn   vrns  vcms  {-vrf/2}
rip   ips   inp   500
rin   ins   inn   500
r2p   v2ps  v2p   500
r2n   v2ns  v2n   500
r3p   v3ps  v3p   500
r3n   v3ns  v3n   500
rrp   vrps  vrefp 200
rrn   vrns  vrefn 200

* test step from period 28, reset never. clkgen registers step at the edge
* after it rises, so the first test transfer is in the next phase 1.
vstp  stps  vss   pwl(0 0 {t0 + 28*tp} 0 {t0 + 28*tp + 1n} {vdd})
vstb  stbs  vss   pwl(0 0 2u {vdd} {t0 + 28*tp} {vdd} {t0 + 28*tp + 1n} 0)
rstp  stps  step  500
rstb  stbs  stepb 500
vrst  rst   vss   0
vrsb  rstb  vss   pwl(0 0 2u {vdd})

* integrator 1
xi1   inp inn v2p v2n v3p v3n vrefp vrefn v1p v1n vcm vcmi
+     vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e t1 t1b t2 t2b t1e t2e
+     rst rstb step stepb vdd vss integ1_top

* V1 loads: integrator 2's sampling branch, integrator 3's feedthrough, test multiplexer
x12p  v1n  b12p t12p vcmi vcm vcmi p2 p2b p1 p1b p1e p2e vdd vss branch
x12n  v1p  b12n t12n vcmi vcm vcmi p2 p2b p1 p1b p1e p2e vdd vss branch
xc12p t12p b12p cap_cmim w=25.765u l=25.765u
xc12n t12n b12n cap_cmim w=25.765u l=25.765u
xf3p  vcmi v1n  cap_cmim w=13.480u l=13.480u
xf3n  vcmi v1p  cap_cmim w=13.480u l=13.480u
xmux  vss vss vss v1p v1n vcm vcm vcm vcm vcm atp atn vdd vss   testmux
catp  atp   vss   10p
catn  atn   vss   10p

* At tt, reltol 1e-3 moved every branch's error by at most 0.0016 % against
* 1e-4 (worst branch 0.0359 % against 0.0343 %) and took 233 s of CPU
* against 436 s, so the row still resolves 0.05 %.
.options method=gear reltol=1e-3 num_threads=1
.save v(p1e) v(p2e) v(v1p) v(v1n) v(inp) v(inn) v(v2p) v(v2n) v(v3p) v(v3n)
+ v(vrefp) v(vrefn) v(step)
.control
tran 2n 12.1u 0 2n uic
wrdata integ1_step.txt v(p1e) v(p2e) v(v1p)-v(v1n) v(inp)-v(inn) v(v2p)-v(v2n)
+ v(v3p)-v(v3n) v(vrefp)-v(vrefn) v(step)
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
