.. ============================================================================
.. design_review.rst  -  findings of the plan review and their tests
.. ============================================================================

Design review
=============

1 Findings
----------

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported the faults below, each
with its failing case. The fixes are in the plan and in the circuit. The last
column names the test or run that covers each finding; where that run is not
built yet, the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The stopband ignores LDI warping: the unwarped prototype gives
       32.7 dB at 600 kHz once sampled, and ratio rounding alone fails the
       32 dB row.
     - high
     - Prototype synthesized for the prewarped edge ratio 2.902 with
       k = 0.3129, terminations fitted in the z-domain (source termination on
       the previous output, load termination on the present one, both
       scaled), feedthrough capacitors drawn within 0.5 %.
     - ``tests/test_synth.py`` (ripple 0.10 plus or minus 0.02 dB, at least
       34.0 dB, the unwarped prototype failing, drawn capacitors against the
       table); response bench at tt.
   * - 2
     - At ss_cold, plus and minus 0.30 V per side leaves too little
       headroom for the stacked output devices, and scaling nodes up would
       put 1.0 Vppd on integrator 3.
     - high
     - No node is scaled up; the passband gain is -6 dB; the OTA range is
       plus and minus 0.18 V per side with at least 60 dB of gain.
     - ota_loop bench, row ``ota_gain_range`` (gain at the range ends, every
       corner); thd bench at ss_cold.
   * - 3
     - The settling budget left out the feedback factor; integrator 1 at
       20 MHz misses 0.05 % by five times.
     - medium
     - Each integrator's loop crossover must reach 13 MHz in its
       integrating phase at ss_cold with wcs capacitors.
     - loop bench, row ``loop_crossover`` (each integrator's crossover in its
       integrating phase); settle bench, row ``integrator_settling``, read
       ahead of the early phase (design note 2.14) and met by the extracted
       integrator 1 at every corner and at ss, 1.08 V, 85 C after the
       capacitor array was routed again (design notes 3.12 and 3.13).
   * - 4
     - The benches as first planned did not fit 30 minutes of CI.
     - medium
     - Power from the response run, offsets read 5 us after the ramp,
       faults aimed at short benches, 800 us of whole-filter transient,
       extracted transistors with their fingers merged.
     - Every whole-filter bench prints ``cpu_s``; the measured speed, the
       time of the whole ``.ci/run`` and the CPU-minutes of each
       configuration are in the README. The test mode runs its three cycles
       side by side in one command bench.
   * - 5
     - Each held level carries about 3 mV of offset sigma against a 6 mV
       allowance.
     - medium
     - The production procedure runs the sequence twice with vrefp and
       vrefn swapped and judges half the difference.
     - ``make twopass`` (five seeds at tt, both vref polarities), each
       pass and half the difference judged against the error model's
       prediction from the simulated netlist, recorded in Two-pass test
       mode, section 3.
   * - 6
     - Sampling capacitors of 0.5 pF put the in-band noise over budget.
     - medium
     - Unit-resistance branches of 1 pF (at least 0.8 pF).
     - model bench, stretch row ``inband_noise`` at every corner: 83.6 uVrms
       at ff_hot, 75.2 at tt and 68.0 at ss_cold, an estimate from .noise
       and kT/C, against 120 uVrms.
   * - 7
     - The hold transition loses a charge transfer if the last period runs
       without the test charge.
     - high
     - hold rises during the 64th period and is registered by clkgen;
       step_en stays high until test falls.
     - testmode bench, rows ``test_transfers_min``, ``test_transfers_max``
       (exactly 64) and ``test_phases_held`` (none after the stop), every
       corner; clkgen bench, rows ``clock_held`` and ``clock_last_period``.
   * - 8
     - The drained tester load shares charge with an integrator that is
       still clocked.
     - high
     - mux_en rises one clock after the stop; testmux ties the test pins to
       vcm while not selected.
     - testmode bench at every corner with the test pins starting at 0 V
       and the tester load in place, rows ``held_level_int1`` to
       ``held_level_int3``, and row ``test_vg_error`` (each integrator's
       virtual-ground error at the last early-phase edge before the hold,
       over the bound that moves a held level by a tenth of its
       allowance).
   * - 9
     - Minimum-length transmission gates at vcm are below threshold at
       ss_cold.
     - medium
     - Switch sizes from an on-resistance sweep at ss_cold, at most 5 kohm
       over vcm plus and minus 0.18 V.
     - ron bench, rows ``switch_ron_tg`` and ``switch_ron_n`` (every
       corner, sw_n judged around the vcmi that bias_casc gives, design
       note 2.13); settle bench, row ``switch_settling``, with the step
       ending at vcm.
   * - 10
     - A slow start-up eats the settling windows of the benches.
     - medium
     - Bias and output common mode settle within 4 us of the ramp; every
       whole-filter run starts from a ramp with uic.
     - startup bench at every corner, CMFB nodes starting at both rails,
       each output common mode judged against vcm where the next stage
       samples it.

