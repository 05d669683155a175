.. ============================================================================
.. crossings.rst  -  block runs at the crossings of the ranges
.. ============================================================================

Crossings of the ranges
=======================

The crossings are judged by ``make crossings``, which runs ``signoff run``
on ``sweeps/crossings.toml``. That configuration declares the three
crossings of supply and temperature and the two passive corners as corners
of their own, and ``sweeps/crossings_table.py`` prints signoff's figures
and status without judging them. That run has not been made on the
current tree (it costs several hours of CPU), so it stays in the pending
list. The sections below are the record of the earlier block runs with
``signoff sim``, made with ``--at`` on the ladder's corners, on commits
from before the read point, the reference current and the amplifier
bench's servo were changed. They mix runs from before and after integrator
1 was drawn, and none of their figures stands for the current tree.

1 Amplifier bench
-----------------

The amplifier's block bench (ota_loop) was run once at each crossing of
the supply, temperature and process ranges, and at the three sign-off
corners for comparison. Every figure comes from the schematic with the
string-referenced bias_casc, from
``signoff sim signoff/ladder.toml ota_loop --corner C --schematic`` at the
sign-off corners and ``signoff sim sweeps/crossings.toml ota_loop --corner C
--schematic`` with ``--at vdd=V --at temp=T`` where given, run on
2026-12-23 with the virtual grounds returned through chokes (Design notes,
note 2.15). The passive crossings are the corners ff_wcs_hot and
ss_bcs_cold of ``sweeps/crossings.toml``. The saturation margin is the least
of Vds less Vdsat over the sinks, cascodes and top sources at the two ends
of the output range, and every search ended within 0.1 mV of 0.36 V. No
operating point took the transient fallback, and no node moved by more
than 0.0001 mV in the 20 us transient. The following table gives the
results.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain at range ends (dB)
     - saturation margin (mV)
     - phase margin, phase 1 and 2 (deg)
     - CM margin (deg)
     - tail (V)
   * - tt
     - 68.5
     - 55.5
     - 83.8, 74.1
     - 82.0
     - 0.258
   * - ss_cold
     - 67.2
     - 53.2
     - 84.4, 75.6
     - 77.0
     - 0.240
   * - ff_hot
     - 69.2
     - 52.9
     - 83.0, 72.0
     - 82.7
     - 0.270
   * - ff, 1.32 V, -20 C
     - 71.3
     - 93.6
     - 83.0, 71.9
     - 82.2
     - 0.256
   * - ss, 1.08 V, 85 C
     - 61.5
     - 13.1
     - 83.8, 74.8
     - 80.5
     - 0.261
   * - ff, 1.08 V, 85 C
     - 61.6
     - 12.3
     - 82.3, 71.3
     - 81.8
     - 0.243
   * - ff, wcs passives, 1.32 V, 85 C
     - 69.2
     - 53.2
     - 84.1, 74.5
     - 82.8
     - 0.314
   * - ss, bcs passives, 1.08 V, -20 C
     - 67.2
     - 53.2
     - 83.3, 73.2
     - 77.3
     - 0.207

Every crossing keeps 60 dB of gain at the ends of the output range, 55
degrees of phase margin and 150 mV across the tail. The 50 mV saturation
budget of the plan holds at the three sign-off corners and at three
crossings. At 1.08 V and 85 C it cannot hold on either process, because
the sink and its cascode need 0.33 V of the 0.36 V that each side has at
the range end (Design notes, note 1.10), and the gain there stays 1.5 dB
above its budget.

The tail column moved by -3 to +35 mV from the earlier run with 1 Gohm
returns, because the gates now sit at vcmi and no longer carry their
leakage drop across 1 Gohm. The bias bench still returns its gates through
1 Gohm, so its tail_headroom figure can be off by as much. The gain, the
saturation margin and the phase margins moved by at most 0.1 dB, 0.1 mV
and 0.2 degrees at the crossings that searched correctly before.
At ss_bcs_cold one operating point of the old search took the transient
fallback, and the search stopped with 0.376 V of differential output
instead of 0.36 V, which read 47.3 mV and 66.9 dB.

