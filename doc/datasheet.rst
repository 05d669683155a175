.. ============================================================================
.. datasheet.rst  -  datasheet of the susurrus-ladder filter IP
.. ============================================================================

susurrus-ladder datasheet
=========================

1 Function and block diagram
----------------------------

susurrus-ladder is a fully differential third-order elliptic
switched-capacitor lowpass filter for the baseband of a narrowband sub-GHz
receiver on IHP SG13G2. It runs from 1.08 V to 1.32 V and from -20 C to
85 C on a 4 MHz clock. The passband runs to 200 kHz with 0.1 dB of
equiripple, and the transmission-zero pair sits near 700 kHz. The
response is set by capacitor ratios and the clock alone.

The filter is a type-I LDI ladder that simulates a doubly terminated RLC
prototype (MOS switched capacitor ladder filters, Allstot, section 3.1).
Integrators 1 and 3 carry the node voltages and integrate on phase 1, and
integrator 2 carries the inductor current and integrates on phase 2. Two
unswitched feedthrough capacitors between integrators 1 and 3 make the
zero pair without another amplifier. Each integrator has a folded-cascode
OTA with a PMOS input pair and gain-boosted NMOS cascodes, and
switched-capacitor common-mode feedback. Every switched branch is
parasitic insensitive, with transmission gates on the bottom plates and
NMOS top-plate switches that open on the early phases.

A production test mode clears the ladder, applies 64 charge steps through
a 1 pF test capacitor, stops the clock and routes one integrator's held
output to a pair of test pins (section 4).

.. code-block:: text

              clk                              iref, vcm
               |                                   |
             clkgen -- p1, p2, early phases     bias_casc -- cascode biases, vcmi
               ^                                   |
              hold          V1, V2          V2, V3 v
    inp, inn -------> integ1 <------> integ2 <------> integ3 -------------> outp, outn
    vrefp, vrefn ---> (phase 1)      (phase 2)       (phase 1)
                        ^   \________ feedthroughs ______/
             rst_int, step_en
    test, rst_n, tsel --> seq --> hold, mux_en, mux_sel --> testmux <-- V1, V2, V3
                                                               |
                                                         atest_p, atest_n

2 Pins
------

The pins of the IP are given in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
   * - inp, inn
     - input
     - differential signal, common mode at vcm, 0.6 Vppd full scale
   * - outp, outn
     - output
     - differential output, valid from 3 ns before the early phase 1
       falls through phase 2
   * - vcm
     - input
     - reference at vdd/2
   * - iref
     - input
     - 10 uA reference current
   * - clk
     - input
     - 4 MHz clock, 50 % duty
   * - test, rst_n, tsel[1:0]
     - input
     - test mode, sequencer reset (active low), integrator select
   * - vrefp, vrefn
     - input
     - reference pair of the charge step
   * - atest_p, atest_n
     - output
     - held output of the selected integrator

3 Electrical characteristics
----------------------------

3.1 Conditions
~~~~~~~~~~~~~~

Every figure is given at three corners: tt (typical process, 1.2 V,
27 C), ss_cold (slow process, wcs passives, 1.08 V, -20 C) and ff_hot (fast
process, bcs passives, 1.32 V, 85 C). The typical value is the tt figure, and the minimum and maximum are taken
over the three corners. A row that the specification judges at tt alone
still lists the other two corners for information. The testbenches drive
the input through 500 ohm per side, the clock through 50 ohm with 1 ns
edges and vcm through 200 ohm, and load the outputs with 0.5 pF per side
and the test pins with 10 pF and 10 Mohm.

The runs that give the figures are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Command and date
   * - CI ladder
     - ``signoff run signoff/ladder.toml`` in the CI run of ``.ci/run`` on
       commit ecc47e6, 2026-12-24
   * - CI integ1
     - ``signoff run signoff/integ1.toml`` in the same CI run
   * - synth
     - ``python3 -m model.synth`` on commit 81fe5ae, 2026-12-24

The sources of the figures are given in the following table. Every drawn
cell is extracted for capacitance only, with each transistor's fingers
merged into one device.

