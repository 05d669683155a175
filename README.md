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
| outp, outn | output | differential output, valid from 3 ns before the early phase 1 falls through phase 2 |
| vcm | input | reference at vdd/2 |
| iref | input | 10 uA reference current |
| clk | input | 4 MHz clock, 50 % duty |
| test, rst_n, tsel[1:0] | input | test mode, sequencer reset (active low), integrator select |
| vrefp, vrefn | input | reference pair of the charge step |
| atest_p, atest_n | output | selected integrator's held output |

## 2 Results

Every figure in this section comes from one whole run of `.ci/run` in a
clean clone of commit ecc47e6 on 2026-12-24, unless a line says otherwise
(`signoff run signoff/ladder.toml` and `signoff run signoff/integ1.toml`,
corners tt, ss_cold and ff_hot). integ1 ends SIGNOFF PASS. The ladder ends
SIGNOFF OPEN: every row is met except `booster_ratio`, which stands in
`signoff/pending` after three recorded attempts (design note 1.14). That
run took 64.8 minutes, over the 60 minute budget (see below, and
`signoff/pending`).

In that run integrator 1 is its extracted layout, and ota_fc, cmfb_sc,
sw_tg and sw_n are extracted in integrators 2 and 3 as well, capacitance
only, with each transistor's fingers merged into one device
(`layout/reduce.py`). bias_casc, clkgen, testmux, hold_damp and the
capacitor arrays of integrators 2 and 3 are not drawn, so they are
simulated from their schematics; signoff therefore labels every
whole-filter figure "schematic". In the table's last column, "filter,
extracted" is the whole filter or its integrators in a loop bench with
integrator 1 extracted; "block, extracted" a block bench of the extracted
ota_fc, sw_tg or sw_n with bias_casc from its schematic; "block,
schematic" a block bench of clkgen or testmux from its schematic; "model" the error model on the simulated netlist's capacitors;
RTL, gates and routed the sequencer's logic runs. The ideal LDI response of the ratio table
has 0.100 dB of ripple to 200 kHz, -6.041 dB at 100 kHz and 34.32 dB at
600 kHz (`python3 -m model.synth`).

