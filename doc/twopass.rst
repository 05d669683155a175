.. ============================================================================
.. twopass.rst  -  two-pass read of the test mode on mismatch samples
.. ============================================================================

Two-pass test mode
==================

1 Procedure
-----------

In test mode the sequencer clears the ladder, applies 64 charge transfers
from the test capacitor and holds every phase, and each integrator's held
level is read 2 us after the stop (Architecture, section 4). A held level
must lie within 3 % of the model's prediction or 5 mV, whichever is larger.
On silicon each held level also carries the ladder's DC offset and the
charge injection of its switches, which a single pass judges as error
(Design review, finding 5).

The production procedure therefore runs the test sequence twice. The
second pass has vrefp and vrefn swapped, so the charge step changes sign
while the offset and the charge injection stay the same. Half the
difference of the two held levels is judged against the prediction, and
the offset cancels. The prediction is the ideal held level of the LDI model
after 64 transfers (``held_levels`` in ``model/ldi.py``), taken at half the
difference of the reference voltages of the two passes.

2 Bench
-------

The bench ``benches/twopass.py`` writes one deck for each polarity from the
test-mode deck and runs both side by side on the same mismatch sample. The
held levels are read at the integrators' output nets, not through the test
multiplexer, so tsel stays at 00 and one run of each polarity gives all
three levels. The multiplexer path is judged by the test-mode and testmux
benches of the sign-off configuration. The conditions are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Corner
     - tt, 1.2 V, 27 C
   * - Mismatch samples
     - seeds 1 to 5, both passes of a sample on the same seed
   * - Netlists
     - schematic
   * - Transient
     - 22.5 us, 5 ns step, reltol 1e-3
   * - Row
     - ``twopass_held``, the worst integrator's half-difference error over
       its allowance, at most 1

The single-pass error is the first pass alone against the same prediction,
which is what a test without the second pass would judge.

3 Results
---------

The run was ``make twopass`` on 2026-12-23, which then called
``signoff sim sweeps/twopass.toml twopass --corner tt --samples 5
--schematic -j 1 --out build/twopass/sim`` and then
``sweeps/twopass_table.py``. Every figure comes from the schematics of
commit 8841606 with mismatch, before the cascode bias changed. Since
integrator 1 was drawn the target runs the drawn cells extracted, and its
decks give every node 1 Tohm to ground (Design notes, note 2.15); it has
not been run again since either change. The following table gives each
error in mV and as a fraction of the allowance, which is about 6.1 mV for
every integrator.

.. list-table::
   :header-rows: 1

   * - Seed
     - Integrator
     - Ideal (mV)
     - Half-difference (mV)
     - Of allowance
     - Single pass (mV)
     - Of allowance
   * - 1
     - 1
     - 201.83
     - 0.059
     - 0.010
     - 1.139
     - 0.188
   * - 1
     - 2
     - 203.82
     - 0.253
     - 0.041
     - 2.107
     - 0.345
   * - 1
     - 3
     - 201.85
     - -0.023
     - 0.004
     - 2.158
     - 0.356
   * - 2
     - 1
     - 201.83
     - -0.043
     - 0.007
     - 1.840
     - 0.304
   * - 2
     - 2
     - 203.82
     - -0.046
     - 0.007
     - -0.102
     - 0.017
   * - 2
     - 3
     - 201.85
     - -0.217
     - 0.036
     - 0.392
     - 0.065
   * - 3
     - 1
     - 201.83
     - 0.081
     - 0.013
     - -0.950
     - 0.157
   * - 3
     - 2
     - 203.82
     - -0.248
     - 0.041
     - -0.627
     - 0.102
   * - 3
     - 3
     - 201.85
     - -0.101
     - 0.017
     - 0.072
     - 0.012
   * - 4
     - 1
     - 201.83
     - 0.147
     - 0.024
     - 2.499
     - 0.413
   * - 4
     - 2
     - 203.82
     - -0.034
     - 0.006
     - -0.385
     - 0.063
   * - 4
     - 3
     - 201.85
     - -0.022
     - 0.004
     - 0.568
     - 0.094
   * - 5
     - 1
     - 201.83
     - 0.269
     - 0.044
     - 0.444
     - 0.073
   * - 5
     - 2
     - 203.82
     - 0.186
     - 0.030
     - -1.574
     - 0.257
   * - 5
     - 3
     - 201.85
     - 0.193
     - 0.032
     - -0.969
     - 0.160

Every sample made exactly 64 transfers in both passes, with no phase pulse
after the stop.

4 Conclusion
------------

Half the difference is closer to the ideal level than the single pass in
14 of the 15 cases. Its worst error is 0.27 mV, or 0.044 of the allowance
(seed 5, integrator 1), against 2.50 mV, or 0.41 of the allowance, for the
single pass (seed 4, integrator 1). Over the 15 cases the RMS error falls
from 1.31 mV to 0.16 mV. Note that the single-pass errors of these five
seeds have a standard deviation of 1.1 to 1.4 mV, under the 3 mV of offset
sigma that the review estimated, so five samples do not show a single pass
failing.
