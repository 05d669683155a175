# susurrus-ladder

susurrus-ladder is a hard IP block for the baseband of a narrowband sub-GHz
receiver on IHP SG13G2 at 1.2 V. It is a fully differential third-order
elliptic switched-capacitor lowpass ladder with a 200 kHz passband, 0.1 dB of
equiripple and a 4 MHz clock. Only capacitor ratios and the clock set its
response. A test mode lets a production tester check every integrator with
a DC charge step.

## 1 Design

The ladder is a type-I LDI simulation of a doubly terminated RLC prototype
(MOS switched capacitor ladder filters, Allstot, section 3.1). Integrators 1
and 3 model the node voltages and integrate on phase 1; integrator 2 models
the inductor current and integrates on phase 2. Two unswitched feedthrough
capacitors between integrators 1 and 3 give the transmission-zero pair
without another amplifier. The prototype is synthesized for the prewarped
stopband edge, so the sampled response reaches 34.3 dB at 600 kHz.

```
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
```

Each integrator has a folded-cascode OTA (PMOS input pair, gain-boosted
NMOS cascodes) with switched-capacitor common-mode feedback. Every switched
branch is parasitic insensitive, with transmission gates on the bottom
plates and NMOS switches on the top plates, which open on the early phases.

The ports of the IP are given in the following table.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | input | differential signal, common mode at vcm, 0.6 Vppd full scale |
| outp, outn | output | differential output, valid at the end of phase 1 |
| vcm | input | reference at vdd/2 |
| iref | input | 10 uA reference current |
| clk | input | 4 MHz clock, 50 % duty |
| test, rst_n, tsel[1:0] | input | test mode, sequencer reset (active low), integrator select |
| vrefp, vrefn | input | reference pair of the charge step |
| atest_p, atest_n | output | selected integrator's held output |

## 2 Results

The current sources have not been through a whole run of `.ci/run` since
commit c80be5b, whose figures the table below gives. Since then the test
capacitor runs on clkgen's registered test phases, each output has a
damping load in the hold, integrator 1 is redrawn (extracted xp to xn
15.3 fF, from 83.2 fF; integ1 57,651 um^2 from `signoff run
signoff/integ1.toml --only drc,lvs`), every bench reads its outputs 3 ns
before the integrator's own early phase falls, and new project rows gate
the hold-state, booster and bias-servo loops, the model's three tones and
the reset test on the synthesized netlist. Single-bench runs of the new
rows are in design notes 1.10 to 1.12 and 3.15; `booster_ratio` is
missed (0.43 to 0.50 against 1.5) and stands in `signoff/pending`.

The rows of the specification and of this project are given in the
following table with their worst corner. Unless the table says otherwise,
every figure comes from one whole run of `.ci/run` in a clean clone of
commit c80be5b on 2026-12-24 (`signoff run signoff/ladder.toml` and
`signoff run signoff/integ1.toml`, corners tt, ss_cold and ff_hot). In that
run integrator 1 is its extracted layout, and ota_fc, cmfb_sc, sw_tg and
sw_n are extracted in integrators 2 and 3 as well, capacitance only, with
each transistor's fingers merged into one device (`layout/reduce.py`).
bias_casc, clkgen, testmux and the capacitor arrays of integrators 2 and 3
are not drawn, so they are simulated from their schematics. The ideal LDI
response of the ratio table has 0.100 dB of ripple to 200 kHz, -6.041 dB at
100 kHz and 34.32 dB at 600 kHz (`python3 -m model.synth`).