The same bench was run on the extracted ota_fc, cmfb_sc, sw_tg and sw_n
with ``signoff sim signoff/ladder.toml ota_loop --corner C`` on the same
date. Its figures are given in the following table, and each is within
0.2 dB and 0.1 mV of the run before the change.

.. list-table::
   :header-rows: 1

   * - corner
     - gain at range ends (dB)
     - saturation margin (mV)
     - fallbacks
     - move from op (mV)
   * - tt
     - 68.5
     - 55.5
     - 0
     - 0.00001
   * - ss_cold
     - 67.2
     - 53.2
     - 0
     - 0.00003
   * - ff_hot
     - 69.2
     - 52.9
     - 0
     - 0.00002

2 Every bench at the crossings
------------------------------

Every bench of the ladder's configuration was run once at each of the
five crossings, on the schematics with the string-referenced bias_casc.
The figures come from ``make crossings``, run on 2026-12-23, which runs
``signoff sim sweeps/crossings.toml BENCH --corner C --schematic`` for each
bench and crossing. The first three crossings take the corners ff_hot and
ss_cold with ``--at vdd=V --at temp=T``, and the passive crossings are the
corners ff_wcs_hot and ss_bcs_cold. The offset bench runs the nominal
circuit (``--samples 0``), and its 20 mismatch samples stay at the three
sign-off corners. Stopband attenuation and supply power are rows of the
typical corner alone, so their figures are given here for information.