.. list-table::
   :header-rows: 1

   * - Source
     - Netlist
   * - filter, extracted
     - whole filter, or its three integrators in the loop testbench, on
       transistors with integrator 1 extracted, and ota_fc,
       cmfb_sc, sw_tg and sw_n extracted in integrators 2 and 3;
       bias_casc, clkgen, testmux, hold_damp, capbank2 and capbank3 from
       their schematics
   * - block, extracted
     - block testbench of the extracted ota_fc, cmfb_sc, sw_tg or sw_n,
       with bias_casc from its schematic
   * - schematic
     - block testbench of clkgen, testmux or bias_casc from its schematic
   * - integ1_top, extracted
     - extracted integ1_top alone, clocked by clkgen and biased by
       bias_casc
   * - geometry
     - cap_cmim geometry of the extracted capbank1, no simulation
   * - model
     - ideal LDI response of the ratio table

3.2 Filter
~~~~~~~~~~

The figures of the filter are given in the following table. The gain
error is the gain at 100 kHz less the gain of the ideal LDI response at
the same frequency, and the attenuation is the gain at 100 kHz less the
gain at 600 kHz in the same run. The output offset is the mean and the
mean plus and minus 3 sigma of 20 fixed mismatch seeds at tt. Each output
is read 3 ns before its integrator's early phase falls, ahead of the kick
that the switches give as they open; the output is valid from there
through the following phase 2, in whose middle the gain is read as well.

.. list-table::
   :header-rows: 1

   * - Figure
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Run
   * - ripple to 200 kHz, ideal
     -
     - 0.100
     -
     - 0.08 to 0.12 (synthesis check)
     - dB
     - model
     - synth
   * - gain at 100 kHz, ideal
     -
     - -6.041
     -
     -
     - dB
     - model
     - synth
   * - attenuation at 600 kHz, ideal
     -
     - 34.32
     -
     - at least 34.0 (synthesis check)
     - dB
     - model
     - synth
   * - gain at 100 kHz
     - -6.052
     - -6.051
     - -6.050
     -
     - dB
     - filter, extracted
     - CI ladder
   * - gain error at 100 kHz
     - -0.0109
     - -0.0097
     - -0.0091
     - -0.15 to 0.15
     - dB
     - filter, extracted
     - CI ladder
   * - attenuation at 600 kHz
     - 34.36
     - 34.37
     - 34.37
     - at least 32 at tt
     - dB
     - filter, extracted
     - CI ladder
   * - THD, 50 kHz at 0.6 Vppd
     - -84.5
     - -83.2
     - -77.9
     - at most -55
     - dBc
     - filter, extracted
     - CI ladder
   * - supply power, two tones
     - 0.590
     - 0.713
     - 0.838
     - at most 1.2 at tt
     - mW
     - filter, extracted
     - CI ladder
   * - start-up from the end of a 2 us supply ramp, bias within 5 % and
       output common mode within 20 mV
     - 1.62
     - 1.62
     - 1.62
     - at most 5
     - us
     - filter, extracted
     - CI ladder
   * - output offset, mean and 3 sigma
     - -6.7
     - -0.05
     - +6.6
     - -25 to 25
     - mV
     - filter, extracted
     - CI ladder
   * - OTA phase margin, phase 1
     - 77.5
     - 79.9
     - 79.9
     - at least 55
     - deg
     - filter, extracted
     - CI ladder
   * - OTA phase margin, phase 2
     - 76.0
     - 82.5
     - 82.5
     - at least 55
     - deg
     - filter, extracted
     - CI ladder
   * - common-mode phase margin
     - 92.3
     - 92.4
     - 94.1
     - at least 55
     - deg
     - filter, extracted
     - CI ladder
   * - OTA phase margin, every phase low (hold)
     - 58.4
     - 61.8
     - 66.1
     - at least 55
     - deg
     - filter, extracted
     - CI ladder
   * - cascode booster phase margin, main loop closed
     - 63.5
     - 64.1
     - 64.1
     - at least 55
     - deg
     - filter, extracted
     - CI ladder
   * - booster unity gain over the main crossover (missed, section 6)
     - 0.431
     - 0.494
     - 0.498
     - at least 1.5
     -
     - filter, extracted
     - CI ladder
   * - bias servo phase margin
     - 108.2
     - 108.4
     - 108.8
     - at least 55
     - deg
     - schematic
     - CI ladder
   * - integrator loop crossover, integrating phase
     - 26.2
     - 26.7
     - 34.2
     - at least 13
     - MHz
     - filter, extracted
     - CI ladder
   * - integrator settling over its step
     - 0.0025
     - 0.0087
     - 0.0163
     - at most 0.05
     - %
     - filter, extracted
     - CI ladder
   * - sampling branch settling, full swing
     - 0.0003
     - 0.0003
     - 0.0005
     - at most 0.1
     - %
     - filter, extracted
     - CI ladder