| row | figure | limit | worst (corner) | over the corners |
|---|---|---|---|---|
| function_typical | gain at 100 kHz less ideal LDI gain | -0.15 to 0.15 dB | +0.055 dB (tt) | tt only |
| passband_gain_100k | the same, every corner | -0.15 to 0.15 dB | +0.075 dB (ff_hot) | +0.013 to +0.075 dB |
| stopband_atten_600k | gain at 100 kHz less gain at 600 kHz | at least 32 dB | 34.35 dB (tt) | tt only |
| thd_50k | THD, 0.6 Vppd at 50 kHz | at most -55 dBc | -77.4 dBc (ss_cold) | -81.6 to -77.4 dBc |
| supply_power | mean supply power, two tones | at most 1.2 mW | 0.769 mW (tt) | tt only |
| switch_settling | worst sampling branch, full swing | at most 0.1 % | 0.0024 % (ss_cold) | 0.0001 to 0.0024 % |
| ota_pm_phase1 | differential phase margin, phase 1 | at least 55 deg | 76.3 deg (ss_cold) | 76.3 to 78.6 deg |
| ota_pm_phase2 | differential phase margin, phase 2 | at least 55 deg | 74.9 deg (ss_cold) | 74.9 to 81.6 deg |
| cmfb_pm | common-mode phase margin | at least 55 deg | 94.1 deg (ss_cold) | 94.1 to 97.2 deg |
| startup_time | bias, and output common mode within 20 mV of vcm | at most 5 us | 1.62 us (ss_cold) | 1.62 us |
| output_offset | differential offset, mean and 3 sigma, 20 seeds | -25 to 25 mV | -6.4 to +7.2 mV (tt) | tt only |
| held_level_int1 | held level against the model's prediction, over its allowance | at most 1 | 0.045 (ss_cold) | 0.023 to 0.045 |
| held_level_int2 | held level against the model's prediction, over its allowance | at most 1 | 0.047 (ss_cold) | 0.026 to 0.047 |
| held_level_int3 | held level against the model's prediction, over its allowance | at most 1 | 0.070 (ss_cold) | 0.046 to 0.070 |
| ota_gain_range | OTA gain at the output range ends | at least 60 dB | 67.2 dB (ss_cold) | 67.2 to 69.2 dB |
| ota_sat_margin | least Vds less Vdsat of the output stack at the range ends | at least 50 mV | 52.9 mV (ff_hot) | 52.9 to 55.5 mV |
| ota_op_fallbacks, ota_op_settled | operating points by fallback; move in 20 us of transient | 0; at most 1 mV | 0; 0.00003 mV (ss_cold) | every corner |
| tail_headroom | input tail source to drain | at least 0.15 V | 0.231 V (ss_cold) | 0.231 to 0.264 V |
| loop_crossover | integrator loop crossover, integrating phase | at least 13 MHz | 22.5 MHz (tt) | 22.5 to 28.8 MHz |
| integrator_settling | integrator output move in its hold phase over its step | at most 0.05 % | 0.0079 % (ss_cold) | 0.0028 to 0.0079 % |
| switch_ron_tg | transmission gate, vcm plus and minus 0.18 V | at most 5 kohm | 4.04 kohm (ss_cold) | 0.89 to 4.04 kohm |
| switch_ron_n | top-plate switch, 50 mV below to 100 mV above vcmi | at most 5 kohm | 4.37 kohm (ff_hot) | 3.10 to 4.37 kohm |
| clock_nonoverlap | gap between the phases | at least 3 ns | 5.37 ns (ff_hot) | 5.37 to 6.47 ns |
| clock_early_lead_min, _max | early phase lead | 1.5 to 4 ns | 2.26 ns (ff_hot), 2.63 ns (ss_cold) | 2.26 to 2.63 ns |
| clock_edges | 10 to 90 % edge, 0.6 pF | at most 1 ns | 0.54 ns (ss_cold) | 0.31 to 0.54 ns |
| clock_phase_width | shortest phase | at least 105 ns | 115.4 ns (ss_cold) | 115.4 to 117.0 ns |
| clock_held, _last_period, _runts | pulses after hold, last period whole, runts | 0, 1, 0 | 0, 1, 0 | every corner |
| testmux_routes, testmux_settle | wrong routes; 10 pF error at 2 us | 0; at most 0.1 % | 0; 0.034 % (ss_cold) | every corner |
| test_transfers_min, _max | phase-1 pulses with step_en high | exactly 64 | 64 | every corner |
| test_phases_held | phase pulses after the stop | 0 | 0 | every corner |
| test_vg_error | virtual-ground error at the hold over its bound | at most 1 | 0.132 (ss_cold) | 0.116 to 0.132 |
| integ1_charge_transfer | worst branch charge per clock against the table, extracted integ1_top alone | at most 0.5 % | 0.055 % (ss_cold) | 0.033 to 0.055 % |
| capbank1_ratio_geometry | drawn ratio against the table, extracted capbank1 | at most 0.1 % | 0.0002 % | geometry |
| capbank1_feedthrough_geometry | drawn feedthrough ratio, extracted capbank1 | at most 0.5 % | 0.0015 % | geometry |
| model_agreement | model gain at 100 kHz less the transistors' gain | -0.1 to 0.1 dB | -0.0051 dB (ff_hot) | -0.0051 to -0.0037 dB |
| inband_noise (stretch) | in-band output noise, an estimate from .noise and kT/C (model) | at most 120 uVrms | 83.6 uVrms (ff_hot) | 68.0 to 83.6 uVrms |
| ripple_mismatch (stretch) | worst passband ripple over 40 capacitor-mismatch seeds (model) | at most 0.2 dB | 0.1010 dB | 0.1010 dB |
| logic_bench | sequencer RTL against its reference model, failures | 0 | 0 | RTL |
| logic_reset | outputs unknown after reset | 0 | 0 | RTL |
| gates_bench | the same bench on the synthesized netlist, failures | 0 | 0 | zero-delay gates |
| flow_violations | routing violations, OpenROAD on sg13g2_stdcell | 0 | 0 | routed |
| flow_setup_slack, flow_hold_slack | worst slack, slow and fast corners, 5 % derate | at least 0 ns | 197.6 ns, 0.096 ns | routed |
| flow_derate | on-chip variation derate applied | at least 5 % | 5 % | routed |

