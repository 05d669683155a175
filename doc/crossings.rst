.. ============================================================================
.. crossings.rst  -  block runs at the crossings of the ranges
.. ============================================================================

Crossings of the ranges
=======================

1 Amplifier bench
-----------------

The amplifier's block bench (ota_loop) was run once at each crossing of
the supply, temperature and process ranges, and at the three sign-off
corners for comparison. Every figure comes from the schematic, from
``signoff sim sweeps/crossings.toml ota_loop --corner C`` with
``--at vdd=V --at temp=T`` where given, run on 2026-12-23. The passive
crossings are the corners ff_wcs_hot and ss_bcs_cold of
``sweeps/crossings.toml``. The saturation margin is the least of
Vds less Vdsat over the sinks, cascodes and top sources at the two ends of
the output range. The following table gives the results.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain at range ends (dB)
     - saturation margin (mV)
     - phase margin, phase 1 and 2 (deg)
     - CM margin (deg)
     - tail (V)
   * - tt
     - 68.0
     - 41.2
     - 83.7, 73.9
     - 81.1
     - 0.234
   * - ss_cold
     - 67.2
     - 53.9
     - 84.4, 75.7
     - 76.3
     - 0.229
   * - ff_hot
     - 67.0
     - 9.0
     - 81.9, 70.2
     - 80.9
     - 0.284
   * - ff, 1.32 V, -20 C
     - 70.4
     - 54.1
     - 82.9, 71.7
     - 81.2
     - 0.231
   * - ss, 1.08 V, 85 C
     - 61.6
     - 3.1
     - 84.1, 75.3
     - 80.1
     - 0.249
   * - ff, 1.08 V, 85 C
     - 60.8
     - -3.4
     - 81.5, 70.0
     - 79.9
     - 0.211
   * - ff, wcs passives, 1.32 V, 85 C
     - 69.3
     - 51.8
     - 84.1, 74.5
     - 82.3
     - 0.306
   * - ss, bcs passives, 1.08 V, -20 C
     - 65.9
     - 23.5
     - 83.0, 72.7
     - 76.2
     - 0.196

Every crossing keeps 60 dB of gain at the ends of the output range, 55
degrees of phase margin and 150 mV across the tail. The 50 mV saturation
budget of the plan is missed at tt, ff_hot and four crossings, and at
1.08 V and 85 C a device leaves saturation at the range end, where the
gain is only 0.8 dB above its budget. That item stands in
``signoff/pending``.

2 Not run
---------

The whole-filter benches (response, thd, startup, settle, offset and
testmode) and the other block benches (bias, ron, testmux, loop) have not
been run at the crossings yet, and no ``make crossings`` target collects
them. The clock generator was run at the first three crossings with the
first cut. Both stand in ``signoff/pending``.
