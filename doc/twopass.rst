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
the offset cancels. The prediction is the error model's held level after
64 transfers (``held_levels`` in ``model/errors.py``), computed in each
sample from the capacitors of the netlist that it simulates: half the
difference of the model's levels at the two passes' reference voltages for
the half-difference, and the model's level at the first pass's reference
voltage for a single pass.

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
     - integ1_top, ota_fc, cmfb_sc, sw_tg, sw_n and capbank1 extracted;
       bias_casc, clkgen, testmux, capbank2, capbank3 and the standard
       cells from their schematics or the kit's netlists
   * - Transient
     - 22.5 us, 5 ns step, reltol 1e-3
   * - Row
     - ``twopass_held``, the worst integrator's half-difference error over
       its allowance, at most 1

The single-pass error is the first pass alone against the model's level at
that pass's reference voltage, which is what a test without the second
pass would judge. The model in each sample takes the capacitors of the
netlist that it simulates with ideal amplifiers, as the testmode bench
does.

3 Results
---------

The run was ``make twopass`` on 2026-12-24, which called ``signoff sim
sweeps/twopass.toml twopass --corner tt --samples 5 -j 1 --out
build/twopass/sim`` and then ``sweeps/twopass_table.py``. It ran the
sources of commit 99c3e63 with mismatch, with integrator 1 and the drawn
cells extracted, and took 41.5 minutes of wall time. The following table
gives the model's prediction and each error in mV and as a fraction of
the allowance, which is about 6.1 mV for every integrator.

.. list-table::
   :header-rows: 1

   * - Seed
     - Integrator
     - Model (mV)
     - Half-difference (mV)
     - Of allowance
     - Single pass (mV)
     - Of allowance
   * - 1
     - 1
     - 201.82
     - -0.195
     - 0.032
     - -0.938
     - 0.155
   * - 1
     - 2
     - 203.84
     - -0.044
     - 0.007
     - -1.981
     - 0.324
   * - 1
     - 3
     - 201.83
     - -0.255
     - 0.042
     - -1.271
     - 0.210
   * - 2
     - 1
     - 201.82
     - 0.045
     - 0.007
     - 0.422
     - 0.070
   * - 2
     - 2
     - 203.84
     - -0.056
     - 0.009
     - 1.815
     - 0.297
   * - 2
     - 3
     - 201.83
     - -0.168
     - 0.028
     - 3.098
     - 0.512
   * - 3
     - 1
     - 201.82
     - -0.093
     - 0.015
     - -1.299
     - 0.215
   * - 3
     - 2
     - 203.84
     - 0.100
     - 0.016
     - 1.364
     - 0.223
   * - 3
     - 3
     - 201.83
     - -0.245
     - 0.040
     - 1.384
     - 0.229
   * - 4
     - 1
     - 201.82
     - -0.191
     - 0.032
     - 0.709
     - 0.117
   * - 4
     - 2
     - 203.84
     - -0.421
     - 0.069
     - -0.301
     - 0.049
   * - 4
     - 3
     - 201.83
     - -0.468
     - 0.077
     - 2.023
     - 0.334
   * - 5
     - 1
     - 201.82
     - -0.133
     - 0.022
     - 2.380
     - 0.393
   * - 5
     - 2
     - 203.84
     - -0.218
     - 0.036
     - 1.183
     - 0.194
   * - 5
     - 3
     - 201.83
     - -0.355
     - 0.059
     - 0.285
     - 0.047

Every sample made exactly 64 transfers in both passes, with no phase pulse
after the stop.

4 Conclusion
------------

The row ``twopass_held`` is met: the worst half-difference error is
0.468 mV, or 0.077 of the allowance (seed 4, integrator 3), against
3.10 mV, or 0.51 of the allowance, for a single pass (seed 2, integrator
3). Half the difference is closer to the model than the single pass in 13
of the 15 cases, and over the 15 cases the RMS error falls from 1.57 mV to
0.24 mV. The half-difference errors have a mean of -0.18 mV: the model in
this bench has ideal amplifiers, and the model bench's finite-gain term
puts the held levels at tt about 0.13 mV lower (201.69 mV for integrator
1, model bench at tt on the same sources), which accounts for most of that
mean.

The single-pass errors of these five seeds have a standard deviation of
1.5 to 1.7 mV, under the 3 mV of offset sigma that the review estimated
and under the 2.6 mV sigma of integrator 3's settled offset that the
model's offset term gives from 20 seeds of ota_fc; five samples do not
show a single pass failing.