The response at tt is compared with the ideal LDI response in the
following figure. The bench applies two tones, so the transistors give
two points.

.. figure:: img/response_tt.png

   Gain at tt against the ideal LDI response, filter with integrator 1
   extracted, CI ladder run on commit ecc47e6 (``make datasheet``).

The output spectrum of the THD run at tt is shown in the following figure.
It is the spectrum of 160 samples at the ends of phase 1, which hold two
periods of the 50 kHz tone.

.. figure:: img/thd_tt.png

   Output spectrum at tt, filter with integrator 1 extracted, CI ladder run
   on commit ecc47e6 (``make datasheet``).

3.3 Amplifier, switches and clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block figures are given in the following table. The amplifier is
judged at the ends of the output range, vcm plus and minus 0.18 V on each
side, and the saturation margin is the least Vds less Vdsat of the output
stack there. The transmission gate is swept over vcm plus and minus
0.18 V and the top-plate switch from 50 mV below to 100 mV above vcmi.

.. list-table::
   :header-rows: 1

   * - Figure
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Run
   * - OTA DC gain at the range ends
     - 67.6
     - 69.0
     - 69.8
     - at least 60
     - dB
     - block, extracted
     - CI ladder
   * - OTA saturation margin at the range ends
     - 55.1
     - 58.1
     - 58.1
     - at least 50
     - mV
     - block, extracted
     - CI ladder
   * - input tail, source to drain
     - 0.231
     - 0.237
     - 0.258
     - at least 0.15
     - V
     - block, extracted
     - CI ladder
   * - operating points by transient fallback
     - 0
     - 0
     - 0
     - 0
     -
     - block, extracted
     - CI ladder
   * - node movement in 20 us from the operating point
     - 0
     - 0
     - 0
     - at most 1
     - mV
     - block, extracted
     - CI ladder
   * - transmission gate on-resistance
     - 0.89
     - 1.43
     - 4.04
     - at most 5
     - kohm
     - block, extracted
     - CI ladder
   * - top-plate switch on-resistance
     - 3.26
     - 3.67
     - 4.76
     - at most 5
     - kohm
     - block, extracted
     - CI ladder
   * - gap between the phases
     - 5.37
     - 5.60
     - 6.47
     - at least 3
     - ns
     - schematic
     - CI ladder
   * - early phase lead
     - 2.26
     - 2.33
     - 2.63
     - 1.5 to 4
     - ns
     - schematic
     - CI ladder
   * - phase edge, 10 to 90 %, 0.6 pF
     - 0.31
     - 0.38
     - 0.55
     - at most 1
     - ns
     - schematic
     - CI ladder
   * - shortest phase
     - 115.4
     - 116.7
     - 117.1
     - at least 105
     - ns
     - schematic
     - CI ladder
   * - phase pulses after hold, and runts
     - 0
     - 0
     - 0
     - 0
     -
     - schematic
     - CI ladder
   * - testmux, wrong routes
     - 0
     - 0
     - 0
     - 0
     -
     - schematic
     - CI ladder
   * - testmux, 10 pF error 2 us after selection
     - 0.014
     - 0.017
     - 0.034
     - at most 0.1
     - %
     - schematic
     - CI ladder

