* response: two tones through the whole ladder
* ============================================================================
* response.sp  -  gain at 100 kHz, attenuation at 600 kHz, power
* ============================================================================
* Tones of 0.2 Vppd each start at the end of the 2 us supply ramp. The
* output is read 3 ns before every fall of the early phase 1 over 22 us to
* 32 us, one period of 100 kHz and six of 600 kHz, so both tones fall on
* exact bins, and again in the middle of each following phase 2. The run
* goes on to 32.25 us so that the last phase 2 ends inside it.

.include $ROOT/spice/levels.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/idle.sp

.param tone1 = 0.05 tone2 = 0.05

* input tones, each side through 500 ohm
vip1  ip1  vss   pwl(0 0 2u {vdd/2})
vip2  ip2  ip1   sin(0 {tone1}  100k 2u)
vip3  ips  ip2   sin(0 {tone2}  600k 2u)
vin1  in1  vss   pwl(0 0 2u {vdd/2})
vin2  in2  in1   sin(0 {-tone1} 100k 2u)
vin3  ins  in2   sin(0 {-tone2} 600k 2u)
rip   ips  inp   500
rin   ins  inn   500

* reltol 1e-3 moves the 100 kHz gain by 0.006 dB against 1e-4 at tt and
* halves the run time.
.options method=gear reltol=1e-3 num_threads=1
.save v(outp) v(outn) v(ips) v(ins) v(xl.p1e) v(xl.p2) v(vdd) i(vdd)
.control
tran 5n 32.25u 0 5n uic
meas tran idd avg i(vdd) from=22u to=32u
let supply_mw = -idd * v(vdd)[length(v(vdd)) - 1] * 1e3
print supply_mw
wrdata response.txt v(outp)-v(outn) v(ips)-v(ins) v(xl.p1e) v(xl.p2)
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
