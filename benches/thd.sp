* thd: full-scale 50 kHz tone through the whole ladder
* ============================================================================
* thd.sp  -  distortion of a 0.6 Vppd tone at 50 kHz
* ============================================================================
* The tone starts at the end of the supply ramp. After 10 us of settling two
* coherent periods (160 clock-rate samples) are read 3 ns before each fall
* of the early phase 1.

.include $ROOT/spice/levels.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/idle.sp

.param tone = 0.15

* input tone, each side through 500 ohm
vip1  ip1  vss   pwl(0 0 2u {vdd/2})
vip2  ips  ip1   sin(0 {tone}  50k 2u)
vin1  in1  vss   pwl(0 0 2u {vdd/2})
vin2  ins  in1   sin(0 {-tone} 50k 2u)
rip   ips  inp   500
rin   ins  inn   500

* reltol 1e-3 halves the run time; at tt and 1e-4 the figure was -83.5 dBc.
.options method=gear reltol=1e-3 num_threads=1
.save v(outp) v(outn) v(ips) v(ins) v(xl.p1e) v(xl.p2)
.control
tran 5n 52.25u 0 5n uic
wrdata thd.txt v(outp)-v(outn) v(ips)-v(ins) v(xl.p1e) v(xl.p2)
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