3.4 Test mode
~~~~~~~~~~~~~

The test-mode figures of a single pass without mismatch are given in the
following table, with vrefp minus vrefn at 0.4 V. Each held level is
judged against the model's prediction for the reference voltage of its
run, and the allowance is 3 % of the prediction or 5 mV, whichever is
larger. The virtual-ground error is read 1 ns before the last early-phase
fall ahead of the stop and divided by the error that would move the held
level by a tenth of its allowance.

.. list-table::
   :header-rows: 1

   * - Figure
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Run
   * - held level, integrator 1
     - 201.53
     - 201.67
     - 201.74
     - 201.83 ± 6.06
     - mV
     - filter, extracted
     - CI ladder
   * - held level, integrator 2
     - 203.53
     - 203.65
     - 203.70
     - 203.82 ± 6.11
     - mV
     - filter, extracted
     - CI ladder
   * - held level, integrator 3
     - 201.39
     - 201.53
     - 201.58
     - 201.85 ± 6.06
     - mV
     - filter, extracted
     - CI ladder
   * - held level error over the allowance, integrator 1
     - 0.013
     - 0.024
     - 0.048
     - at most 1
     -
     - filter, extracted
     - CI ladder
   * - held level error over the allowance, integrator 2
     - 0.022
     - 0.031
     - 0.050
     - at most 1
     -
     - filter, extracted
     - CI ladder
   * - held level error over the allowance, integrator 3
     - 0.042
     - 0.051
     - 0.073
     - at most 1
     -
     - filter, extracted
     - CI ladder
   * - charge transfers with step_en high
     - 64
     - 64
     - 64
     - exactly 64
     -
     - filter, extracted
     - CI ladder
   * - phase pulses after the stop
     - 0
     - 0
     - 0
     - 0
     -
     - filter, extracted
     - CI ladder
   * - virtual-ground error at the hold over its bound
     - 0.109
     - 0.116
     - 0.126
     - at most 1
     -
     - filter, extracted
     - CI ladder

3.5 Drawn integrator
~~~~~~~~~~~~~~~~~~~~

The figures of the drawn integrator 1 are given in the following table.
The charge per clock of each branch is fitted from a step on each input in
turn and compared with the ratio table, and the worst branch is given.

.. list-table::
   :header-rows: 1

   * - Figure
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Run
   * - charge transfer against the table, worst branch
     - 0.169
     - 0.170
     - 0.179
     - at most 0.5
     - %
     - integ1_top, extracted
     - CI integ1
   * - drawn ratio against the table
     -
     - 0.0002
     -
     - at most 0.1
     - %
     - geometry
     - CI integ1
   * - drawn feedthrough ratio against the table
     -
     - 0.0015
     -
     - at most 0.5
     - %
     - geometry
     - CI integ1

3.6 Error model, sequencer and flow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The error and noise model runs the ladder's state equations with the
capacitors of the simulated netlist, the amplifier's gain and input
capacitance from block runs of ota_fc, kT/C and amplifier noise. Its
figures are given in the following table. The noise is an estimate from
.noise and kT/C, and the ripple is the worst over 40 fixed seeds of the
kit's cap_cmim mismatch. At tt the model's gain at 100 kHz lies
0.0112 dB under the ideal LDI response, of which -0.0104 dB comes from the
amplifier's finite gain and -0.0008 dB from the drawn ratios. The offset
term draws ota_fc from the kit's MOS mismatch sections on 20 fixed seeds
and runs it in unity feedback; the ladder's DC gain moves V3 by 2.00,
0.98 and 1.01 times the offsets of integrators 1, 2 and 3, which gives the
output offset sigma of the table. The offset bench's 20 seeds of the whole
filter give about 2.3 mV at tt (section 3.2), so the amplifiers' offsets
alone explain the output offset within the spread of a sigma taken from
20 samples (about 16 %).

