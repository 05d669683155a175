.. ============================================================================
.. design_notes.rst  -  design failures met, with cause and fix
.. ============================================================================

Design notes
============

Each failure met while designing the first cut is noted below with its
cause and its fix. Figures are from schematic runs of ``signoff sim`` at
the corner named.

1 Circuit
---------

1.1 Termination split missed the ripple
   Cause: a split of each termination between the present and the previous
   output, equal for both ends, gave 0.16 dB of ripple at 34.4 dB.
   Fix: the source termination samples integrator 1's previous output, the
   load termination integrator 3's present output, and both are scaled in
   the z-domain fit (0.9718 and 1.0099 of a branch), giving 0.1003 dB and
   34.32 dB.

1.2 Plain folded cascode short of gain at ss_cold
   Cause: the LV NMOS cascode's gm ro is only 20 to 40 at 0.2 V across it,
   so the output resistance stayed low and the gain at the ends of the
   output range was about 57 dB against 60 dB.
   Fix: each NMOS cascode has a local gain booster that holds its folding
   node at vbnc; the least gain over the range is 67 dB at ss_cold.

1.3 Booster input in triode
   Cause: the booster's sense device sat 50 mV under its tail node.
   Fix: cascodes of 1 um length and a narrower booster pair raised the
   booster gain from 11 to 17.

1.4 Slow vcmi at start-up
   Cause: vcmi came straight from a resistor and replica branch of about
   60 kohm, and the sampling capacitors gave it a 2 us tail, so start-up
   took 4.4 us at ss_cold.
   Fix: a level shift and source follower drive vcmi, and start-up takes
   1.9 us in the block bench.

1.5 Top-plate switch weak at ff_hot
   Cause: vcmi rises to 0.75 V at ff_hot, which leaves the NMOS top-plate
   switch less gate drive than at ss_cold; sized at ss_cold it had 6.7 kohm.
   Fix: 2.2 um width; the worst case is 4.4 kohm at ff_hot.

1.6 Non-overlap too short at ff and -20 C
   Cause: the long-channel delay chains are fastest cold, and the first cut
   gave 3.1 ns of non-overlap there.
   Fix: 1.4 um chain length; at least 4.1 ns over the corners run.

1.7 Sequencer register set on reset
   Cause: synthesis re-encoded the state machine with one flip-flop that
   was set on reset.
   Fix: the state register keeps its binary encoding, so every flip-flop
   clears on reset.

1.8 Integrator 2's common mode read on the phase edge
   Cause: the start-up bench read each output common mode on the falling
   edge of phase 1 and against its own final value. A short bench of the
   three common modes over one period (tt, ss_cold and ff_hot, 8 us from the
   ramp, schematic) showed that every integrator sits 2 to 3 mV above vcm in
   its hold phase and up to 12 mV above it in its integrating phase at
   ff_hot, and steps between the two when its phases change. On the phase 1
   edge integrator 2 is already on its way to its integrating level, so the
   bench read 17 to 21 mV.
   Fix: the bench reads every common mode against vcm 3 ns before each
   early phase falls, where the next stage samples it, and prints each
   integrator's static error. The circuit was not changed, since the error
   at the sampling instant stays under 12 mV at the three corners.

1.9 Amplifier bench fell back to a transient operating point
   Cause: the DC sweep that finds the ends of the output range started at
   -2 mV of input, with the output at a rail, and at ss_cold neither gmin
   nor source stepping converged there.
   Fix: two sweeps start from the balanced point and go outwards, node sets
   start Newton at mid-supply, and the bench now fails if any operating
   point takes the fallback. A 20 us transient from the operating point
   moves no measured node by more than 0.0001 mV at ss_cold.