2 Cases from the second review
------------------------------

A second reading of the plan raised the cases below. Each was checked by
the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Case
     - Outcome
     - Test or run
   * - 1
     - After 64 clocks every integrator sits near 0.2 V, so a test mode
       that routes the wrong integrator, or a clock generator that ignores
       hold, still passes the held-level rows.
     - Held for the plan. The tsel codes are now defined (01, 10 and 11
       select integrators 1, 2 and 3; 00 selects none), the testmode bench
       fails unless every phase stays low from the stop to the end of the
       cycle, and testmux is checked on every code with three unequal
       integrator voltages.
     - testmode bench, row ``test_phases_held``; testmux bench, row
       ``testmux_routes``.
   * - 2
     - The phase-margin rows could pass on the schematic although the
       requirement is for the extracted amplifier.
     - Held for the plan. ota_fc, cmfb_sc, the switches and integrator 1
       are drawn, and the ladder's configuration gives each its layout and
       extracted netlist, so both rows are judged on the extracted
       amplifier and CMFB.
     - loop bench, rows ``ota_pm_phase1``, ``ota_pm_phase2`` and
       ``cmfb_pm``, with the extracted integ1 and the extracted ota_fc and
       cmfb_sc in integrators 2 and 3, every corner.

3 Findings on the layout, model and logic plan
-----------------------------------------------

A review of the sections added for the drawn integrator, the model and the
logic raised the findings below. Finding 13's held-level part comes with
the model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - Terminations of 0.9718 and 1.0099 of a branch cannot be whole units;
       the nearest count is off by 2 % or more and LVS would not see it.
     - high
     - Whole units of 99.96 fF and one rectangle of the unit's
       perimeter-to-area ratio for each fractional capacitor, written by
       the synthesis script into ``layout/capunits.csv``, from which the
       layout script of capbank1 draws; the drawn schematic of capbank1
       is checked against the same file.
     - ``tests/test_synth.py`` (units against the table, 0.1 % and 0.5 %
       for the feedthrough); integ1 configuration, rows
       ``capbank1_ratio_geometry`` and ``capbank1_feedthrough_geometry`` on
       the extracted capbank1.
   * - 12
     - The time budget left out runs, and the landing came near 1,000 us.
     - high
     - Every run is budgeted; integ1 runs beside the ladder; the test mode
       runs its three cycles side by side; the offset is read 5 us after
       the ramp; the extracted transistors have their fingers merged. The
       whole run on commit c80be5b took 43.0 minutes, and of the runs
       that print their CPU time none used over 13.2 minutes.
     - The README records the time of ``.ci/run`` and the CPU-minutes of
       each configuration.
   * - 13
     - A command deck that includes the SPICE levels would simulate the
       schematic integ1 under a drawn one.
     - high
     - Command decks include ``$SIGNOFF_NETLIST`` first and then only the
       level files that define no cell in it.
     - ``tests/test_command_decks.py``; ``tests/test_benches.py`` keeps the
       loaded branch of integrators 2 and 3 when integ1_top comes from its
       schematic. The testmode bench predicts each held level with the
       model from its own ``$SIGNOFF_NETLIST`` in its own folder, as does
       each sample of ``make twopass``, and the model bench computes its
       own; rows ``held_level_int1`` to ``held_level_int3``.
   * - 14
     - With a constant level on every input only the weighted sum of the
       branches is seen.
     - medium
     - Each branch steps on a clock of its own, V3 steps for the
       feedthrough, and least squares separates the charges with the
       termination; V1 carries its ladder loads.
     - integ1_step bench on the extracted integ1_top, row
       ``integ1_charge_transfer`` at every corner;
       ``tests/test_integ1_step.py`` recovers known unequal ratios; the
       planted fault ``tests/faults/crossed_feedthrough.patch`` (the
       feedthrough's bottom plates wired to the wrong halves of V3) is
       caught by the row.
   * - 15
     - Drawn as one net, the loop-break pairs would fail LVS and the loop
       bench could not break the extracted loop.
     - medium
     - integ1 keeps the pairs apart; integ1_top holds the three straps and
       is what the ladder uses.
     - ``spice/integ1.sp``, ``layout/integ1.tcl`` and
       ``layout/integ1_top.tcl``; LVS of integ1 and of integ1_top in the
       integ1 configuration, and the loop bench breaking the extracted
       integ1.

4 Findings on the repairs of the landed filter
----------------------------------------------

A reading of the repairs against the landed filter, from the loop-gain
records and CPU logs of a whole run and without new simulation, raised the
findings below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - In the hold every switch is open, so the amplifiers lose the phase
       lead of the switch resistances, and integrator 2 comes to about
       35 to 53 degrees of phase margin.
     - high
     - A damping load on each integrator's output (hold_damp, a capacitor
       to vcm through a transmission gate), closed only while clkgen
       holds the phases (hd), sized for 55 degrees and for each held
       output to settle within 0.1 % within 100 ns of the stop.
     - loop bench, hold case of each integrator with and without the
       test pins' load, row ``ota_pm_hold`` at every corner;
       ``make crossings`` at ff 1.32 V -20 C; testmode bench, figures
       ``held_settle_int1_pct`` to ``held_settle_int3_pct``.
   * - 17
     - A read 10 ns ahead of the early phase 1 lands in integrator 2's
       hold and doubles integrator 1's settling figure.
     - medium
     - Each output is read 3 ns before that integrator's own early phase
       falls, and the test pins 2 us after the stop.
     - ``benches/post_common.py`` read instants with
       ``tests/test_benches.py``; response, thd, offset, model and settle
       benches; the README's table of read instants.
   * - 18
     - With the test phases registered by clkgen, a step_en raised after
       the first step edge gives 63 transfers, and a count of phase-1
       pulses would still say 64.
     - medium
     - The sequencer raises step_en in the last reset clock; the testmode
       bench counts the pulses of the test phase line t1.
     - testmode bench, rows ``test_transfers_min`` and
       ``test_transfers_max`` on t1; logic_bench against the changed
       reference model; row ``gates_bench`` on the synthesized netlist.
   * - 19
     - integ1_step at reltol 1e-4 takes about 35 s of CPU per simulated
       microsecond, and the drawn blocks were not in the time budget.
     - medium
     - integ1_step runs at reltol 1e-3, compared once against 1e-4.
     - The README's comparison of both tolerances and the CPU-minutes of
       each configuration in the CI run.
   * - 20
     - The model's OTA noise leaves out what the next stages sample in
       each amplifier's hold phase.
     - low
     - The model adds each hold-phase term through the same unit-charge
       drives, with each hold bandwidth from an AC run of the closed
       loop in the model bench.
     - model bench at every corner, noise terms printed;
       ``tests/test_model.py``.