| row | figure | limit | worst (corner) | over the corners | source |
|---|---|---|---|---|---|
| function_typical | gain at 100 kHz less ideal LDI gain | -0.15 to 0.15 dB | -0.0097 dB (tt) | tt only | filter, extracted |
| passband_gain_100k | the same, every corner | -0.15 to 0.15 dB | -0.0109 dB (ss_cold) | -0.0109 to -0.0091 dB | filter, extracted |
| stopband_atten_600k | gain at 100 kHz less gain at 600 kHz | at least 32 dB | 34.37 dB (tt) | tt only | filter, extracted |
| thd_50k | THD, 0.6 Vppd at 50 kHz | at most -55 dBc | -77.9 dBc (ss_cold) | -84.5 to -77.9 dBc | filter, extracted |
| supply_power | mean supply power, two tones | at most 1.2 mW | 0.713 mW (tt) | tt only | filter, extracted |
| switch_settling | worst sampling branch, full swing | at most 0.1 % | 0.0005 % (ss_cold) | 0.0003 to 0.0005 % | filter, extracted |
| ota_pm_phase1 | differential phase margin, phase 1 | at least 55 deg | 77.5 deg (ss_cold) | 77.5 to 79.9 deg | filter, extracted |
| ota_pm_phase2 | differential phase margin, phase 2 | at least 55 deg | 76.0 deg (ss_cold) | 76.0 to 82.5 deg | filter, extracted |
| ota_pm_hold | differential phase margin, every phase low | at least 55 deg | 58.4 deg (ff_hot) | 58.4 to 66.1 deg | filter, extracted |
| cmfb_pm | common-mode phase margin | at least 55 deg | 92.3 deg (ff_hot) | 92.3 to 94.1 deg | filter, extracted |
| loop_crossover | integrator loop crossover, integrating phase | at least 13 MHz | 26.2 MHz (ff_hot) | 26.2 to 34.2 MHz | filter, extracted |
| booster_pm | cascode booster's own loop, main loop closed | at least 55 deg | 63.5 deg (ff_hot) | 63.5 to 64.1 deg | filter, extracted |
| booster_ratio | booster unity gain over main crossover | at least 1.5 | **0.431 (ss_cold), missed** | 0.431 to 0.498 | filter, extracted |
| bias_servo_pm | bias_casc servo loop | at least 55 deg | 108.2 deg (ss_cold) | 108.2 to 108.8 deg | block, extracted |
| startup_time | from the end of a 2 us supply ramp, bias and output common mode within 20 mV of vcm | at most 5 us | 1.62 us (ss_cold) | 1.62 us | filter, extracted |
| output_offset | differential offset, mean and 3 sigma, 20 seeds | -25 to 25 mV | -6.7 to +6.6 mV (tt) | tt only | filter, extracted |
| held_level_int1 | held level against the model's prediction, over its allowance | at most 1 | 0.048 (ss_cold) | 0.013 to 0.048 | filter, extracted |
| held_level_int2 | the same, integrator 2 | at most 1 | 0.050 (ss_cold) | 0.022 to 0.050 | filter, extracted |
| held_level_int3 | the same, integrator 3 | at most 1 | 0.073 (ss_cold) | 0.042 to 0.073 | filter, extracted |
| ota_gain_range | OTA gain at the output range ends | at least 60 dB | 67.6 dB (ss_cold) | 67.6 to 69.8 dB | block, extracted |
| ota_sat_margin | least Vds less Vdsat at the range ends, clocked common mode | at least 50 mV | 55.1 mV (ss_cold) | 55.1 to 58.1 mV | block, extracted |
| ota_op_fallbacks, ota_op_settled | operating points by fallback; move in 20 us | 0; at most 1 mV | 0; 0 mV | every corner | block, extracted |
| tail_headroom | input tail source to drain | at least 0.15 V | 0.231 V (ss_cold) | 0.231 to 0.258 V | block, extracted |
| integrator_settling | integrator output move in its hold phase over its step | at most 0.05 % | 0.0163 % (ff_hot) | 0.0025 to 0.0163 % | filter, extracted |
| switch_ron_tg | transmission gate, vcm plus and minus 0.18 V | at most 5 kohm | 4.04 kohm (ss_cold) | 0.89 to 4.04 kohm | block, extracted |
| switch_ron_n | top-plate switch, 50 mV below to 100 mV above vcmi | at most 5 kohm | 4.76 kohm (ff_hot) | 3.26 to 4.76 kohm | block, extracted |
| clock_nonoverlap | gap between the phases | at least 3 ns | 5.37 ns (ff_hot) | 5.37 to 6.47 ns | block, schematic |
| clock_early_lead_min, _max | early phase lead | 1.5 to 4 ns | 2.26 ns (ff_hot), 2.63 ns (ss_cold) | 2.26 to 2.63 ns | block, schematic |
| clock_edges | 10 to 90 % edge, 0.6 pF | at most 1 ns | 0.55 ns (ss_cold) | 0.31 to 0.55 ns | block, schematic |
| clock_phase_width | shortest phase | at least 105 ns | 115.4 ns (ss_cold) | 115.4 to 117.1 ns | block, schematic |
| clock_held, _last_period, _runts | pulses after hold, last period whole, runts | 0, 1, 0 | 0, 1, 0 | every corner | block, schematic |
| clock_test_idle, _held, clock_hold_state | test phases and hd off their rails, as a fraction of vdd | at most 0.1 | 0.0082, 0.0061, 0.0022 (ff_hot) | every corner | block, schematic |
| clock_test_follow | test-phase edges without their phase's edge | 0 | 0 | every corner | block, schematic |
| clock_test_nonoverlap | gap between the test phases | at least 3 ns | 5.42 ns (ff_hot) | 5.42 to 6.56 ns | block, schematic |
| testmux_routes, testmux_settle | wrong routes; 10 pF error at 2 us | 0; at most 0.1 % | 0; 0.034 % (ss_cold) | every corner | block, schematic |
| test_transfers_min, _max | pulses of the test phase t1 with step_en high | exactly 64 | 64 | every corner | filter, extracted |
| test_phases_held | phase pulses after the stop | 0 | 0 | every corner | filter, extracted |
| test_vg_error | virtual-ground error at the hold over its bound | at most 1 | 0.126 (ss_cold) | 0.109 to 0.126 | filter, extracted |
| integ1_charge_transfer | worst branch charge per clock against the table, extracted integ1_top alone | at most 0.5 % | 0.179 % (ss_cold) | 0.169 to 0.179 % | integ1_top, extracted |
| capbank1_ratio_geometry | drawn ratio against the table, extracted capbank1 | at most 0.1 % | 0.0002 % | geometry | geometry |
| capbank1_feedthrough_geometry | drawn feedthrough ratio, extracted capbank1 | at most 0.5 % | 0.0015 % | geometry | geometry |
| model_agreement | model gain at 100 kHz less the transistors' gain | -0.1 to 0.1 dB | +0.0047 dB (tt) | +0.0009 to +0.0047 dB | model against filter, extracted |
| model_tones | model against the transistors at 100, 190 and 600 kHz | -0.05 to 0.05 dB | +0.032 dB (ss_cold) | +0.005 to +0.032 dB | model against filter, extracted |
| inband_noise (stretch) | in-band output noise, an estimate from .noise and kT/C (model) | at most 120 uVrms | 90.6 uVrms (ff_hot) | 69.9 to 90.6 uVrms | model |
| ripple_mismatch (stretch) | worst passband ripple over 40 capacitor-mismatch seeds (model) | at most 0.2 dB | 0.1010 dB | 0.1010 dB | model |
| logic_bench, logic_reset | sequencer RTL against its reference model; outputs unknown after reset | 0; 0 | 0; 0 | RTL | RTL |
| gates_bench, gates_reset | the same benches on the synthesized netlist | 0; 0 | 0; 0 | zero-delay gates | gates |
| flow_violations | routing violations, OpenROAD on sg13g2_stdcell | 0 | 0 | routed | routed |
| flow_setup_slack, flow_hold_slack | worst slack, slow and fast corners, 5 % derate | at least 0 ns | 197.27 ns, 0.090 ns | routed | routed |
| flow_derate | on-chip variation derate applied | at least 5 % | 5 % | routed | routed |