1.10 Cascode headroom under its budget when hot at low supply
   Cause: at 1.08 V each side of the output stack has 0.36 V at the end of
   the output range. At 85 C the sink and its NMOS cascode need 0.18 V and
   0.16 V of it to saturate, and the top source and its PMOS cascode
   0.17 V and 0.16 V, so no split leaves 50 mV on both devices. The first
   cut also set vbnc and the top-source drop as a unit current times an
   rppd resistor, near 0.19 V everywhere, so the drops neither followed the
   range as vdd moved nor held over the resistor corners.

   Fix: vbnc and the top-source drop are fixed fractions of vdd (0.187 and
   0.176), taken from one rppd string across the supply in bias_casc. The
   best drops rise by about 0.25 V per volt of supply and a string gives
   0.18, so the fractions favour 1.08 V. Three versions were run:

   1. The string's upper tap fed the vbpc replica diode, and a vbp mirror
      supplied the diode's current. The mirror and the diode's sink differ
      by 6 % through their drain voltages, which moved the tap 38 mV at tt.
   2. A diode-loaded NMOS pair on one unit of tail current and a pass
      device hold the diode's source at the tap, with the string in rhigh.
      At ss_bcs_cold the operating points took the transient fallback and
      the range search found no result.
   3. The same loop with the string in rppd, which converges as the first
      cut did. This version is kept. A pair on half a unit, tried to save
      1.6 uA, left 6.6 mV of offset at the tap and two fallbacks at
      ss_bcs_cold.

   The following table gives the least saturation margin of ota_loop
   (schematic). The first cut and versions 1 and 2 ran the bench deck of
   2026-12-23 with the trial netlist in place of bias_casc. Version 3 is
   the current bench, ``signoff sim sweeps/crossings.toml ota_loop
   --corner C`` on commit 6bf20a1, which servos the CMFB's control to the
   common mode that the clocked loop reaches at the corner and feeds iref
   from 10 uA with 100 Mohm to vss.

   .. list-table::
      :header-rows: 1

      * - corner or crossing
        - first cut (mV)
        - version 1 (mV)
        - version 2 (mV)
        - version 3 (mV)
        - version 3 gain (dB)
      * - tt
        - 41.2
        - 18.3
        - 55.6
        - 58.1
        - 69.0
      * - ss_cold
        - 53.9
        - 4.0
        - 53.2
        - 55.1
        - 67.6
      * - ff_hot
        - 9.0
        - 31.1
        - 53.0
        - 56.2
        - 69.8
      * - ff, 1.32 V, -20 C
        - 54.1
        - 56.6
        - 93.7
        - 96.3
        - 71.7
      * - ss, 1.08 V, 85 C
        - -4.4
        - -21.6
        - 13.2
        - 15.4
        - 62.3
      * - ff, 1.08 V, 85 C
        - -3.4
        - -7.5
        - 12.4
        - 14.9
        - 62.4
      * - ff_wcs_hot
        - 51.8
        - 18.2
        - 53.3
        - 56.7
        - 69.7
      * - ss_bcs_cold
        - 23.6
        - 19.7
        - no result
        - 55.2
        - 67.7

   At 1.08 V and 85 C the margin is within 3 mV of the best split, and it
   does not bind, because the gain at the range ends stays 2.3 dB above the
   60 dB that the budget protects. The plan sets the budget at ss_cold
   (Architecture, section 3.1), where it holds. Cascodes four times wider,
   in a scratch netlist, lower their Vdsat by 20 mV and raise that gain to
   66.8 dB, but the sinks stay at 0.18 V and the margin at 17 mV. The
   string draws about 1.1 uA and the loop one unit, so bias_casc takes
   42.7 uA at tt from the 10 uA reference. The amplifier's phase margins
   moved by under 2 degrees, and those of the loop bench at tt by under
   0.3 degrees.


1.11 Integrator 2 short of phase margin in the hold
   Cause: in the hold every switch is open, so the amplifiers lose the
   phase lead of the branch switches' resistance. The loop bench's hold
   case without damping gave integrator 2 49.1 degrees at tt.

   Fix: hold_damp puts 0.5 pF to vcm through a transmission gate on each
   output, closed only while clkgen holds the phases (hd). The worst hold
   margin is 57.8 degrees at ff, 1.32 V, -20 C and 61.8 degrees at tt
   (loop bench, schematic hold_damp with the extracted integrator 1, runs
   of the branch that added it). 1 pF gave 66.8 degrees but kicks each
   output twice as hard when the hold starts. From 100 ns after the stop
   every held output stays within 0.0006 % of its level at tt and within
   0.0005 % at ff, 1.32 V, -20 C (testmode bench, figure
   held_settle_max_pct, 2026-12-24, schematic hold_damp with the
   extracted integrator 1).

1.12 Bias servo rang against open amplifiers
   Cause: with the three amplifiers left open as its load, the bias servo
   showed 13.8 degrees, because the PMOS cascodes' Miller capacitance into
   floating outputs gave vbpc a resonant load near 1.8 MHz. That load is
   not the circuit's.

   Fix: the bias bench loads the servo with each amplifier closed as an
   integrator in its integrating phase. It then has 108 degrees at every
   corner with 22 to 25 dB of loop gain (bias bench, schematic).

1.13 Top-plate switch over 5 kohm at ff_hot with a 10 uA reference
   Cause: once every bench fed iref from a 10 uA source with 100 Mohm to
   vss, instead of 10 uA beside 1 Mohm from vdd (about 0.7 uA more), RD
   carried less current and dropped less, so vcmi rose from 0.747 to
   0.771 V at ff_hot and sw_n read 5.46 kohm at vcmi + 0.1 V against
   5 kohm (switch_ron_n in the CI run on 6f0a987).

   Fix: RD goes from 0.5/192 to 0.5/205, which gives back its drop, 0.23 to
   0.28 V of tail headroom, at 10 uA. vcmi is 0.758 V at ff_hot and sw_n
   reads 4.76 kohm there, 3.67 kohm at tt and 3.26 kohm at ss_cold (ron
   bench, schematic bias_casc, 2026-12-24).

