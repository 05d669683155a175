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

The rows of the specification and of this project are given in the
following table with their worst corner. Every figure comes from the
schematic and from one whole run of `.ci/run` in a clean clone on
2026-12-23 (`signoff run signoff/ladder.toml` and `signoff run
signoff/integ1.toml`, corners tt, ss_cold and ff_hot). Both ended SIGNOFF
OPEN. The switches, the CMFB and the capacitor array of integrator 1 are
drawn, DRC and LVS clean, but the OTA and the integrator cell are not, so
no whole-filter run uses an extracted netlist yet. The ideal LDI response
of the ratio table has 0.100 dB of ripple to 200 kHz, -6.041 dB at
100 kHz and 34.32 dB at 600 kHz (`python3 -m model.synth`).

| row | figure | limit | worst (corner) | over the corners |
|---|---|---|---|---|
| function_typical | gain at 100 kHz less ideal LDI gain | -0.15 to 0.15 dB | +0.054 dB (tt) | tt only |
| passband_gain_100k | the same, every corner | -0.15 to 0.15 dB | +0.078 dB (ff_hot) | +0.002 to +0.078 dB |
| stopband_atten_600k | gain at 100 kHz less gain at 600 kHz | at least 32 dB | 34.36 dB (tt) | tt only |
| thd_50k | THD, 0.6 Vppd at 50 kHz | at most -55 dBc | -72.6 dBc (ff_hot) | -82.9 to -72.6 dBc |
| supply_power | mean supply power, two tones | at most 1.2 mW | 0.765 mW (tt) | tt only |
| switch_settling | worst sampling branch, full swing | at most 0.1 % | 0.0023 % (ss_cold) | 0.0007 to 0.0023 % |
| ota_pm_phase1 | differential phase margin, phase 1 | at least 55 deg | 76.9 deg (ff_hot) | 76.9 to 79.5 deg |
| ota_pm_phase2 | differential phase margin, phase 2 | at least 55 deg | 75.1 deg (ss_cold) | 75.1 to 82.1 deg |
| cmfb_pm | common-mode phase margin | at least 55 deg | 93.7 deg (ss_cold) | 93.7 to 96.4 deg |
| startup_time | bias, and output common mode within 20 mV of vcm | at most 5 us | 1.62 us (ss_cold) | 1.50 to 1.62 us |
| output_offset | differential offset, mean and 3 sigma, 20 seeds | -25 to 25 mV | -5.3 to +4.5 mV (tt) | tt only |
| held_level_int1 | held level error over its allowance | at most 1 | 0.053 (ss_cold) | 0.044 to 0.053 |
| held_level_int2 | held level error over its allowance | at most 1 | 0.048 (ss_cold) | 0.037 to 0.048 |
| held_level_int3 | held level error over its allowance | at most 1 | 0.076 (ss_cold) | 0.067 to 0.076 |
| ota_gain_range | OTA gain at the output range ends | at least 60 dB | 67.0 dB (ff_hot) | 67.0 to 68.0 dB |
| ota_op_fallbacks | amplifier bench points solved by the transient fallback | 0 | 0 | every corner |
| ota_op_settled | node move in 20 us of transient from the operating point | at most 1 mV | 0.0001 mV (ff_hot) | every corner |
| tail_headroom | input tail source to drain | at least 0.15 V | 0.229 V (ss_cold) | 0.229 to 0.284 V |
| loop_crossover | integrator loop crossover, integrating phase | at least 13 MHz | 29.0 MHz (ff_hot) | 29.0 to 44.8 MHz |
| integrator_settling | integrator settling error, 0.6 V input step | at most 0.05 % | 0.0064 % (ff_hot) | 0.0019 to 0.0064 % |
| switch_ron_tg | transmission gate, vcm plus and minus 0.18 V | at most 5 kohm | 4.04 kohm (ss_cold) | 0.89 to 4.04 kohm |
| switch_ron_n | top-plate switch near vcmi | at most 5 kohm | 4.37 kohm (ff_hot) | 2.31 to 4.37 kohm |
| clock_nonoverlap | gap between the phases | at least 3 ns | 5.37 ns (ff_hot) | 5.37 to 6.47 ns |
| clock_early_lead_min, _max | early phase lead | 1.5 to 4 ns | 2.26 ns (ff_hot), 2.63 ns (ss_cold) | 2.26 to 2.63 ns |
| clock_edges | 10 to 90 % edge, 0.6 pF | at most 1 ns | 0.54 ns (ss_cold) | 0.31 to 0.54 ns |
| clock_phase_width | shortest phase | at least 105 ns | 115.4 ns (ss_cold) | 115.4 to 117.0 ns |
| clock_held, _last_period, _runts | pulses after hold, last period whole, runts | 0, 1, 0 | 0, 1, 0 | every corner |
| testmux_routes, testmux_settle | wrong routes; 10 pF error at 2 us | 0; at most 0.1 % | 0; 0.034 % (ss_cold) | every corner |
| test_transfers_min, _max | phase-1 pulses with step_en high | exactly 64 | 64 | every corner |
| test_phases_held | phase pulses after the stop | 0 | 0 | every corner |
| test_vg_error | virtual-ground error at the hold over its bound | at most 1 | 0.155 (ff_hot) | 0.131 to 0.155 |
| integ1_charge_transfer | worst branch charge per clock against the table, integ1 alone | at most 0.5 % | 0.101 % (ff_hot), schematic only | 0.084 to 0.101 % |
| capbank1_ratio_geometry | drawn ratio against the table, extracted capbank1 | at most 0.1 % | 0.0002 % | geometry |
| capbank1_feedthrough_geometry | drawn feedthrough ratio, extracted capbank1 | at most 0.5 % | 0.0015 % | geometry |
| model_agreement, logic_bench, logic_reset, flow_violations, flow_setup_slack, flow_hold_slack, flow_derate | | | not built yet (pending) | |

The start-up bench reads each output's common mode against vcm where the
next stage samples it. The static common-mode error was at most 10.6 mV
at tt, 3.3 mV at ss_cold and 12.4 mV at ff_hot (integrator 2 in each).

The drawn cells of integrator 1, each clean in the kit's KLayout DRC and in
LVS, are given in the following table with their areas from the same run.
The integrator cell and its wrapper are not drawn yet, so integ1 has no
area.

| cell | area (um^2) |
|---|---|
| sw_n | 12.3 |
| sw_tg | 49.1 |
| cmfb_sc | 1,045 |
| capbank1 (common centroid, one ring of dummies) | 29,483 |

The whole `.ci/run` took 61.9 minutes on 8 cores, just over the 60 minute
target. `signoff/ladder.toml` took 61.4 minutes of wall time and 409
CPU-minutes, and `signoff/integ1.toml`, run beside it, 15.0 minutes and 23
CPU-minutes. The test mode's three cycles ran side by side at 50 s of CPU
per simulated microsecond under full load, but signoff started that bench
only after the offset samples, 37 minutes into the run, which set the
critical path. The thd runs took 21 minutes of CPU each (24 s per
microsecond) and the integ1_step runs 7.5 minutes each at reltol 1e-4.

Every row, cell and fault of the specification that is not built yet, and
every budget still missed, is listed in `signoff/pending`, which CI prints.
The one planted fault so far (a clock generator whose phase gates take hold
before its register) is caught by the clkgen bench.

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
