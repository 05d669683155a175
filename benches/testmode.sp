* testmode: charge step, hold and read of each integrator
* ============================================================================
* testmode.sp  -  held levels with the sequencer in co-simulation
* ============================================================================
* One transient runs the test sequence three times, with tsel selecting
* integrators 1, 2 and 3; the Icarus library can start only once a run.
* Each cycle holds test high for 19.25 us: 4 clocks of reset, 64 of charge
* step, the stop, and the read 2 us later.
* Controls change half a clock away from the rising edges. The test pins
* start at 0 V and carry the tester's 10 pF and 10 Mohm.

.include $ROOT/spice/levels.sp
.include $ROOT/spice/seq_io.sp
.include $ROOT/benches/fixture.sp

* inputs at the common mode through 500 ohm
rip   vcms  inp   500
rin   vcms  inn   500

* tester
ratp  atp   vss   10meg
ratn  atn   vss   10meg

* sequencer and its controls
xseq  clk rst_n test tsel0 tsel1 rst_int step_en hold mux_en msel0 msel1 vdd vss seq_io
vrstn rsts  vss   pwl(0 0 2.625u 0 2.626u {vdd})
vtest tsts  vss   pwl(0 0 6.125u 0 6.126u {vdd} 25.375u {vdd} 25.376u 0
+                      26.625u 0 26.626u {vdd} 45.875u {vdd} 45.876u 0
+                      47.125u 0 47.126u {vdd} 66.375u {vdd} 66.376u 0)
vts0  ts0s  vss   pwl(0 0 2u {vdd} 26.125u {vdd} 26.126u 0 46.625u 0 46.626u {vdd})
vts1  ts1s  vss   pwl(0 0 26.125u 0 26.126u {vdd})
rrstn rsts  rst_n 500
rtest tsts  test  500
rts0  ts0s  tsel0 500
rts1  ts1s  tsel1 500

* reltol 1e-3 halves the run time; held levels are judged to 3 %.
.options method=gear reltol=1e-3 num_threads=1
.save v(xl.p1) v(xl.p2) v(xl.p1e) v(xl.p2e) v(step_en) v(test) v(atp) v(atn) v(vrefp) v(vrefn)
.control
* bridges see an edge only at an analog time point, so the step stays short
tran 5n 67u 0 5n uic
wrdata testmode.txt v(xl.p1) v(xl.p2) v(xl.p1e) v(xl.p2e) v(step_en) v(test)
+ v(atp)-v(atn) v(vrefp)-v(vrefn)
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