The outputs are valid from 3 ns before the early phase 1 falls, through
phase 2: every clocked bench reads an output 3 ns before its integrator's
own early phase falls, ahead of the kick that the switches give as they
open (design note 2.19). The response bench also reads the gain in the
middle of the following phase 2, where a later stage may sample the held
output: -6.0508, -6.0527 and -6.0503 dB at tt, ss_cold and ff_hot,
within 0.001 dB of the gain at the first read (-6.0507, -6.0520 and
-6.0502 dB). The +0.055 dB that the README gave for commit c80be5b was
read on the phase-1 edge, inside that kick.

With the test capacitor on clkgen's registered test phases, integrator 1's
virtual ground carries 2.97 pF of switched capacitance in phase 1 instead
of 3.97 pF, which raises its feedback factor from about 0.42 to about 0.48
(an estimate from the capacitor table, as in the design review's third
part). Its loop crossover in phase 1 went from 22.5 MHz (tt, commit
c80be5b) to 26.7 MHz (tt, this run), and its settle figure at ss, 1.08 V,
85 C from 0.0490 % to 0.0121 % (settle bench, `signoff sim
sweeps/crossings.toml settle --corner ss_1v08_85` on ecc47e6's sources,
which also hold the redrawn array). The hold damping keeps every held
output within 0.0012 % of its level from 100 ns after the stop (testmode
bench, figure held_settle_max_pct, every corner). The boosters cross over
at 32.5 to 38.7 MHz, 1.11 to 1.33 times integrator 1's main crossover but
0.43 to 0.50 times integrator 2's (66 to 90 MHz).