1.14 Boosters slower than integrator 2's loop
   Cause: the booster row asks each cascode booster to cross over at 1.5
   times its amplifier's main crossover. In the CI run on ecc47e6 the
   boosters cross over at 32.5 to 38.7 MHz (booster bench, Tian probe at
   each cascode gate, main loop closed), which is 1.11 to 1.33 times
   integrator 1's main crossover but 0.43 to 0.50 times integrator 2's
   (66 to 90 MHz), whose small capacitors give it the highest feedback
   factor. Each booster's gm of about 38 uS drives the 0.21 pF gate of a
   45/1 NMOS cascode.
   Attempts, each a scratch run of ``signoff sim signoff/ladder.toml
   booster --corner ss_cold`` on 2026-12-24, with ota_fc's schematic in
   integrators 2 and 3 and the same devices resized in integrator 1's
   extracted netlist; figures for integrator 2, the worst:
   (0) as drawn, schematic ota_fc: booster 46 MHz, main crossover 88 MHz,
   ratio 0.52, booster margin 61 degrees;
   (1) every booster device four times as wide, four times the current:
   booster 151 MHz, main 149 MHz, ratio 1.01, margin -19 degrees
   (integrator 1: 118 MHz and 10 degrees);
   (2) the NMOS cascode at L = 0.5 um, which halves its gate: booster
   71 MHz, main 109 MHz, ratio 0.65, margin 50 degrees;
   (3) both, with twice the booster current: booster 130 MHz, main
   152 MHz, ratio 0.85, margin 23 degrees.
   Integrator 2's measured crossover rises with the booster's speed, since
   the booster also lifts the fold node's pole that pulls the main loop's
   gain down near 90 MHz, and the booster's own margin falls below 55
   degrees as its crossover nears that pole, long before the ratio
   reaches 1.5. With this booster (a single-stage differential pair with
   a mirror load on each cascode gate) the row is out of reach; meeting it
   would need a compensated booster or a different split of the
   amplifier's poles, which the drawn ota_fc does not have. The row stays
   open, missed at 0.431 (ss_cold), with the drawn sizes kept, since every
   attempt broke the booster's margin, which the booster_pm row guards.

2 Benches
---------

2.1 Subcircuit parameter among the nodes
   Cause: the branch subcircuit declared its parameter before its supply
   nodes, and ngspice stopped on every instance.
   Fix: parameters follow the nodes.

2.2 A 32 us run lost to an unsaved vector
   Cause: the response deck computed power from v(vdd), which was not in
   its save list, and the control block stopped before writing its data.
   Fix: every vector that the control block uses is saved.

2.3 Time step held at the print step
   Cause: ngspice limits the step to the print step, and a 1 ns print step
   with a 1 ns limit took 16.5 minutes for 32 us at tt.
   Fix: print step and step limit of 5 ns in the whole-filter benches.

2.4 Run time printed to standard error
   Cause: ngspice's rusage prints to standard error, which the run log does
   not keep.
   Fix: the deck calls ``benches/cpu_time.py``, which reads the CPU time of
   the ngspice process from /proc and prints it as a figure.

2.5 Co-simulation edges missed between time points
   Cause: the bridges see an edge only at an analog time point; with 25 ns
   steps the outputs arrived 6.8 ns late, and with 100 ns steps the count
   was wrong.
   Fix: steps of at most 5 ns in every deck that runs the sequencer.

2.6 Settling read across the switching kick
   Cause: an integrator's output moves by up to 0.4 mV for a few
   nanoseconds when the branch switches open at the end of a phase, and a
   read at the phase edge took that kick for a settling error of 1.7 %.
   Fix: the settle bench reads each output 3 ns before the early phase
   falls, at the end of its own phase and of the hold phase.

2.7 Test pin released before the read
   Cause: the first testmode deck held test high for 19 us, but the read
   comes 2 us after the stop, which is 17 us and one clock after test is
   sampled, so the sequencer released the pins 0.1 us before the read.
   Fix: test stays high for 19.25 us in each cycle.

2.8 Runs cut by the 30 minute limit
   Cause: at reltol 1e-4 the thd and testmode runs need 25 to 35 minutes
   of CPU each, and the first whole sign-off run stopped them at 30.
   Fix: reltol 1e-3 in the long benches and a 60 minute limit for thd and
   testmode; the thd figure at tt was -83.5 dBc at 1e-4.

2.9 Parameter of a parameter lost on reset
   Cause: the start-up deck set its second run with
   ``alterparam cmc0 = {vdd}``, which ngspice wrote back as a parameter
   naming vdd before vdd was defined, and the run stopped.
   Fix: the deck alters a plain share (0 or 1) that the initial condition
   multiplies by vdd.