The table is printed by ``sweeps/crossings_table.py --rst``, which reads
each run's log and value table, judges each figure against its row, and
fails a run whose netlists differ from the schematics now built. The
following table gives every judged figure at the five crossings.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff, 1.32 V, -20 C
     - ss, 1.08 V, 85 C
     - ff, 1.08 V, 85 C
     - ff, wcs passives, 1.32 V, 85 C
     - ss, bcs passives, 1.08 V, -20 C
   * - testmode.held_ratio_int1
     - max 1
     - failed
     - failed
     - failed
     - failed
     - failed
   * - testmode.held_ratio_int2
     - max 1
     - failed
     - failed
     - failed
     - failed
     - failed
   * - testmode.held_ratio_int3
     - max 1
     - failed
     - failed
     - failed
     - failed
     - failed
   * - testmode.transfers_min
     - min 64
     - failed
     - failed
     - failed
     - failed
     - failed
   * - testmode.transfers_max
     - max 64
     - failed
     - failed
     - failed
     - failed
     - failed
   * - testmode.pulses_after_stop
     - max 0
     - failed
     - failed
     - failed
     - failed
     - failed
   * - testmode.vg_err_max_ratio
     - max 1
     - failed
     - failed
     - failed
     - failed
     - failed
   * - thd.thd_dbc (dBc)
     - max -55
     - -84.85 met
     - -80.36 met
     - -82.96 met
     - -74.25 met
     - -80.7 met
   * - response.gain_err_100k_db (dB)
     - -0.15 to 0.15
     - 0.08257 met
     - 0.02788 met
     - 0.05633 met
     - 0.06556 met
     - 0.002409 met
   * - response.atten_600k_db (dB)
     - min 32 (tt row)
     - 34.36 met
     - 34.39 met
     - 34.38 met
     - 34.4 met
     - 34.36 met
   * - response.supply_mw (mW)
     - max 1.2 (tt row)
     - 0.9141 met
     - 0.6451 met
     - 0.6916 met
     - 0.9161 met
     - 0.6257 met
   * - offset.vout_diff_mv (mV) nominal
     - -25 to 25
     - 0.001923 met
     - 0.001569 met
     - 0.001787 met
     - 0.001567 met
     - 0.001865 met
   * - startup.settle_us (us)
     - max 5
     - 1.498 met
     - 1.623 met
     - 1.373 met
     - 1.623 met
     - 1.623 met
   * - settle.error_pct (%)
     - max 0.1
     - 0.001781 met
     - 0.001779 met
     - 0.0008253 met
     - 0.0005296 met
     - 0.002094 met
   * - settle.int_error_max_pct (%)
     - max 0.05
     - 0.005682 met
     - 0.0522 missed (read in the kick, section 3)
     - 0.002865 met
     - 0.005064 met
     - 0.0006117 met
   * - loop.pm_phase1_deg (deg)
     - min 55
     - 77.5 met
     - 79.39 met
     - 77.11 met
     - 81.14 met
     - 75.21 met
   * - loop.pm_phase2_deg (deg)
     - min 55
     - 79.66 met
     - 81.33 met
     - 79.56 met
     - 84.23 met
     - 73.97 met
   * - loop.cm_pm_deg (deg)
     - min 55
     - 96.81 met
     - 97.34 met
     - 100.6 met
     - 96.36 met
     - 95.12 met
   * - loop.crossover_min_mhz (MHz)
     - min 13
     - 38.96 met
     - 25.97 met
     - 30.42 met
     - 24.37 met
     - 52.67 met
   * - ota_loop.gain_min_db (dB)
     - min 60
     - 71.28 met
     - 61.57 met
     - 61.52 met
     - 69.16 met
     - 66.88 met
   * - ota_loop.op_fallbacks
     - max 0
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 1 missed
   * - ota_loop.op_tran_diff_mv (mV)
     - max 1
     - 0.0006524 met
     - 2.78e-05 met
     - 7.82e-05 met
     - 4.018e-05 met
     - 0.0004646 met
   * - bias.tail_sd_v (V)
     - min 0.15
     - 0.2255 met
     - 0.2492 met
     - 0.2081 met
     - 0.3053 met
     - 0.196 met
   * - ron.ron_tg_max_ohm (ohm)
     - max 5000
     - 824.9 met
     - 2780 met
     - 1370 met
     - 889 met
     - 4040 met
   * - ron.ron_n_max_ohm (ohm), vcmi from bias_casc
     - max 5000
     - 3113 met
     - 4232 met
     - 4627 met
     - 3147 met
     - 4497 met
   * - clkgen.nonoverlap_ns (ns)
     - min 3
     - 4.057 met
     - 8.273 met
     - 6.683 met
     - 5.369 met
     - 6.473 met
   * - clkgen.early_lead_min_ns (ns)
     - min 1.5
     - 1.699 met
     - 3.403 met
     - 2.796 met
     - 2.263 met
     - 2.612 met
   * - clkgen.early_lead_max_ns (ns)
     - max 4
     - 1.709 met
     - 3.421 met
     - 2.813 met
     - 2.277 met
     - 2.625 met
   * - clkgen.edge_max_ns (ns)
     - max 1
     - 0.264 met
     - 0.573 met
     - 0.402 met
     - 0.306 met
     - 0.536 met
   * - clkgen.phase_min_ns (ns)
     - min 105
     - 119 met
     - 112.8 met
     - 115.1 met
     - 117 met
     - 115.4 met
   * - clkgen.pulses_after_hold
     - max 0
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - clkgen.last_period_complete
     - min 1
     - 1 met
     - 1 met
     - 1 met
     - 1 met
     - 1 met
   * - clkgen.runt_count
     - max 0
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - testmux.wrong_routes
     - max 0
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - testmux.settle_err_pct (%)
     - max 0.1
     - 0.01182 met
     - 0.02868 met
     - 0.01781 met
     - 0.01359 met
     - 0.03376 met

3 Misses and failed runs
------------------------

Three figures missed their rows in that run, and the test-mode bench was
run again on the drawn cells (section 4).

The settling of integrator 2 at ss, 1.08 V and 85 C read 0.052 % against
0.05 %, because the bench read the output inside the kick of the opening
top-plate switches where the early phase leads by 3.45 ns (design note
2.14). Read ahead of the early phase on the schematic, the integrators give
0.0199, 0.0003 and 0.0007 % there. With integrator 1 extracted the crossing
first read 0.058 %, and it reads 0.0490 % after three changes to the
capacitor array's routing (design note 3.13, ``signoff sim
sweeps/crossings.toml settle --corner ss_cold --at vdd=1.08 --at temp=85``
on 2026-12-23). Run the same way with integrator 1 extracted, the other
crossings read 0.0038 % (ff, 1.32 V, -20 C), 0.0023 % (ff, 1.08 V, 85 C),
0.0005 % (ff_wcs_hot) and 0.0020 % (ss_bcs_cold).