.. list-table::
   :header-rows: 1

   * - Figure
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Run
   * - model gain at 100 kHz less the transistors' gain
     - +0.0009
     - +0.0047
     - +0.0047
     - -0.1 to 0.1
     - dB
     - model against filter, extracted
     - CI ladder
   * - model against the transistors at 100, 190 and 600 kHz
     - +0.0047
     - +0.0047
     - +0.0318
     - -0.05 to 0.05
     - dB
     - filter, extracted
     - CI ladder
   * - in-band output noise (estimate)
     - 69.9
     - 79.3
     - 90.6
     - at most 120
     - uVrms
     - model
     - CI ladder
   * - passband ripple over 40 mismatch seeds
     - 0.1010
     - 0.1010
     - 0.1010
     - at most 0.2
     - dB
     - model
     - CI ladder
   * - amplifier input offset, sigma over 20 mismatch seeds
     - 1.051
     - 1.064
     - 1.065
     - none
     - mV
     - ota_fc in unity feedback, extracted
     - CI ladder
   * - output offset sigma from the amplifiers' offsets (estimate)
     - 2.57
     - 2.60
     - 2.61
     - none
     - mV
     - model
     - CI ladder

The sequencer's figures are given in the following table. They bear on no
process corner, and the flow times its own slow and fast corners with a
5 % on-chip variation derate on a 250 ns clock.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
   * - self-checking bench against the reference model, failures
     - 0
     - 0
     - RTL in Icarus
   * - outputs unknown after reset
     - 0
     - 0
     - RTL in Icarus
   * - the same bench on the synthesized netlist, failures
     - 0
     - 0
     - gates, zero delay
   * - routing violations
     - 0
     - 0
     - OpenROAD flow, sg13g2_stdcell
   * - worst setup slack
     - 197.3 ns
     - at least 0
     - OpenROAD flow
   * - worst hold slack
     - 0.090 ns
     - at least 0
     - OpenROAD flow
   * - derate applied
     - 5 %
     - at least 5 %
     - OpenROAD flow

4 Test-mode procedure
---------------------

4.1 Sequence
~~~~~~~~~~~~

The tester keeps clk running at 4 MHz throughout, holds rst_n high and
sets tsel before raising test, because the sequencer latches tsel on the
clock edge that starts the cycle. With test high the sequencer resets the
integrators for 4 clocks and then switches the test capacitor of
integrator 1 between vrefp and vrefn for 64 clocks. It raises hold during
the 64th period, the clock generator finishes that period and then keeps
every phase low, and one clock after the stop the selected integrator is
routed to atest_p and atest_n. The held level is read 2 us after the
stop. When test falls, step_en falls at the next clock edge and hold is
released one clock later, before the first new phase. The timing of one
cycle is given in the following table, counted from the clock edge that
sees test high.

.. list-table::
   :header-rows: 1

   * - Step
     - Length
     - Time from test high
   * - reset (rst_int)
     - 4 clocks
     - 0 to 1 us
   * - charge step (step_en)
     - 64 clocks
     - 1 us to 17 us
   * - stop, every phase low
     - until test falls
     - from about 17 us
   * - test pins routed (mux_en)
     - from one clock after the stop
     - from about 17.25 us
   * - read
     -
     - 2 us after the stop, about 19 us
   * - test low
     - at least 2 clocks before the next cycle
     - after the read

The tsel codes are given in the following table.

.. list-table::
   :header-rows: 1

   * - tsel[1:0]
     - Routed to atest_p, atest_n
   * - 00
     - none, test pins at vcm
   * - 01
     - integrator 1
   * - 10
     - integrator 2
   * - 11
     - integrator 3

The test cycle at tt is shown in the following figure. The upper panel
gives each integrator's output at the ends of phase 1 and its level at the
read, the middle panel the test pins of the three cycles around their own
stop, and the lower panel the phases.

.. figure:: img/testmode_tt.png

   Test cycles at tt, filter with integrator 1 extracted, CI ladder run on
   commit ecc47e6 (``make datasheet``).

4.2 Two-pass read
~~~~~~~~~~~~~~~~~