2.10 Bench DC paths moved the virtual grounds
   Cause: in the amplifier's block bench, gate leakage of 10 to 20 pA
   through the 1 Gohm DC paths shifted the virtual grounds by 10 to 20 mV,
   and leakage at the CMFB node left a 20 mV common-mode error at ff_hot.
   Fix: the CMFB node's DC servo has a gain of 100; 1 Gohm stays, since a
   larger resistor would move the virtual grounds further.

2.11 Offset read later than it needs
   Cause: the offset bench read the output 8 us after the supply ramp. On
   two mismatch samples of the extracted filter at tt the reading moved by
   at most 0.06 mV between 5 and 8 us after the ramp, against 25 mV of
   limit, and the 60 samples of each run were a large share of CI's time.
   Fix: the output is read 5 us after the ramp and the run stops at 7.1 us.

2.12 Test mode lost the loaded branch on the schematic
   Cause: with integ1_top from its schematic, the command deck's netlist
   defined branch_sw, so the level file that also defined the loaded branch
   of integrators 2 and 3 was left out and every run stopped.
   Fix: branch_sw has a level file of its own, and a test covers the case.

2.13 Top-plate switch judged at a modelled vcmi
   Cause: the ron bench placed vcmi on a line through 0.35 V at 1.08 V and
   0.75 V at 1.32 V, fitted to ss_cold and ff_hot of an earlier bias. The
   line ignores temperature, and the string-referenced bias_casc gives
   0.383 V at ss_cold and 0.695 V at ff, 1.32 V, -20 C, so sw_n was judged
   67 mV too low at ss_cold and 55 mV too high at that crossing, where it
   read 5467 ohm at 0.85 V.
   Fix: the bench reads vcmi from bias_casc at each corner and judges sw_n
   from 50 mV below to 100 mV above it; an ideal switch starts the top
   plate on the same level. The highest reading over the corners and
   crossings is 4627 ohm at ff, 1.08 V, 85 C. Its operating point at
   ss_cold then took the transient fallback, because the sampled bottom
   plate floats while its switch is off; 1 Tohm to its starting level
   gives it a DC path.

2.14 Settling read inside the early phase's kick
   Cause: the settle bench read each output 3 ns before its phase fell,
   not before the early phase as note 2.6 intends. At ss, 1.08 V and 85 C
   the early phases lead by 3.45 ns, against 1.73 to 2.84 ns elsewhere, so
   both reads landed inside the kick of the opening top-plate switches. On
   integrator 2 the kick at the end of its own phase and the one at the end
   of the hold phase have opposite signs and grow with the output, and its
   largest step (87.7 mV, ending at 216 mV) read 0.052 % against 0.05 %.
   Read 3 ns before the early phase, the output moves by 0.3 uV in the hold
   phase. On integrator 1 the two kicks cancelled instead and hid a real
   move of 35 uV on 178 mV (0.020 %) on the schematic.
   Fix: the bench saves p1e and p2e and takes each read 3 ns before the
   matching early phase falls; its test puts a kick after each early edge.
   The circuit is unchanged, and a shorter early lead in clkgen was not
   tried, since the lead already spans 1.7 to 3.45 ns against its 1.5 ns
   floor.

   The following table compares the two reads. The bench's figure is from
   the unchanged settle deck, and the early read is from a copy of it that
   also saves p1e and p2e, both run as ``signoff sim ... settle --corner C
   --schematic`` with ``--at`` at the crossings on 2026-12-23.

   .. list-table::
      :header-rows: 1

      * - corner or crossing
        - early lead (ns)
        - bench's read, worst (%)
        - early read, integrators 1, 2, 3 (%)
      * - tt
        - 2.36
        - 0.0029
        - 0.0008, 0.0012, 0.0030
      * - ss_cold
        - 2.64
        - 0.0019
        - 0.0037, 0.0016, 0.0003
      * - ff_hot
        - 2.30
        - 0.0070
        - 0.0020, 0.0038, 0.0070
      * - ff, 1.32 V, -20 C
        - 1.73
        - 0.0057
        - 0.0015, 0.0025, 0.0057
      * - ss, 1.08 V, 85 C
        - 3.45
        - 0.0522
        - 0.0199, 0.0003, 0.0007
      * - ff, 1.08 V, 85 C
        - 2.84
        - 0.0029
        - 0.0006, 0.0011, 0.0028
      * - ff_wcs_hot
        - 2.30
        - 0.0051
        - 0.0011, 0.0030, 0.0051
      * - ss_bcs_cold
        - 2.65
        - 0.0006
        - 0.0001, 0.0006, 0.0001

