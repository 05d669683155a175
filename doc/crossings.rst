.. ============================================================================
.. crossings.rst  -  block runs at the crossings of the ranges
.. ============================================================================

Crossings of the ranges
=======================

1 Amplifier bench
-----------------

The amplifier's block bench (ota_loop) was run once at each crossing of
the supply, temperature and process ranges, and at the three sign-off
corners for comparison. Every figure comes from the schematic with the
string-referenced bias_casc, from
``signoff sim signoff/ladder.toml ota_loop --corner C --schematic`` at the
sign-off corners and ``signoff sim sweeps/crossings.toml ota_loop --corner C
--schematic`` with ``--at vdd=V --at temp=T`` where given, run on
2026-12-23. The passive crossings are the corners ff_wcs_hot and
ss_bcs_cold of ``sweeps/crossings.toml``. The saturation margin is the least
of Vds less Vdsat over the sinks, cascodes and top sources at the two ends
of the output range. The following table gives the results.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain at range ends (dB)
     - saturation margin (mV)
     - phase margin, phase 1 and 2 (deg)
     - CM margin (deg)
     - tail (V)
   * - tt
     - 68.4
     - 55.5
     - 83.8, 74.2
     - 82.0
     - 0.234
   * - ss_cold
     - 67.3
     - 53.3
     - 84.4, 75.7
     - 77.0
     - 0.229
   * - ff_hot
     - 69.2
     - 52.9
     - 83.0, 72.0
     - 82.7
     - 0.273
   * - ff, 1.32 V, -20 C
     - 71.3
     - 93.6
     - 83.1, 72.0
     - 82.2
     - 0.226
   * - ss, 1.08 V, 85 C
     - 61.6
     - 13.1
     - 83.8, 74.8
     - 80.5
     - 0.249
   * - ff, 1.08 V, 85 C
     - 61.5
     - 12.3
     - 82.4, 71.5
     - 81.7
     - 0.208
   * - ff, wcs passives, 1.32 V, 85 C
     - 69.2
     - 53.2
     - 84.1, 74.5
     - 82.8
     - 0.305
   * - ss, bcs passives, 1.08 V, -20 C
     - 66.9
     - 47.3
     - 83.3, 73.3
     - 77.3
     - 0.196

Every crossing keeps 60 dB of gain at the ends of the output range, 55
degrees of phase margin and 150 mV across the tail. The 50 mV saturation
budget of the plan holds at the three sign-off corners and at two
crossings, and ss_bcs_cold misses it only through the range search
(below). At 1.08 V and 85 C it cannot hold on either process, because
the sink and its cascode need 0.33 V of the 0.36 V that each side has at
the range end (Design notes, note 1.10), and the gain there stays 1.5 dB
above its budget.

At ss_bcs_cold one operating point of the range search took the transient
fallback, and the search stopped with 0.376 V of differential output
instead of 0.36 V, which pushes the low output 8 mV further down onto
its NMOS cascode. The same deck with ten search steps in place of six
reaches 0.362 V and reads 53.2 mV and 67.2 dB.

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
     - 0.0522 missed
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
   * - ron.ron_n_max_ohm (ohm)
     - max 5000
     - 5467 missed
     - 2503 met
     - 1599 met
     - 4372 met
     - 2312 met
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

Three figures miss their rows, and the test-mode bench was run again on
the drawn cells (section 4).

The settling of integrator 2 at ss, 1.08 V and 85 C is 0.052 % against
0.05 %, while integrators 1 and 3 read 0.002 % in the same run. This
crossing has the least saturation margin of the amplifier bench (13.1 mV)
and 61.6 dB of gain at the range ends (section 1), but the cause of the
slow integrator 2 has not been traced.

The on-resistance of sw_n at ff, 1.32 V and -20 C is 5467 ohm against
5000 ohm. The bench sweeps the switch from 50 mV below to 100 mV above a
modelled vcmi of 0.75 V at 1.32 V, and the cold NMOS threshold leaves
little overdrive at 0.85 V. The bias bench gives 0.695 V for vcmi at this
crossing, and sw_n reads 2154 ohm at the bench's 0.75 V.

At ss_bcs_cold one operating point of the amplifier bench took ngspice's
transient fallback (section 1). The point had settled, since no node moved
by more than 0.5 uV in 20 us, but the row counts fallbacks and is missed.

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
     - failed
     - 0.044
     - 0.029
     - 0.011
     - 0.033
   * - held_ratio_int2
     - max 1
     - failed
     - 0.043
     - 0.030
     - 0.011
     - 0.032
   * - held_ratio_int3
     - max 1
     - failed
     - 0.085
     - 0.071
     - 0.036
     - 0.059
   * - transfers_min, transfers_max
     - exactly 64
     - failed
     - 64
     - 64
     - 64
     - 64
   * - pulses_after_stop
     - max 0
     - failed
     - 0
     - 0
     - 0
     - 0
   * - vg_err_max_ratio
     - max 1
     - failed
     - 0.214
     - 0.207
     - 0.115
     - 0.132

At ff, 1.32 V and -20 C the cycle that reads integrator 2 stopped with
ngspice's "timestep too small", so the crossing has no test-mode figures.
It stands in ``signoff/pending``.
