* ============================================================================
* fixture.sp  -  bench sources and loads around the ladder
* ============================================================================
* Supply and references ramp over 2 us; the clock starts at the ramp's end.
* Each source reaches the ladder through its bench impedance.

* supply and references
vdd   vdd   0     pwl(0 0 2u {vdd})
vss   vss   0     0
vcms  vcms  vss   pwl(0 0 2u {vdd/2})
rvcm  vcms  vcm   200
iref  vdd   iref  pwl(0 0 2u 10u)
rref  iref  vss   100meg
vrps  vrps  vss   pwl(0 0 2u {vdd/2 + 0.2})
vrns  vrns  vss   pwl(0 0 2u {vdd/2 - 0.2})
rrp   vrps  vrefp 200
rrn   vrns  vrefn 200

* clock, 4 MHz
vclk  clks  vss   pulse(0 {vdd} 2u 1n 1n 124n 250n)
rclk  clks  clk   50

* filter and its loads
xl    inp inn outp outn vcm iref clk vrefp vrefn atp atn
+     rst_int step_en hold mux_en msel0 msel1 vdd vss ladder
colp  outp  vss   0.5p
coln  outn  vss   0.5p
catp  atp   vss   10p
catn  atn   vss   10p