2.15 Operating points and a test cycle lost where the ranges cross
   Cause: in the amplifier bench at ss_bcs_cold, the input pair's gate
   leakage of 11 pA flowed through the 1 Gohm returns of the virtual
   grounds. Each gate sat 10.9 mV above vcmi, and as the outputs swung,
   the leakage difference took 18 to 21 uV of the 130 uV input at the
   range ends. The operating points there then depended on the path of
   Newton and gmin stepping. Inputs 0.014 uV apart gave outputs 11 mV
   apart, one point converged to an output of zero, and one needed the transient
   fallback, so the search stopped at 0.376 V. Tighter tolerances made
   most points fall back. In the test mode, the cycle of integrator 2 at
   ff, 1.32 V and -20 C stopped with a timestep too small at 20.503 us, as
   the buffered mux_en crossed its threshold, and ngspice named vcm. Three
   attempts were made on a copy of that deck run to 20.6 us: itl4 raised
   to 100 stopped at the same point, while the trapezoidal method and
   rshunt of 1 Tohm both went through.
   Fix: the virtual grounds of the amplifier bench return through 1 TH
   chokes, which are shorts at DC and opens above 1 Hz, and the search
   stops within 0.1 mV of the range end. Every operating point converges
   without the fallback, and ss_bcs_cold reads 67.2 dB and 53.2 mV. The
   chokes become 1 nH wires for the 20 us transient, because at 1 TH or
   1 MH the L/dt term of the first femtosecond steps swamps the matrix.
   The test-mode decks kept gear and set rshunt to 1 Tohm, which droops a
   held 1 pF by 0.002 % over the cycle. The node left without a DC path
   was not identified. Once the hold damping of note 1.11 was in, the
   three cycles at ff, 1.32 V and -20 C ran through without any shunt
   (testmode bench at that crossing, 2026-12-24, every row met, held
   outputs within 0.0005 % from 100 ns after the stop), so the decks no
   longer set rshunt; the nodes without a DC path by design, the virtual
   grounds and the branch plates in the hold, are listed in the deck.

2.16 Model agreement read on the switching kick
   Cause: the model bench first read the transistors' output at the end of
   phase 1, where the opening switches kick it, and gain_diff_db came to
   -0.064 dB at tt and -0.086 dB at ff_hot against its 0.1 dB limit.
   Fix: the output was read 10 ns before phase 1 ends, and the figure came
   to -0.0037 to -0.0051 dB over the corners. The model bench now reads
   3 ns before the early phase 1 falls, as every other bench does
   (note 2.19).

2.17 Noise of the error model
   Cause: the model put each summing node's noise charge on its own output
   alone, as a step of 1/Ci. A charge at node 1 also moves V3 through the
   feedthrough in the same phase, and at node 3 the load termination takes
   part of it, so to 200 kHz node 1's transfer was 2.31 times too low and
   node 3's 2.38 times too high. The kT/C terms used cap_cmim's typical
   area term at every corner, which cap_bcs lowers by 10 % at ff_hot. The
   OTA noise was folded with a bandwidth from the open-loop unity-gain
   frequency into a typed load of two squares (51.4 MHz at tt) times a
   feedback factor, and the output noise that the next stages sample while
   an OTA holds was left out.
   Fix: each node's drive comes from the period equations with a unit
   charge added to that node's charge equation. cap_cmim's area and
   perimeter terms come from an AC run of two units at the corner. Each
   integrator is simulated around its own copy of ota_fc with the
   netlist's capacitor banks, once in its integrating phase and once in its
   hold phase, and the OTA's input noise is folded through the measured
   transfer to the virtual ground (integrating) and to the output (hold).
   The held outputs reach the summing nodes through ct1 and c12 (V1), c21
   and c23 (V2) and c32 (V3).

   The following table gives the model bench's figures before and after,
   from ``signoff sim signoff/ladder.toml model`` on the extracted
   integrator 1. The loop bench's lowest crossover of the last whole run is
   given beside the closed-loop bandwidths.

   .. list-table::
      :header-rows: 1

      * - figure
        - tt
        - ff_hot
      * - noise estimate, before (uVrms)
        - 75.2
        - 83.6
      * - noise estimate, after (uVrms)
        - 79.3
        - 90.5
      * - kT/C, OTA in its integrating phase, OTA in its hold (uVrms)
        - 59.1, 49.7, 17.9
        - 68.0, 56.2, 20.2
      * - closed-loop bandwidth, integrating phase, integrators 1, 2, 3 (MHz)
        - 20.2, 65.0, 59.0
        - 20.3, 63.9, 57.3
      * - closed-loop bandwidth, hold phase, integrators 1, 2, 3 (MHz)
        - 32.4, 56.2, 54.1
        - 32.6, 55.4, 52.9
      * - loop_crossover, lowest integrator (MHz)
        - 22.5
        - 22.6
      * - cap_cmim area term (fF/um²)
        - 1.500
        - 1.350

   The hold terms add 13 % of the OTA noise variance at both corners, not
   the 48 % that was estimated by hand. One held sample of V1 leaves
   charge through both ct1 and c12, and one of V2 through both c21 and c23,
   and at V3 the two parts partly cancel. Counted as independent sources
   they would add 32 % at tt.

