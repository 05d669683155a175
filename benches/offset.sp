* offset: zero input, output read 5 us after the ramp
* ============================================================================
* offset.sp  -  untrimmed differential output offset
* ============================================================================

.include $ROOT/spice/levels.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/idle.sp

* inputs at the common mode through 500 ohm
rip   vcms inp  500
rin   vcms inn  500

* reltol 1e-3 halves the run time; the offset is judged to 25 mV.
.options method=gear reltol=1e-3 num_threads=1
.save v(outp) v(outn) v(xl.p1e)
.control
tran 5n 7.1u 0 5n uic
wrdata offset.txt v(outp)-v(outn) v(xl.p1e)
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