The on-resistance of sw_n at ff, 1.32 V and -20 C read 5467 ohm against
5000 ohm, because the bench then swept the switch around a modelled vcmi of
0.75 V, where the bias bench gives 0.695 V at this crossing. The bench now
reads vcmi from bias_casc (design note 2.13), and the ron row of section 2
comes from ``signoff sim sweeps/crossings.toml ron --corner C --schematic``
with that bench, run on 2026-12-23. Every crossing meets the row, and the
highest reading is 4627 ohm at ff, 1.08 V and 85 C.

At ss_bcs_cold one operating point of the amplifier bench took ngspice's
transient fallback in that run, and the ota_loop rows of the table above
come from the bench before the change of design note 2.15. With its
virtual grounds returned through chokes, the bench converges every
operating point at every crossing, and section 1 gives its figures.

The test-mode bench failed at every crossing before simulating in that
run. Integrator 1 had become the cell integ1_top, whose schematic netlist
defines branch_sw, and the bench left out the level file that also defined
the loaded branch of integrators 2 and 3. The switch set now has a level
file of its own (design note 2.12), and the bench was run again as given
in section 4.

4 Test mode on the drawn cells
------------------------------

From their schematics, signoff's netlist of the test mode defines ota_fc
twice, which the bench refuses, so the test mode was run at the crossings
with integrator 1 extracted and ota_fc, cmfb_sc, sw_tg and sw_n extracted
in integrators 2 and 3 (``signoff sim sweeps/crossings.toml testmode
--corner C`` with ``--at`` as above, on 2026-12-23, commit 2d7ad8b's
netlists). The following table gives its rows.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff, 1.32 V, -20 C
     - ss, 1.08 V, 85 C
     - ff, 1.08 V, 85 C
     - ff, wcs passives, 1.32 V, 85 C
     - ss, bcs passives, 1.08 V, -20 C
   * - held_ratio_int1
     - max 1
     - 0.020
     - 0.044
     - 0.029
     - 0.011
     - 0.033
   * - held_ratio_int2
     - max 1
     - 0.018
     - 0.043
     - 0.030
     - 0.011
     - 0.032
   * - held_ratio_int3
     - max 1
     - 0.040
     - 0.085
     - 0.071
     - 0.036
     - 0.059
   * - transfers_min, transfers_max
     - exactly 64
     - 64
     - 64
     - 64
     - 64
     - 64
   * - pulses_after_stop
     - max 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - vg_err_max_ratio
     - max 1
     - 0.093
     - 0.214
     - 0.207
     - 0.115
     - 0.132

At ff, 1.32 V and -20 C the cycle that reads integrator 2 first stopped
with ngspice's "timestep too small" at 20.503 us, as the buffered mux_en
crossed its threshold, with ngspice naming vcm. The decks now give every
node 1 Tohm to ground (Design notes, note 2.15), and the figures of that
column come from ``signoff sim sweeps/crossings.toml testmode --corner
ff_hot --at vdd=1.32 --at temp=-20``, run on 2026-12-23 with the netlists
of the current tree, which equal commit 2d7ad8b's for these cells. The
other four columns come from the run before the change. The cycles of integrators 1 and 3 had finished before the change, and their
held levels moved by 0.13 and 0.11 mV with it, which is 2 % of the
allowance. The run at tt is given in the following table.
It comes from ``signoff sim signoff/ladder.toml testmode --corner tt``, run
on 2026-12-23 with the change, and each figure lies within the range that
the sign-off run of commit cefed11 gave over tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - sign-off run, three corners
   * - held_ratio_int1
     - max 1
     - 0.031
     - 0.006 to 0.036
   * - held_ratio_int2
     - max 1
     - 0.028
     - 0.007 to 0.035
   * - held_ratio_int3
     - max 1
     - 0.054
     - 0.032 to 0.062
   * - transfers_min, transfers_max
     - exactly 64
     - 64
     - 64
   * - pulses_after_stop
     - max 0
     - 0
     - 0
   * - vg_err_max_ratio
     - max 1
     - 0.122
     - 0.116 to 0.132