2.18 Model agreement passed with the ideal response
   Cause: at 100 kHz the ideal LDI response lies only +0.007 dB from the
   transistors, so model_agreement passed whether or not the model's terms
   were right.
   Fix: the model bench's tone run carries 100, 190 and 600 kHz at once
   for 16 us from the ramp's end, and the project row model_tones holds the
   model's worst difference from the transistors within 0.05 dB. The
   following table gives the differences from the transistors.

   .. list-table::
      :header-rows: 1

      * - corner
        - model at 100, 190, 600 kHz (dB)
        - ideal response at 100, 190, 600 kHz (dB)
      * - tt
        - -0.0055, -0.0068, +0.0049
        - +0.0056, +0.0088, +0.0371
      * - ff_hot
        - -0.0043, -0.0066, +0.0088
        - +0.0064, +0.0082, +0.0426

   The ideal response also stays within 0.05 dB, by under 0.01 dB at
   600 kHz and ff_hot, so the row separates the model from the ideal
   response only narrowly.

2.19 Gain read inside the output kick
   Cause: the response, thd and offset benches read each output on the
   falling edge of phase 1. The kick bench (``make kick``, tt, 0.1 V
   differential DC input) shows two transients after the early phase 1
   falls. The first starts when phase 1 itself falls, 2.5 ns later, and
   moves V3 by +0.40 mV against its 54.8 mV settled value (0.72 %, or
   +0.063 dB) for about 5 ns. With no input it is under 0.1 mV, so it
   follows the signal. It comes from the bottom-plate transmission gates
   that open onto V3 as phase 1 falls (the load termination samples V3
   through them), since the top-plate switches open on the early phase
   and their charge does not follow the signal. The second starts as
   phase 2 rises and integrator 2's branch joins V3 with its bottom plate
   at vcm, pulling V3 by -10.9 mV and V1 by -16.0 mV. It has decayed to
   under 0.01 mV by the middle of phase 2, where the held output equals
   the settled one within 0.002 mV.
   Fix: every bench that reads an output in clocked operation reads it
   3 ns before that integrator's own early phase falls, and the response
   bench prints the gain in the middle of the following phase 2 as well.

2.20 Held settling read across the multiplexer's kick
   Cause: the test-mode bench judged each held output from 100 ns after
   the stop up to the read, 2 us later, and printed 8.25 % for integrator
   1 at tt. The outputs had settled to within 0.02 mV by 50 ns; what the
   window took in was the kick that the multiplexer's switches give every
   output, routed or not, when mux_en rises some 250 ns after the stop
   (2.4 mV on an unrouted integrator, gone within 200 ns).

   Fix: the window ends where mux_en rises, and the held level is the one
   there; the deck saves mux_en for it.

2.21 Two benches that gave no value in CI
   Cause: in the CI run on 6f0a987 the model bench stopped on an unknown
   subcircuit, since its cell list lacked sg13g2_buf_1 once the idle
   controls reached the ladder through the kit's buffers, and the booster
   bench found no cascode in the redrawn integrator 1, whose extraction
   names the fold node as the cascode's drain rather than its source.

   Fix: the model bench lists the buffer, and the booster bench finds a
   cascode by its gate and its fold node on either diffusion, with a unit
   test of a swapped device.

3 Layout
--------

Each failure below was met while drawing the subcells of integrator 1 and
was found by the kit's KLayout DRC or by LVS in a scratch run.

3.1 Metal1 island on a one-finger switch
   Cause: the unused gate contact of a one-finger device left a Metal1
   island under the minimum area (M1.d).
   Fix: a gate contact on one side only, or a Metal1 pad on every contact.

3.2 Substrate ring too near a gate end
   Cause: the ring's pSD came within 0.30 um of the NMOS gate end that has
   no contact (pSD.j).
   Fix: the ring moved 0.25 um further out.

3.3 Vias between diffusion strips
   Cause: the generator labels only some diffusion strips, so strip
   positions read from its labels put a via between strips (M2.b, M2.d).
   Fix: strips are placed from the gate pitch, l plus 0.38 um.

3.4 Gate strap too near source and drain metal
   Cause: with conn_gates set, the generator's Metal2 gate strap sits
   0.15 um from the source and drain Metal2 (M2.b).
   Fix: viagate 0 everywhere, with the gate via placed by the script.

3.5 Script procedure hid a Magic command
   Cause: a procedure named port replaced Magic's own command, which the
   device generator calls.
   Fix: the procedure is named pin.