On silicon each held level also carries the ladder's DC offset and the
charge injection of the switches, with a sigma of about 3 mV against an
allowance of about 6 mV. The tester therefore runs each code twice, the
second time with vrefp and vrefn swapped, and judges half the difference
of the two held levels. The offset and the charge injection cancel in that
difference. Each integrator then needs two cycles, so a full test is six
cycles of about 20 us each.

The half-difference must lie within 3 % of the prediction or 5 mV,
whichever is larger. The prediction is the error model's held level from
the capacitors of the netlist, which is proportional to half the
difference of vrefp minus vrefn between the two passes. The ideal levels
of the ratio table are given in the following table; the drawn capacitors
move them by at most 0.02 mV at 0.4 V.

.. list-table::
   :header-rows: 1

   * - Integrator
     - Held level per volt of vrefp minus vrefn
     - At 0.4 V (mV)
     - Allowance at 0.4 V (mV)
   * - 1
     - 0.50459
     - 201.83
     - 6.06
   * - 2
     - 0.50955
     - 203.82
     - 6.11
   * - 3
     - 0.50463
     - 201.85
     - 6.06

On five mismatch seeds at tt, with integrator 1 and the drawn cells
extracted, the worst half-difference error against the model was 0.47 mV,
or 0.077 of the allowance, against 3.10 mV, or 0.51 of the allowance, for
a single pass (``make twopass`` on the sources of commit 99c3e63; Two-pass
test mode, section 3).

5 Layout
--------

Integrator 1 is drawn in Magic from ``layout/integ1.tcl`` and
``layout/integ1_top.tcl``. The capacitor array lies at the bottom in
common centroid with one ring of dummies, and above it are a channel of
Metal3 tracks, the row of switches, a channel of clock tracks, the
TopMetal1 rails, the amplifier turned a quarter with its inputs facing the
virtual grounds, and the CMFB. Every drawn cell is clean in the PDK's
KLayout DRC and matches its schematic in LVS in the CI integ1 run. The
areas from that run are given in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um²)
   * - sw_n
     - 12.3
   * - sw_tg
     - 49.1
   * - cmfb_sc
     - 1,045
   * - ota_fc
     - 5,593
   * - capbank1
     - 30,392
   * - integ1, integ1_top
     - 57,651

.. figure:: img/integ1_top.png

   integ1_top as drawn (``make layout-png``).

Integrators 2 and 3, bias_casc, clkgen, testmux and the sequencer are not
drawn, so the area of the whole IP is not known.

6 Misses
--------

The CI integ1 run ends SIGNOFF PASS. The CI ladder run ends SIGNOFF OPEN:
every row of the specification and of this project is met at every corner
with integrator 1 extracted, except one project row.

Each cascode booster crosses over at 32.5 to 38.7 MHz, 1.11 to 1.33 times
integrator 1's main crossover but only 0.43 to 0.50 times integrator 2's,
against the plan's 1.5. Three recorded attempts (more booster current, a
shorter NMOS cascode, and both) raised the ratio to at most 1.01 while the
booster's own phase margin fell to 50 degrees or less, since integrator
2's crossover rises with the booster's speed (Design notes, note 1.14).
The boosters themselves keep 63.5 degrees of margin, and integrator 2
settles to 0.0020 % over its step at tt.

One budget of the plan is missed where the ranges cross. The output stack
keeps at least 50 mV above saturation at the ends of the output range at
the three corners and at three of the five crossings, but at 1.08 V and
85 C it kept only 15.4 mV on the slow process and 14.9 mV on the fast
one (amplifier bench at those crossings, commit 6bf20a1). At 1.08 V each
side of the stack has 0.36 V at the range end, and at 85 C the sink and
its cascode need 0.33 V of it, so no split of the bias leaves 50 mV on
both. Three recorded attempts did not close it (Design notes, note 1.10),
and the amplifier still has 62.3 dB of gain at the range ends there, over
its 60 dB budget. The whole set of crossings has not been run on the
current tree.

Integrators 2 and 3, the bias generator, the clock generator, the test
multiplexer and the sequencer are not drawn.