The settle bench reads each output 3 ns before its early phase falls, ahead
of the top-plate switches' kick (design note 2.14). Integrator 1's
capacitor array was routed again so that the two virtual grounds see the
same capacitance and the outputs less (design notes 3.12 and 3.13), which
took integrator_settling from 0.111 % to 0.0079 % on the extracted cell.
The ron bench judges sw_n around the vcmi that bias_casc gives at each
corner (design note 2.13), and its sampled bottom plate has a DC path, so
that every operating point converges without the transient fallback.

The error and noise model (`model/errors.py`) runs the ladder's state
equations with the capacitors of the simulated netlist, the OTA's gain and
input capacitance from block runs, kT/C and OTA noise. At tt its gain at
100 kHz is 0.0112 dB under the ideal LDI response, almost all from the
OTA's finite gain (-0.0104 dB), and its noise estimate is 75.2 uVrms
(60.4 from kT/C, 44.8 from the OTAs); `make model` prints its error table.
Its offset term runs ota_fc in unity feedback on 20 fixed seeds of the
kit's MOS mismatch sections (`cornerMOSlv.lib`): over the three corners
the amplifier's input offset has a sigma of 1.05 to 1.06 mV, which the
ladder's DC gain takes to a sigma of 2.56 to 2.61 mV at the output (model
bench, same CI run), against 2.3 mV from the offset bench's 20 seeds of
the whole filter at tt (one third of its 3-sigma span). The testmode bench and `make twopass` judge each held level
against the model's prediction from their own netlist. `make twopass`
(five mismatch seeds at tt with integrator 1 extracted, on the sources of
commit 99c3e63) puts the worst half-difference of the two vref polarities
at 0.077 of its allowance, against 0.51 for a single pass (Two-pass test
mode, section 3). The sequencer is checked against a reference model
written apart from it (`verif/`), and goes through the stock OpenROAD flow
with `flow/config.mk` and `flow/constraint.sdc`.