3.6 Unnamed cell in writeall
   Cause: writeall force with no cell names also tries to save Magic's
   unnamed start cell and logs an error.
   Fix: the cells to write are named.

3.7 Transmission-gate wells left floating
   Cause: integ1 joined each switch row's well ring to vdd with Metal1
   ending at 1.94 um from the switch's centre, where its bounding box ends,
   but the ring itself lies at 1.63 um, so 22 PMOS bodies had no tap (LVS).
   Fix: the Metal1 reaches the ring's centre line at 1.63 um.

3.8 Amplifier contacts cut short when read from its .mag
   Cause: ota_fc's .mag is saved on a 10 nm grid, so a Metal2 end that its
   own GDS places 0.05 um past a Via1 came back 0.045 um past it when integ1
   read the cell, 80 times (M2.c1 of the kit's maximal deck).
   Fix: integ1 reads the amplifier from its own GDS, kept as written, and
   integ1_top reads integ1 the same way.

3.9 Via pads close together on one track
   Cause: a switch's drop and a capacitor bus riser met the same track
   0.24 um apart, so their Via3 cuts were too close (V3.b) and the pads,
   wider than the 0.3 um track, left notches (M3.b, M4.b).
   Fix: the reset short moved 0.2 um west and every track is drawn as wide
   as its via pads.

3.10 TopMetal1 rails too close
   Cause: the vss and vdd rails were 1.5 um apart, under the 1.64 um of
   TM1.b.
   Fix: the vdd rail moved 0.2 um up.

3.11 Extracted fingers slowed every whole-filter run
   Cause: Magic writes each finger as a device, so the extracted amplifier
   held 238 transistors against 23 in its schematic, and a start-up run took
   2.4 times as long as on the schematic.
   Fix: the ladder simulates the extracted netlist with each transistor's
   fingers merged into one device of ng fingers and with the supply-only
   dummies left out (layout/reduce.py). Every capacitance is kept, and
   signoff matches the netlist against the schematic.

3.12 Integrator 1's output moved while it held, when extracted
   Cause: with the extracted integ1 the settle bench read 0.079 to
   0.111 % against 0.05 % (0.0008 % on the schematic at tt). Removing the
   outputs' coupling, the amplifier's or the CMFB's inner wiring, or the
   extracted junction areas left it unchanged; removing the wiring
   capacitance of the virtual grounds brought it to 0.0010 %. Two effects
   were found in that capacitance. First, xn and xp were not drawn alike
   (45 and 51 fF to vss, 13.2 and 6.0 fF to the test capacitor's top plates
   across the halves), so the common-mode move of the virtual grounds
   between the phases left a differential step of 0.21 mV even with no
   signal. Second, with that step gone (0.009 mV) the figure was still
   0.091 % at tt: each integrating unit coupled about 0.06 fF along each
   edge into the bottom plates of neighbouring input, termination and
   feedback units, whose bottom plates move while integrator 1 holds. That
   came to an effective 4.9 fF across the virtual grounds, or 0.2 mV of
   held output for the 0.6 V input step.
   Fix: in capbank1 the virtual-ground bus lines lie in an xn pair and an
   xp pair, each between two shield lines on the dummy net, and all their
   top-plate tracks start at the westmost of them; the rows below the band
   take mirrored track heights, and the band's tracks all run its full
   width. In integ1 both virtual-ground tracks span the same length between
   two vcmi tracks, and their risers run between two vcmi shields. The
   integrating capacitor's rows now lie together next to the band with the
   test capacitor above them, so only two edges of each half face a moving
   bottom plate. xn and xp differ by under 2 fF on every net, the moving
   bottom plates couple an effective 0.25 fF, and the settle bench reads
   0.0028 % at tt on the extracted integ1 (note 3.13 gives the run).

3.13 Integrator 1 slow at ss, 1.08 V and 85 C when extracted
   Cause: with the bench reading ahead of the early phase (note 2.14), the
   extracted integrator 1 read 0.058 % against 0.05 % at this crossing,
   against 0.020 % for its schematic and 0.023 % for its schematic with
   the amplifier, CMFB and switches extracted. Its loop crossover in
   phase 1 fell from 25.5 MHz to 18.3 MHz once the cell was drawn, and the
   output settled with a time constant near 11 ns. Removing the
   extracted capacitance of the outputs from the loop bench raised the
   crossover to 22.2 MHz, that of the branch plates to 20.5 MHz and that
   of the virtual grounds to 20.0 MHz. Most of the outputs' capacitance
   lies in capbank1: the integrating capacitors' bottom plates to the
   substrate, which is inherent, and 49 fF between outp and outn, which
   counts twice for a differential output.
   Attempts, each run as ``signoff sim sweeps/crossings.toml settle
   --corner ss_cold --at vdd=1.08 --at temp=85`` on 2026-12-23:
   (1) the integrating capacitors' output lines at the two ends of the
   east bus, a shield between the virtual-ground pairs and Metal4 tracks
   3 um apart: 0.0553 %; (2) every bus line cut to run from its lowest
   track up, and the virtual grounds' tracks made equally long: 0.0527 %;
   (3) the bottom-plate tracks on Metal3 under the array, so that a track
   under the other half's plates stays further from them: outp to outn
   27.5 fF in capbank1, crossover 19.0 MHz, 0.0490 %.
   Fix: the third attempt is kept. The crossing is met with 2 % to spare,
   and the sign-off corners read 0.0028 % (tt), 0.0079 % (ss_cold) and
   0.0035 % (ff_hot) in the same set of runs. A larger margin needs a
   faster amplifier or less capacitance across the outputs inside the
   array.

3.14 Planted unit swap refused by the array's own check
   Cause: the first layout fault was a patch to capbank1's script that
   wired the input capacitor's unit nearest the band, in each quadrant,
   into the integrating capacitor. Each half of the input branch then had
   eight units instead of ten, which capbank1_ratio_geometry was meant to
   catch at 20 %. The script counts every capacitor's units against the
   unit table before it draws, so the patched copy stopped without a GDS
   and the fault never reached the row that it was written for.
   Fix: the patch was withdrawn. The layout fault is now a wiring slip in
   integrator 1's script that no count can see, the feedthrough's bottom
   plates joined to the wrong halves of V3, and integ1_charge_transfer
   catches it at every corner.

3.15 Mirrored halves coupled the virtual grounds
   Cause: with the p and n quadrants as mirror images and every TopMetal2
   track entering from the west, the n tracks crossed the p half's plates
   in every row and ran 2.1 um beside the p integrating capacitor's
   tracks, which gave 83 fF from xp to xn in integ1_top.

   Fix: each half has its own quadrant order, with the integrating
   capacitors in separate rows and a source-termination row between them.
   Each integrating row faces a branch row whose other half faces the
   other integrating capacitor, and the band keeps xn's tracks above its
   centre and xp's below. Extracted xp to xn is 15.3 fF. The feedthrough's
   unit and rectangle of each half now sit on opposite sides of the
   centre, at distances in the inverse ratio of their areas.

3.16 Via spur against a passing track
   Cause: a TopMetal2 spur from an outer band track onto its rectangle came
   within 0.4 um of another net's track passing the same column (TM2.b),
   and a first spur that did not cover its via left a 1.9 um stub (TM2.a).

   Fix: the band tracks are ordered so that no track passes a rectangle
   that needs a spur, and each spur covers its via.

3.17 Unequal virtual-ground bus lines
   Cause: with the n integrating capacitor reaching row -8, its Metal5 bus
   line grew 44 um longer than the p one, and xp had 12 fF more to vss.

   Fix: both integrating capacitors' bus lines run down to the lowest of
   their tracks, which brings the difference to 7 fF.

3.18 Virtual-ground tracks over moving bottom plates
   Cause: after the redraw of note 3.15 the settle bench read 0.063 to
   0.072 % against 0.05 % at tt, ss_cold and ff_hot (CI run on 6f0a987).
   Integrator 1's output moved by +0.12 to +0.135 mV in every hold phase,
   whatever the step, so the move came with the input and not with the
   settling; with its schematic the same bench read 0.0006 %. In the
   turned rows of that array each integrating capacitor's TopMetal2 tracks
   crossed the other half's input, coupling and test rows, which gave xp
   0.50 fF to bin_p and 0.51 fF to b21_p, and xn the same to bin_n and
   b21_n. Those bottom plates move by the input and by V2 as the hold
   starts, and the two halves' charges add in the difference. In scratch
   runs at tt, making every pair of xp and xn couplings equal left
   0.070 %, and removing the 13 couplings between the virtual grounds and
   the branches' bottom plates gave 0.0027 %.

   Fix: capbank1's rows are given whole. A row that holds an integrating
   capacitor holds only that half's integrating units and test units,
   whose plates rest on vcmi and vcm in normal operation, so no
   virtual-ground track crosses a moving plate. Each branch capacitor has
   a row of its own with the p half west and the n half east, and the
   integrating rows lie next to those rows, so that they face both
   halves' bottom plates alike. Extracted: xp to bin_n and bin_p 0.686 and
   0.678 fF, xn to b21_n and b21_p 0.686 and 0.678 fF; xp and xn to vss
   61.7 fF each (72.0 and 65.0 before); xp to xn 13.9 fF (15.3). The
   settle bench reads 0.0087 % at tt (residual -0.012 to -0.016 mV in
   each hold phase). DRC and LVS are clean (signoff run integ1.toml
   --only drc,lvs).
