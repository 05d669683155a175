* startup: supply ramp with the CMFB capacitors at either rail
* ============================================================================
* startup.sp  -  bias and output common mode after the supply ramp
* ============================================================================
* Two runs of 10 us: the CMFB control nodes start at 0 V, then at the final
* supply. Everything else starts discharged.

.include $ROOT/spice/levels.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/idle.sp

.param cmc_share = 0

* inputs at the common mode through 500 ohm
rip   vcms inp  500
rin   vcms inn  500

.ic v(xl.xi1.cm)={cmc_share * vdd} v(xl.cm2)={cmc_share * vdd} v(xl.cm3)={cmc_share * vdd}

* reltol 1e-3 halves the run time; settling is judged to 5 % and 20 mV.
* Each output common mode is read against vcm 3 ns before each early phase
* falls, where the next stage samples it; read on the phase edge itself, it
* catches the step between an integrator's hold and integrating levels.
.options method=gear reltol=1e-3 num_threads=1
.save v(xl.p1e) v(xl.p2e) v(xl.vbp) v(xl.vbpc) v(xl.vbnc) v(xl.vbn) v(xl.vcmi) v(vcm)
+ v(xl.v1p) v(xl.v1n) v(xl.v2p) v(xl.v2n) v(outp) v(outn)
.control
tran 5n 10u 0 5n uic
wrdata startup_low.txt v(xl.p1e) v(xl.p2e) v(xl.vbp) v(xl.vbpc) v(xl.vbnc) v(xl.vbn) v(xl.vcmi)
+ v(vcm) (v(xl.v1p)+v(xl.v1n))/2 (v(xl.v2p)+v(xl.v2n))/2 (v(outp)+v(outn))/2
alterparam cmc_share = 1
reset
tran 5n 10u 0 5n uic
wrdata startup_high.txt v(xl.p1e) v(xl.p2e) v(xl.vbp) v(xl.vbpc) v(xl.vbnc) v(xl.vbn) v(xl.vcmi)
+ v(vcm) (v(xl.v1p)+v(xl.v1n))/2 (v(xl.v2p)+v(xl.v2n))/2 (v(outp)+v(outn))/2
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
