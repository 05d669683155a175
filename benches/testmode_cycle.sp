* ============================================================================
* testmode_cycle.sp  -  one test cycle around the ladder
* ============================================================================
* test is high from 3.125 us to 22.375 us: 4 clocks of reset, 64 of charge
* step, the stop near 20.25 us and the read 2 us later. The charge step
* starts 2.25 us after the supply ramp, after the start-up of the bias.
* Controls change half a clock away from the rising edges. tsel is set by
* the deck's parameters sel0 and sel1 (0 or 1). The test pins start at 0 V
* and carry the tester's 10 pF and 10 Mohm.

* inputs at the common mode through 500 ohm
rip   vcms  inp   500
rin   vcms  inn   500

* tester
ratp  atp   vss   10meg
ratn  atn   vss   10meg

* sequencer and its controls
xseq  clk rst_n test tsel0 tsel1 rst_int step_en hold mux_en msel0 msel1 vdd vss seq_io
vrstn rsts  vss   pwl(0 0 2.625u 0 2.626u {vdd})
vtest tsts  vss   pwl(0 0 3.125u 0 3.126u {vdd} 22.375u {vdd} 22.376u 0)
vts0  ts0s  vss   pwl(0 0 2u {sel0 * vdd})
vts1  ts1s  vss   pwl(0 0 2u {sel1 * vdd})
rrstn rsts  rst_n 500
rtest tsts  test  500
rts0  ts0s  tsel0 500
rts1  ts1s  tsel1 500
