* kick: outputs around the early phase 1 edge, two input levels
* ============================================================================
* kick.sp  -  output movement when the top-plate switches open
* ============================================================================
* A DC input is applied from the ramp's end; the time step near the edges
* is held at 0.5 ns so that the transient after each early phase 1 is
* resolved. The run is repeated with no input, so that the part of the kick
* that follows the signal can be told from the part that does not.

.include $ROOT/spice/levels.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/idle.sp

.param level = 0.05

vip1  ip1  vss   pwl(0 0 2u {vdd/2})
vip2  ips  ip1   pwl(0 0 2u 0 2.01u {level})
vin1  in1  vss   pwl(0 0 2u {vdd/2})
vin2  ins  in1   pwl(0 0 2u 0 2.01u {-level})
rip   ips  inp   500
rin   ins  inn   500

.options method=gear reltol=1e-3 num_threads=1
.save v(outp) v(outn) v(xl.v1p) v(xl.v1n) v(xl.x3p) v(xl.x3n) v(xl.p1e) v(xl.p2)
.control
tran 0.5n 6.5u 0 0.5n uic
wrdata kick_signal.txt v(outp)-v(outn) v(xl.v1p)-v(xl.v1n) v(xl.x3p)-v(xl.x3n) v(xl.p1e) v(xl.p2)
alterparam level = 0
reset
tran 0.5n 6.5u 0 0.5n uic
wrdata kick_zero.txt v(outp)-v(outn) v(xl.v1p)-v(xl.v1n) v(xl.x3p)-v(xl.x3n) v(xl.p1e) v(xl.p2)
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