The error and noise model (`model/errors.py`) runs the ladder's state
equations with the capacitors of the simulated netlist, the OTA's gain and
input capacitance from block runs, kT/C and OTA noise, each node driven
through the period equations with a unit charge. Its noise estimate is
79.3 uVrms at tt (59.1 from kT/C, 52.9 from the OTAs, of which 17.8 is
sampled in their hold phases) and 90.6 uVrms at ff_hot; `make model`
prints its error table. The testmode bench and `make twopass` judge each
held level against the model's prediction from their own netlist. `make
twopass` (five mismatch seeds at tt with integrator 1 extracted, on the
sources of commit 99c3e63) puts the worst half-difference of the two vref
polarities at 0.077 of its allowance, against 0.51 for a single pass
(Two-pass test mode, section 3). The sequencer is checked against a
reference model written apart from it (`verif/`), and goes through the
stock OpenROAD flow with `flow/config.mk` and `flow/constraint.sdc`.

Integrator 1 is drawn in Magic by `layout/integ1.tcl` and
`layout/integ1_top.tcl` (picture below, from `make layout-png`). The
capacitor array is at the bottom with its bus lines at its top edge. Its
rows are given whole: a row that holds an integrating capacitor holds only
that half's integrating and test units, and each branch capacitor has a
row with its p half west and its n half east, so that no virtual-ground
track crosses a moving bottom plate (design note 3.18). Extracted, xp and
xn couple by 13.9 fF (83.2 fF before the redraw) and see 61.7 fF each to
vss. Above the array lie a channel of Metal3 tracks, the row of switches,
a channel of clock tracks, the TopMetal1 rails, and the amplifier turned a
quarter with its inputs facing the virtual grounds, then the CMFB. Each
drawn cell is clean in the kit's KLayout DRC and in LVS. Their areas from
the same run are given in the following table.

| cell | area (um^2) |
|---|---|
| sw_n | 12.3 |
| sw_tg | 49.1 |
| cmfb_sc | 1,045 |
| ota_fc | 5,593 |
| capbank1 (common centroid, one ring of dummies) | 30,392 |
| integ1, integ1_top | 57,651 |

![integrator 1 as drawn](doc/img/integ1_top.png)

The whole `.ci/run` on commit ecc47e6 took 64.8 minutes on 8 cores.
`signoff/ladder.toml` used 367 CPU-minutes in 63.7 minutes with six cores
(spec 50.8 minutes, then the planted faults 13.0 minutes, of which the
model bench's fault took all), and `signoff/integ1.toml`, beside it on two
cores, 31 CPU-minutes in 20.2 minutes. The slowest runs were the test-mode
cycles (nine ngspice runs of about 14 CPU-minutes, 39 s per simulated
microsecond), thd (about 19 minutes a corner) and the model bench's three
tones (10.5 minutes a corner). integ1_step runs at reltol 1e-3: at tt its
worst branch read 0.0359 % against 0.0343 % at 1e-4 for 233 s of CPU
against 436 s (on the array before its redraw), and 0.170 % on this
array, 296 s. A second whole run with the ladder on all eight cores and
integ1 on one (commit fa7bfae, same figures to the last digit) took 66.2
minutes: the ladder's spec took 49.9 minutes instead of 50.8, but its
faults 15.0 instead of 13.0, and integ1 43.6 minutes, so `.ci/run` is back
to six and two cores. The 60 minute budget is missed and stands in
`signoff/pending`: after the ladder's spec the planted integrator 3 fault
reruns the model bench, whose three-tone transient takes 10.5 minutes a
corner, and the test mode's nine cycles take about 126 of the ladder's 367
CPU-minutes.

Every part of the specification that is not built yet, and every budget
still missed, is listed in `signoff/pending`, which CI prints. Four planted
faults are caught: a clock generator whose phase gates take hold before its
register (clock_runts), the feedthrough capacitor of integrator 1 wired to
the wrong halves of V3 (integ1_charge_transfer at every corner), the
branches from integrator 2 into integrator 3 on the wrong phases, which the
model's capacitors do not show (model_agreement), and a step count that
ends a clock early in the sequencer (logic_bench).

The datasheet is `doc/datasheet.rst`, the two-pass test mode
`doc/twopass.rst`. The crossings of the supply, temperature and process
ranges (`make crossings`, `doc/crossings.rst`) have not been run on the
current tree; the last block runs there predate the read window, the
reference current and this array, and the pending list says so. Of those,
the settle bench at ss, 1.08 V, 85 C was rerun on ecc47e6's sources
(above), and the cascode saturation budget at 1.08 V and 85 C stands in
`signoff/pending` after three recorded attempts.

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