Integrator 1 is drawn in Magic by `layout/integ1.tcl` and
`layout/integ1_top.tcl` (picture below, from `make layout-png`). The
capacitor array is at the bottom with its bus lines at its top edge. Above
it lie a channel of Metal3 tracks, the row of switches (top-plate switches
to the west, transmission gates to the east), a channel of clock tracks,
the TopMetal1 rails, and the amplifier turned a quarter with its inputs
facing the virtual grounds, then the CMFB. Each drawn cell is clean in the
kit's KLayout DRC and in LVS. Their areas from the same run are given in
the following table.

| cell | area (um^2) |
|---|---|
| sw_n | 12.3 |
| sw_tg | 49.1 |
| cmfb_sc | 1,045 |
| ota_fc | 5,593 |
| capbank1 (common centroid, one ring of dummies) | 30,392 |
| integ1, integ1_top | 57,350 |

![integrator 1 as drawn](doc/img/integ1_top.png)

The whole `.ci/run` on commit c80be5b took 43.0 minutes on 8 cores.
`signoff/ladder.toml` used 240 CPU-minutes in 42.3 minutes, and
`signoff/integ1.toml`, run beside it, 35.2 minutes of wall time and 47
CPU-minutes. Of the runs that print their CPU time, the slowest used 13.2
minutes (thd at tt). Both configurations end SIGNOFF PASS. The clone sat
where no `../shared/lock` is, so signoff's lock check had nothing to
compare there; `signoff lock`, run in the working copy on the same commit,
ends LOCK PASS (both locked limit files unchanged).

Every part of the specification that is not built yet, and every budget
still missed, is listed in `signoff/pending`, which CI prints. Four planted
faults are caught: a clock generator whose phase gates take hold before its
register (clock_runts), the feedthrough capacitor of integrator 1 wired to
the wrong halves of V3 (integ1_charge_transfer, 200 % at every corner), the
branches from integrator 2 into integrator 3 on the wrong phases, which the
model's capacitors do not show (model_agreement, +1.45 dB at every corner),
and a step count that ends a clock early in the sequencer (logic_bench, 274
failures).

The datasheet is `doc/datasheet.rst`. The crossings of the supply,
temperature and process ranges are given in
`doc/crossings.rst` and the two-pass test mode in `doc/twopass.rst`. Every
row is met at every crossing except ota_sat_margin, the plan's cascode
saturation budget, at 1.08 V and 85 C (13.1 mV slow, 12.3 mV fast), which
stands in `signoff/pending` after three recorded attempts.

## 3 Test mode

With test high, the sequencer resets the integrators for 4 clocks, then
switches the 1 pF test capacitor of integrator 1 between vrefp and vrefn
for 64 clocks, raises hold during the 64th period, and one clock after the
clock generator has stopped routes the integrator chosen by tsel to the test
pins. The tsel codes are given in the following table.

| tsel[1:0] | routed to atest_p, atest_n |
|---|---|
| 00 | none (test pins at vcm) |
| 01 | integrator 1 |
| 10 | integrator 2 |
| 11 | integrator 3 |

The testmode bench runs the three cycles as three ngspice processes side
by side, one for each tsel code, each with its own Icarus. The held level
is read 2 us after the stop. With vrefp minus vrefn at
0.4 V the ideal levels are 201.8 mV, 203.8 mV and 201.9 mV.

## 4 Tools and use

The project needs ngspice 45, xschem, Icarus Verilog 13, Magic, netgen,
KLayout and Python 3.11 with the packages in `requirements.txt`, on the
IHP SG13G2 kit under `PDK_ROOT`.
Sign-off is the machine's `signoff` command, which the project uses and does
not contain. Only a run whose last line reads SIGNOFF PASS is signed off.

Two commands do all the set-up on a fresh machine. The first runs the filter
at tt on its default stimulus and prints gain, attenuation and power; the
second passes the tests.

```
make filter
make test
```

`make layout` draws the drawn cells of integrator 1 from the scripts in
`layout/` into `build/layout/`.

CI runs `.ci/run`, which installs what it needs, builds the netlists and the
sequencer from source, runs `make test`, and then `signoff run` on every
configuration in `signoff/`.