5 Coverage of the repairs
-------------------------

The repairs of the landed filter fall into nine groups. The table names the
test or run that covers each point.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Group
     - Point
     - Test or run
   * - 1
     - The kick on the phase-1 edge
     - kick bench (``make kick``, outside CI) and design note 2.19
   * - 1
     - Outputs read 3 ns before the integrator's own early phase falls,
       test pins 2 us after the stop
     - response, thd, offset, model and settle benches through
       ``benches/post_common.py``; ``tests/test_benches.py``
   * - 1
     - Gain read in the middle of the following phase 2
     - response bench, figures ``gain_100k_phase2_db`` and
       ``gain_err_100k_phase2_db``; README and datasheet
   * - 2
     - Hold-state loops with and without the test pins' load
     - loop bench, row ``ota_pm_hold`` at every corner; crossing corner
       ff 1.32 V -20 C in ``make crossings``
   * - 2
     - Held outputs settled within 100 ns of the stop
     - testmode bench, figures ``held_settle_int1_pct`` to
       ``held_settle_int3_pct``
   * - 2
     - Shunts only on the nodes with no DC path by design
     - testmode cycle at ff 1.32 V -20 C run without a shunt; the deck
       lists the nodes with no DC path and sets none (design note 2.15);
       the node behind the old stop was not found
   * - 2
     - Booster loops
     - booster bench, rows ``booster_pm`` and ``booster_ratio``;
       ``booster_ratio`` missed, three recorded attempts in design note
       1.14
   * - 2
     - Bias servo
     - bias bench, row ``bias_servo_pm``
   * - 2
     - Settling tail of integrator 1 at ss 1.08 V 85 C
     - settle bench at crossing corner ss_1v08_85 and its plot in doc/img
   * - 3
     - Test branch on registered test phases, 64 pulses and none after the
       stop
     - clkgen bench; testmode bench, rows ``test_transfers_min``,
       ``test_transfers_max`` and ``test_phases_held``; logic_bench and
       ``tests/cases/seq_quick_tb.sv``
   * - 3
     - Integrator 1 redrawn, clean in DRC and LVS
     - integ1 configuration, DRC and LVS of integ1 and integ1_top, and
       its planted layout fault
   * - 3
     - Feedback factor and crossover of integrator 1 before and after
     - loop bench at tt; README
   * - 4
     - Amplifier bench servoed to the clocked common mode, margins of
       each device
     - ota_loop bench, rows ``ota_sat_margin`` and ``ota_gain_range``;
       ``tests/test_benches.py`` for ``benches/ota_loop_post.py``
   * - 4
     - Reference of 10 uA with 100 Mohm to vss
     - ``tests/test_benches.py`` reads every bench's reference feed
   * - 4
     - Start-up and idle controls through the kit's buffers and 500 ohm
     - startup and idle benches
   * - 5
     - Noise drives from the period equations
     - ``tests/test_model.py`` (node 1's transfer equals the input's over
       cin); model bench
   * - 5
     - cap_cmim at the corner, loads and feedback factors from the
       netlist, hold-phase noise, err_offset_db dropped
     - model bench at every corner; ``tests/test_model.py``
   * - 5
     - Three tones against the ideal response
     - model bench, row ``model_tones``; design note 2.18
   * - 6
     - cf1 in common centroid, virtual grounds coupled by under 20 fF
     - integ1 configuration, rows ``capbank1_ratio_geometry`` and
       ``capbank1_feedthrough_geometry``; extracted coupling in the
       README; ``tests/test_model.py`` for the wire load across the pair
   * - 7
     - Stock make_tracks.tcl and fastroute.tcl
     - flow bench, ``flow/config.mk``
   * - 7
     - Setup and hold slack of the slow and the fast corner
     - flow bench, rows of the flow; ``tests/test_logic.py``
   * - 7
     - Reset test on the synthesized netlist
     - flow bench, row ``gates_reset``
   * - 8
     - Drawn schematics as sources, capbank1 against the table
     - ``tests/test_synth.py``
   * - 8
     - Crossings judged by ``signoff run`` on five declared corners
     - ``make crossings``; ``tests/test_crossings_table.py``; doc/crossings.rst
   * - 8
     - Reasons beside may_fail and as_printed, checks in ``.ci/run``,
       PYTHON_EXE in the Makefile, cascode table of design note 1.10,
       ``make filter`` announcing its run
     - ``.ci/run`` on a clean clone; the Makefile
   * - 8
     - Folders: logic benches in verif/, the flow's runner in flow/
     - ``tests/test_logic.py``, ``tests/test_command_decks.py``
   * - 8
     - The withdrawn unit swap
     - design note 3.14
   * - 9
     - integ1_step at reltol 1e-3 against 1e-4, CI under 60 minutes
     - README, section on run time; the CI runs on ecc47e6 and fa7bfae
       took 64.8 and 66.2 minutes, so the budget stands in the pending
       list (``ci_time``)

