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
following table, worst corner first. Every figure comes from the schematic
(no block is drawn yet), from `signoff run signoff/ladder.toml` at corners
tt, ss_cold and ff_hot unless the run column says otherwise.

| row | figure | limit | worst (corner) | range over corners | run |
|---|---|---|---|---|---|
RESULT_ROWS

The whole-filter transient runs at about 15 s of CPU per simulated
microsecond with reltol 1e-3 and 30 s with 1e-4 (response and thd benches
at tt). SPEED_LINE

Figures not yet met, and every row, cell and fault not built yet, are listed
in `signoff/pending`, which CI prints.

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

The held level is read 2 us after the stop. With vrefp minus vrefn at
0.4 V the ideal levels are 201.8 mV, 203.8 mV and 201.9 mV.

## 4 Tools and use

The project needs ngspice 45, xschem, Icarus Verilog 13 and Python 3.11 with
the packages in `requirements.txt`, on the IHP SG13G2 kit under `PDK_ROOT`.
Sign-off is the machine's `signoff` command, which the project uses and does
not contain. Only a run whose last line reads SIGNOFF PASS is signed off.

Two commands do all the set-up on a fresh machine. The first runs the filter
at tt on its default stimulus and prints gain, attenuation and power; the
second passes the tests.

```
make filter
make test
```

CI runs `.ci/run`, which installs what it needs, builds the netlists and the
sequencer from source, runs `make test`, and then `signoff run` on every
configuration in `signoff/`.