6 Findings of the first whole run of the repairs
------------------------------------------------

The first whole run of ``.ci/run`` on the repairs (commit 6f0a987) ended
SIGNOFF FAIL for the ladder. Each failing row was traced with single-bench
runs at one corner and repaired as below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - integrator_settling read 0.063 to 0.072 % at every corner: in the
       redrawn array each integrating capacitor's tracks crossed the other
       half's input, coupling and test rows, so the inputs' bottom plates
       moved charge into the virtual grounds while integrator 1 held.
     - high
     - capbank1's rows given whole: integrating rows hold one half's
       integrating and test units only, each branch has a row with both
       halves (design note 3.18).
     - settle bench at every corner; scratch runs with the couplings
       balanced and removed; DRC and LVS of integ1 and integ1_top.
   * - 22
     - switch_ron_n read 5.46 kohm at ff_hot once the reference lost the
       0.7 uA that its 1 Mohm from vdd had added, since vcmi rose 24 mV.
     - high
     - RD of bias_casc from 0.5/192 to 0.5/205 (design note 1.13).
     - ron bench at every corner.
   * - 23
     - The model bench's tone deck lacked the kit's buffer, and the
       booster bench found no cascode in the extracted integrator 1, so
       model_agreement, model_tones, booster_pm and booster_ratio gave no
       value, and the planted integrator 3 phase slip could not be judged.
     - high
     - The model bench lists sg13g2_buf_1; the booster bench finds a
       cascode by its gate and its fold node on either diffusion (design
       note 2.21).
     - model and booster benches at every corner;
       ``tests/test_booster.py``; the fault ``integ3_phase_slip``.
   * - 24
     - The test-mode bench's held settling (8.25 % for integrator 1 at
       tt) took in the multiplexer's kick as mux_en rose.
     - medium
     - The window ends where mux_en rises (design note 2.20).
     - testmode bench, figures ``held_settle_int1_pct`` to
       ``held_settle_int3_pct``; ``tests/test_benches.py``.
   * - 25
     - Four known-answer tests of the clkgen post script disagreed with
       it, cause not found.
     - low
     - Cause found in the tests' synthetic clock, whose phase 2 ends
       before the registering edge; the cases stay in as listed misses,
       and the same checks on a clock ordered as clkgen's pass.
     - ``tests/test_clkgen.py``; pending row ``clkgen_post_tests``.
   * - 26
     - The datasheet and README gave the start-up time with no supply
       ramp, though the startup bench counts from a 2 us ramp's end.
     - low
     - Both name that ramp.
     - startup bench, row ``startup_time``.
