# jessdm

jessdm is a second-order continuous-time delta-sigma modulator IP for the sensor ADC of a microcontroller on IHP SG13G2, built from sg13_lv devices. It runs from a 6.4 MHz clock at an oversampling ratio of 64, so its signal band is 50 kHz, and it is specified for 62 dB peak SNDR from 1.08 to 1.32 V and -40 to 105 C. Full scale is 1.0 V differential peak.

Both active-RC integrators use OTAs with a gain-bandwidth product of only half the sampling rate (3.2 MHz). The loop error that such slow OTAs cause is cancelled by a half-return-to-zero (HRZ) DAC path into the second integrator, with coefficients derived for the design GBW and loop delay. The derivation follows the thesis "Low Power Continuous-Time Delta-Sigma ADC: The robustness of finite amplifier GBW compensation" (J. H. Nistad, NTNU, 2006), section 3.4 and appendix C.1. A constant-gm bias ties every OTA's transconductance to an rppd resistor, so GBW follows the same resistors and cap_cmim capacitors that set the integrator time constants.

## Block diagram

```
 vin --R1--+--[OTA1, C1]--x1--R2--+--[OTA2, C2]--x2--> StrongARM + SR latch --q--> DFF --> dout
           |                      |                        ^ clk                   ^ clkd (clk delayed ~4 ns)
 NRZ DAC1 -Rdac1          NRZ DAC2 -Rdac2                                           |
                          HRZ DAC  -Rh (clkd low, opposite sign)                    |
 all DACs switch vrefp/vrefn onto their resistors, driven by the retimed bit ------+
```

| Block | File | Contents |
|---|---|---|
| ota1, ota2 | spice/ota1.sp, spice/ota2.sp | Fully differential two-stage Miller OTA, NMOS input pair with split tails and rppd degeneration, cap_cmim Cc with rppd nulling resistor, resistive CM sensing. Both drawn; OTA2's output stage has supply ports of its own a side |
| rcdac1 | spice/rcdac1.sp | R1 = Rdac1 = 100 kOhm as four series units each, C1 = 31.25 pF as four units a side, NRZ DAC1 switches. Drawn |
| rcdac2 | spice/rcdac2.sp | R2 = 60.1 kOhm, Rdac2 = 279.8 kOhm, Rh = 328.3 kOhm as 2, 10 and 12 series units a side, C2 = 6.25 pF as two units a side, NRZ and HRZ switches. Drawn |
| comparator | spice/comparator.sp | PMOS-input StrongARM latch with NAND SR latch |
| dac_logic | spice/dac_logic.sp | DAC clock delayed by RC-loaded receivers, transmission-gate retiming flip-flop, NRZ drivers, break-before-make HRZ gating, dout; 60 transistors |
| bias | spice/bias.sp | Cascoded beta multiplier (K = 4, rppd Rb as three series units) with start-up, 1.0 uA to each OTA. Drawn |
| integrator1, integrator2, jessdm | spice/*.sp | Parents that the testbenches include. integrator1 and integrator2 are drawn |

The element values are the output of `python3 -m jessdm.coefficients` at td = 4 ns, with C1 drawn at 1.25 times its derived 25 pF, which centres the loop on the passives' spread (the bcs and wcs passives move every RC product from 0.825 to 1.2 times its design value).

### Ports of jessdm

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | Differential input, common mode at vcm |
| vrefp, vrefn | in | DAC references, 1.0 V and 0 V |
| vcm | in | Common mode of input, DAC and both OTA outputs, 0.5 V |
| clk | in | 6.4 MHz clock, 50% duty; the comparator decides on its rising edge |
| dout | out | Retimed bit, stable from td after each clk rising edge to td after the next; a 1 feeds back +FS |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

The present figures are from the run of `signoff run signoff/jessdm.toml` inside a clean-clone `.ci/run` of 33c8113 (46 of 47 rows met, the OTA2 sink margin open at fast_hot as listed in `signoff/pending`, 3 of 3 planted faults caught), beside those of the release's run of `signoff run --release signoff/jessdm.toml`. ota1, rcdac1, ota2, rcdac2 and bias are simulated from their extracted layouts (fingers merged), the comparator and the DAC logic from their schematics, at the corners tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 105 C, bcs passives). At the release only OTA1 and rcdac1 were extracted. The worst corner is given, and the span over corners where more than one value was read. Noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. Since the release the DAC logic holds 60 transistors instead of 92, C1 is drawn at 1.25 times its derived value, which centres the loop on the passives' spread, and the second integrator and the bias are drawn.

| Row | Limit | Release | Present | Worst at | Source |
|---|---|---|---|---|---|
| Density error at +/-0.5 FS, 192 cycles after 32 | at most 0.02 | 0 to 0.0052 | 0 to 0.0052 | tt, +0.5 FS | transistors, drawn blocks extracted |
| Density error at -0.75, 0, +0.75 FS, typical | at most 0.02 | 0 | 0 | | transistors, drawn blocks extracted |
| Power, every supply and reference, typical | at most 240 uW | 166.4 uW | 166.6 uW | tt | transistors, drawn blocks extracted |
| Input-referred noise, 20 Hz to 50 kHz | at most 40 uVrms | 29.5 to 35.7 uVrms | 29.8 to 35.9 uVrms | fast_hot | extracted, .noise estimate |
| First-integrator offset sigma, 30 samples | at most 2 mV | 0.92 mV | 0.77 mV | tt | extracted, fingers merged |
| OTA1 loaded GBW | 2.24 to 4.16 MHz | 2.60 to 3.84 MHz | 2.59 to 3.81 MHz (3.17 at tt) | fast_hot | extracted |
| OTA1 phase margin | at least 60 deg | 84.0 to 89.4 deg | 82.0 to 87.7 deg | fast_hot | extracted |
| OTA1 CM loop phase margin | at least 45 deg | 62.5 to 68.1 deg | 60.8 to 66.3 deg | slow_cold | extracted |
| OTA2 loaded GBW | 2.24 to 4.16 MHz | 2.59 to 3.95 MHz | 2.66 to 3.88 MHz (3.20 at tt) | fast_hot | extracted (schematic at the release) |
| OTA2 phase margin | at least 60 deg | 100.5 to 101.5 deg | 99.8 to 100.4 deg | fast_hot | extracted (schematic at the release) |
| OTA2 CM loop phase margin | at least 45 deg | 77.7 to 79.1 deg | 73.7 to 77.3 deg | fast_hot | extracted (schematic at the release) |
| Bias start-up from a discharged supply ramp | at most 20 us | 1.80 to 2.49 us | 1.47 to 2.68 us | fast_hot | extracted (schematic at the release) |
| Peak SNDR, tones in 0 to 50 kHz, input and comparator noise injected | at least 62 dB | 67.1 to 70.0 dB | 69.3 to 69.9 dB (69.9 at tt) | fast_hot | model, block-run parameters |
| Model peak x1 against the transistors, +0.5 FS | at most 15% | 3.9 to 6.7% | 3.3 to 5.6% | tt | model against extracted |
| Peak SNDR at the worst corner (stretch) | at least 68 dB | 67.1 dB, not met | 69.3 dB | fast_hot | model |
| Peak SNDR with both GBWs at 0.6 and 1.4 times (stretch) | at least 62 dB | 63.5 and 67.9 dB | 68.1 and 68.2 dB | fast_hot, slow_cold | model |
| Decimator bench, reset test, routing violations | 0 each | 0, 0, 0 | 0, 0, 0 | | Verilator, Icarus, OpenROAD |
| Decimator setup and hold slack, slow and fast, 5% derate | at least 0 | 123.05 and 0.173 ns | 123.05 and 0.173 ns | | OpenROAD |

The density rows are read by `modulator_dc` from a defined start (the latches set, both summing nodes at vcm), with the DC input applied from the first cycle, 32 settling cycles and 192 counted. The time from power-up to a valid bit stream is not specified. After a fast supply ramp both OTAs' outputs first fall to vss, and the stream stays wrong for longer than 32 cycles.

The design checks of the project's own configuration, from the same two runs:

| Check | Limit | Release | Present | Worst at |
|---|---|---|---|---|
| OTA1, OTA2 5% compression input | at least 100 mV | 118.1, 119.3 mV | 118.3, 141.2 mV | slow_cold |
| Peak v_sum of OTA1, OTA2 (-0.5, +0.5, +0.75 FS) | at most 50 mV | 44.0, 41.1 mV | 44.3, 34.8 mV | fast_hot |
| Peak x1, x2 (-0.5, +0.5, +0.75 FS) | at most 0.4 V | 0.260, 0.325 V | 0.180, 0.113 V | fast_hot |
| Second-stage bias over peak output current, OTA1, OTA2 | at least 1.2 | 2.80, 1.59 | 2.63 (slow_cold); 1.06 at fast_hot, not met, 1.40 at tt, 1.79 at slow_cold | slow_cold, fast_hot |
| HRZ to NRZ charge ratio against -kh/(2 k2), both bit values | within 10% | 4.3 to 5.6% | 4.4 to 5.6% | slow_cold, +0.75 FS |
| Noise gain at 10 kHz | 2.0 +/- 0.1 | 2.002 to 2.007 | 2.005 to 2.012 | |
| Known 3 mV input offset read back | 3 +/- 0.1 mV | 3.000 mV | 3.000 mV | tt |
| x1 at every integrator bench's operating point | at most 10 mV | below 1 uV | below 1 uV | |
| Comparator decision for 1 mV | at most 2 ns | 0.44 to 1.61 ns | 0.44 to 1.62 ns | slow_cold |
| Loop delay td, clk to DAC drive | at most 7 ns | 3.13 to 5.78 ns (4.02 at tt) | 3.05 to 5.90 ns (4.01 at tt) | slow_cold |
| HRZ pulse width | Ts/2 within 1.5 ns | 78.13 to 78.16 ns | 77.98 to 78.11 ns | |
| DAC1 edge skew, bit change to 1 against to 0, charge-equivalent | within 30 ps | +0.46 to +1.31 ps | +0.95 to +3.02 ps | slow_cold |
| Model peak SNDR with and without the OTA input curves | within 1 dB | 0.03 to 0.67 dB | 0.01 to 0.84 dB | slow_cold |
| Model with ideal parameters against the single-pole loop's 68.7 dB, -6 dBFS | within 1.5 dB | 1.00 dB | 1.00 dB | |
| Model tone at -6 dBFS over the integrators' block runs, timing at design values | at least 62 dB | | 68.7 to 68.9 dB | slow_cold |

OTA1's sink bias is read as 35 times the current into its ibias port, sensed at the port, because the extracted OTA1 has no named devices. Against the device current this ratio reads low, so the margin is understated. OTA2's output stage has supply ports of its own a side, so that its sink and output currents are read at the drawn leaf's ports as the sources' currents. Those currents also carry the comparator's kickback through the output devices' gate-source capacitances within about 0.5 ns of each clock edge, so the margin reads low against the devices' own currents (at tt and +0.75 FS, extracted, 1.40 at the ports against 2.08 from the devices probed in a one-off copy of the deck), and it misses 1.2 at fast_hot (design notes, OTA2 sink margin read at its ports).

### Run time

Run time is counted in yardsticks, the CPU time of the release's modulator_dc deck at tt and +0.5 FS, because machines of one kind differ in speed by about two times. `make runtime` builds the release's commit in a worktree under `build/` and runs its deck beside the present one, one core each, and times each whole command with `/usr/bin/time`. Every whole-loop run prints its accepted and rejected time points, Newton iterations, PSP and OSDI device counts, its CPU time (`cpu_s`, the ngspice process's user and system time, read by `jessdm/cputime.py`) and ngspice's analysis time (`analysis_s`, which this ngspice build counts as elapsed time and which therefore grows with the machine's load).

| Figure | Budget | Release | Present | Run |
|---|---|---|---|---|
| 224-cycle whole-loop transient | at most 0.5 yardstick | 1 yardstick | 0.835 yardstick, not met | `make runtime`: 197.9 against 237.0 CPU s of the whole commands side by side |
| model_sndr at one corner | at most half of the release's | 288 to 346 CPU s | 150 to 155 CPU s (0.45 to 0.52) | three side-by-side timings of `signoff sim ... model_sndr --corner tt` |
| Planted fault that moves a model figure, a corner | at most 0.5 yardstick | whole model_sndr | model_tone, 20 to 27 CPU s | `signoff sim ... model_tone` |
| Whole clean-clone `.ci/run` | at most 13 yardsticks | 28.9 yardsticks (6842 CPU s, 1588 s wall) | 19.0 yardsticks (4512 CPU s, 921 s wall), 0.66 of the release's; 16.7 yardsticks (3963 CPU s, 650 s wall) for c81316c alone on the machine; not met | two clean clones run one after the other on one 8-core machine with an empty HOME, each beside the same two spectrum runs, then one clean clone alone, against the 237.0 s yardstick of `make runtime` |

The whole-loop run holds 160 PSP devices instead of 192, and its time points are those that the truncation error needs at the clock and DAC edges. Every looser solver setting tried either stopped with "timestep too small" or moved the peak v_sum1 beyond the loop's run-to-run spread, so the budget stays open in `signoff/pending` with the attempts in the design notes (section Whole modulator). The 14 whole-loop transients of a CI run (11 in modulator_dc, 3 in model_swing) took 11.8 of the 16.7 yardsticks of the last clean clone, so the CI budget follows the whole-loop run's and stays open beside it. A later clean clone of 8c4ee56, alone on the same machine with an empty HOME, took 675 s wall and 3,930.6 s user and 46.3 s system CPU (16.8 yardsticks): `signoff/integrator1.toml` 68.4 s user and 5.0 s system in 29.6 s, `signoff/jessdm.toml` 3,818.3 s and 36.7 s in 598.4 s, as `make check` printed them.

With the second integrator and the bias drawn, every whole-loop run carries five extracted leaves, and a modulator_dc run took 216 to 263 CPU s and a model_swing replay 248 to 253 s. A clean clone of f5086d8, alone on the same kind of 8-core machine with an empty HOME, took 1,130 s wall and 5,656.3 s user and 54.4 s system CPU (24.1 yardsticks), as `.ci/run` printed them: `signoff/jessdm.toml` 5,479.0 s and 41.7 s in 1,077.9 s with six cores, beside `signoff/integrator1.toml` (85.4 s and 4.5 s in 50.4 s), `signoff/integrator2.toml` (26.1 s and 1.7 s in 14.9 s) and `signoff/bias.toml` (14.8 s and 1.2 s in 9.0 s) one after another on the other two. In that run the decimator flow failed, because its own make inherited the -j and -k flags of `make check`'s lanes; the lanes are now shell jobs (design notes, Configurations side by side). A clean clone of 33c8113, with that fixed, passed `.ci/run` in 1,106 s wall and 5,761.7 s user and 58.4 s system CPU (24.6 yardsticks): `signoff/jessdm.toml` 5,602.9 s and 46.8 s in 1,058.9 s, `signoff/integrator1.toml` 76.3 s and 4.0 s in 46.1 s, `signoff/integrator2.toml` 23.5 s and 1.6 s in 14.9 s and `signoff/bias.toml` 12.7 s and 1.0 s in 8.1 s. Its figures equal those of the first run, row for row, with the decimator rows read.

## Behavioural model and decimator

The behavioural model (`model/`, real-number SystemVerilog under Verilator, `make model`) takes every parameter from block runs at the corner: each OTA's GBW, DC gain, output resistance at a DAC edge and large-signal input curve, the RC products, DAC and HRZ levels, loop delay, HRZ timing, DAC edge time and skew, comparator delay and noise, and the extracted first integrator's input noise (`python3 -m jessdm.blockruns`). `model_sndr` runs those decks and then an amplitude sweep of the model, `model_swing` runs the transistor modulator at +0.5 FS and replays its bits through the model's first integrator, and `model_tone` runs only the integrators' decks and one noiseless tone at -6 dBFS, with the loop timing at its design values, which is the short bench that the planted Rh fault must fail. The model evaluates six runs side by side in one process and reproduces the release's bit streams exactly. The SNDR budget, built up one parameter group at a time (`python3 -m jessdm.budget`), and the model against the transistor spectrum are in the [datasheet](doc/datasheet.rst).

The sinc3 decimator by 64 (`rtl/sinc3_decimator.sv`) turns the bit stream into 20-bit words at 100 kHz. `decimator_bench` compares every word of seven streams, one of them from the model, with the bit-exact reference of `jessdm/sinc3.py` under Verilator, `decimator_reset` starts it from an unknown state in Icarus, and `flow/run.sh` takes it through the stock OpenROAD flow of ihp-sg13g2 at 6.4 MHz and times the slow and fast corners with a 5% derate.

## Drawn blocks

The first integrator (ota1, rcdac1 and their parent integrator1), the second integrator (ota2, rcdac2 and integrator2) and the bias block are drawn, each by one klayout.db script in `layout/` that places the kit's PCells and draws every wire. The scripts share `layout/primitives.py` (rectangles on named layers, wires, vias and via stacks, kit PCells, labelled ports and tap rings). `make layout` writes their GDS files to build/gds, and each block has a configuration of its own, `signoff/integrator1.toml`, `signoff/integrator2.toml` and `signoff/bias.toml`, which judges DRC, LVS and the extracted netlist and one row on the drawn block alone: the input-referred noise of integrator1, OTA2's GBW in integrator2 and the bias start-up. The comparator and the DAC logic are still simulated from their schematics.

![integrator1 layout](doc/figures/integrator1_layout.png)

![integrator2 layout](doc/figures/integrator2_layout.png)

| Cell | Size | Area | cap_cmim | Matching |
|---|---|---|---|---|
| rcdac1 | 326.1 x 258.2 um | 84,207 um2 | 41,610 um2 (49.4%) | R1p, R1n, Rdac1p and Rdac1n as four 25 kOhm units each in one row, ABCD DCBA ABCD DCBA, two grounded dummies at each end. C1 (31.25 pF a side) as a 2 x 4 array of 72.12 um units, ABBA over BAAB, the links of both halves on the same layers. DAC1 switches mirrored about their own axis |
| ota1 | 302.0 x 237.3 um | 71,665 um2 | 1,874 um2 (2.6%) | Drawn as two mirrored halves, every wire of one half with a mirrored twin. Input pair as a common-centroid quad with end dummies, tails (ten units a side), loads and control loads in common centroid, each pair of nets on neighbouring tracks between vss shields |
| integrator1 | 653.1 x 272.3 um | 177,847 um2 | 43,484 um2 (24.5%) | Summing nodes and outputs cross the channel straight, mirrored |
| rcdac2 | 357.8 x 81.0 um | 28,991 um2 | 8,314 um2 (28.7%) | R2, Rdac2 and Rh as 2, 10 and 12 equal series units a side, each resistor centred in one row of 48 units with two grounded dummies at each end. C2 (3.125 pF a side) as an ABBA row of four 45.59 um units. NRZ and HRZ switches mirrored about their own axis, the hz pair on it |
| ota2 | 151.8 x 102.1 um | 15,499 um2 | 787 um2 (5.1%) | Input pair as a common-centroid quad with end dummies, tails ABBA, fixed and CM loads in one nested ABBA row |
| integrator2 | 517.6 x 111.4 um | 57,643 um2 | 9,101 um2 (15.8%) | Both leaves side by side, no DAC or HRZ wire across the summing nodes |
| bias | 73.4 x 51.3 um | 3,762 um2 | none | K row K K N K K, cascode and PMOS mirror rows in common centroid, Rb as three series units |

Areas are the cells' boxes, as `signoff run` reports them, and cap_cmim the MIM area read from the GDS. The three blocks take 239,252 um2 as drawn, more than the 0.20 mm2 that the whole macro may take, so the macro's floorplan must compact integrator1 (a third of its box holds no shape).

The symmetry of the first integrator is checked on its extracted netlist: `make pairs` compares, for every pair of mirrored nets, the wire capacitance to every third net, to that net's mirror and in total, and fails on any difference over 2 fF (0 of 576 over; the worst, sum1p and sum1n in total, 283.95 and 285.64 fF). It also reads the centroids of OTA1's input pair, tails and loads from the GDS and fails when the two sides' centroids differ (0.000 um apart as drawn). `make check` runs it after the extraction.

Magic extracts every finger of a transistor as a device of its own, 335 in OTA1, which made the whole modulator run three times slower. `make extract` merges the parallel fingers back into one kit device each (`python3 -m jessdm.fingers`), with the summed widths and junction areas and every extracted capacitor kept, and the models configuration simulates those netlists for ota1, rcdac1, ota2, rcdac2 and bias. No testbench reads a device inside a drawn leaf: the OTA output and bias currents are sensed by 0 V sources at the leaves' ports in bench-side parents (`benches/integrator1_sensed.sp`, `benches/integrator2_sensed.sp`).

Schematic against extracted on the present design, each from one run of `signoff sim signoff/jessdm.toml BENCH --corner CORNER`, with `--schematic` for the schematic column. The integrator2 configuration reads OTA2's GBW with integrator2 extracted whole, fingers apart: 2.61, 3.13 and 3.78 MHz.

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| OTA1 GBW (ota1_loop) | slow_cold, tt, fast_hot | 2.615, 3.203, 3.853 MHz | 2.591, 3.170, 3.810 MHz |
| OTA1 phase margin (ota1_loop) | slow_cold, tt, fast_hot | 87.6, 85.4, 81.7 deg | 87.7, 85.6, 82.0 deg |
| OTA1 CM phase margin (ota1_loop) | slow_cold, tt, fast_hot | 60.3, 62.3, 65.8 deg | 60.8, 62.9, 66.3 deg |
| Input-referred noise (integrator1_noise) | slow_cold, tt, fast_hot | 29.83, 32.68, 35.84 uVrms | 29.85, 32.69, 35.85 uVrms |
| OTA2 GBW (ota2_loop) | slow_cold, tt, fast_hot | 2.699, 3.247, 3.940 MHz | 2.665, 3.202, 3.879 MHz |
| OTA2 phase margin (ota2_loop) | slow_cold, tt, fast_hot | 101.0, 100.7, 100.4 deg | 100.4, 100.1, 99.8 deg |
| OTA2 CM phase margin (ota2_loop) | slow_cold, tt, fast_hot | 80.5, 79.4, 78.5 deg | 77.3, 75.3, 73.7 deg |
| Bias start-up (bias_startup) | slow_cold, tt, fast_hot | 2.37, 1.71, 2.65 us | 2.15, 1.47, 2.68 us |
| Bias supply current and power (bias_startup) | slow_cold, tt, fast_hot | 2.168, 3.107, 4.497 uA | 2.168, 3.107, 4.496 uA (2.34, 3.73, 5.94 uW) |

The bias start-up is the last exit of either output from a 2% band after the supply ramp, read on the slow tail that follows the start-up kick, so it moves by up to 0.8 us between equivalent netlists while the final current agrees within 0.01% (design notes, Bias layout). A restart after a short power-down is not specified. At -40 C charge left on the cascode node can hold the start-up device off, and the bias then took longer than 20 us to restart.

## Transistor spectrum

These are transistor results of `make spectrum` (one run of modulator_sine a corner), `make spectrum-peak` (tt at -3 dBFS) and `make spectrum-nohrz` (tt with the HRZ path tied off), with OTA1 and rcdac1 extracted and every other block schematic, except the last row. The input is a coherent sine at 7.8125 kHz, 5 cycles in 4096, and 4096 cycles are counted after 256 settling cycles. The SNDR holds quantisation noise and distortion only, because ngspice devices are silent in transient. It is read with a Hann window over bins 2 to 32 (0 to 50 kHz), less the tone's bin and its two neighbours; the in-band noise leaves out the lobes of HD2 and HD3 as well.

| Run | Input | Cycles | SNDR | In-band noise | HD2 | HD3 | Peak x1 | Peak x2 | Run time |
|---|---|---|---|---|---|---|---|---|---|
| make spectrum-tt and two clock phases, present design | -6.0 dBFS | 4353 of 4353 each | 65.8 dB [64.1, 67.8] | -71.9 dBFS [-74.0, -70.2] | -91.4 dBc | -85.9 dBc | 0.149 to 0.162 V | 0.083 to 0.091 V | 64.0 to 73.3 min, analysis time |
| make spectrum-fast_hot and two clock phases, present design | -6.0 dBFS | 4353 of 4353 each | 68.7 dB [67.8, 69.7] | -74.9 dBFS [-75.8, -74.1] | -91.4 dBc | -81.9 dBc | 0.185 to 0.186 V | 0.124 to 0.127 V | 61.3 min, analysis time; 63.1 and 63.3 min CPU |
| make spectrum-tt, release | -6.0 dBFS | 4353 of 4353 | 68.0 dB | -74.0 dBFS | -96.3 dBc | -92.0 dBc | 0.186 V | 0.110 V | 107.6 min |
| make spectrum-slow_cold, release, with the 1 TOhm shunt | -6.0 dBFS | 4353 of 4353 | 69.0 dB | -75.0 dBFS | -94.9 dBc | -90.7 dBc | 0.161 V | 0.079 V | 94.2 min |
| make spectrum-fast_hot, release | -6.0 dBFS | 4353 of 4353 | 63.5 dB | -69.7 dBFS | -92.6 dBc | -77.5 dBc | 0.253 V | 0.220 V | 109.9 min |
| make spectrum-peak, tt, release | -3.0 dBFS | 4353 of 4353 | 68.9 dB | -72.2 dBFS | -92.7 dBc | -79.8 dBc | 0.212 V | 0.167 V | 107.0 min |
| make spectrum-nohrz, tt, schematic of an earlier state of the design | -6.0 dBFS | 4353 of 4353 | 60.8 dB | | -74.5 dBc | -78.2 dBc | 0.248 V | 0.175 V | 73.6 min |

The present design's rows are power means over three runs whose clock's first edge lies at 10.0, 10.3 and 10.6 ns, lowest and highest in brackets, because a noiseless loop repeats exactly and each run shows one of its limit cycles; the two shifted runs a corner are copies of the `make spectrum` deck with the clock and breakpoint sources moved, run by ngspice under `build/spectrum`. The tt runs lie 2.9 dB under the model's mean at tt and 2.2 dB under the same three runs of the centred design with the release's DAC logic (68.1 dB), both inside the 3.7 dB spread of the three runs (datasheet, section Model against the transistors); slow_cold was not run again. Run time is ngspice's analysis time, which this ngspice build counts as elapsed time, except where it says CPU. The release's rows come from one run each. The slow_cold run carries the 1 TOhm shunt that modulator_dc and modulator_sine now hold; without it the same run stopped with "timestep too small" after 3827 cycles, and the tt, fast_hot and -3 dBFS runs were made before the shunt was added. The model against these runs, with its spread over eight settling lengths, is in the datasheet (section Model against the transistors). Before the DAC logic was mended, the tt run read 67.9 dB with HD2 at -75.3 dBc.

![Spectrum at tt, present design, clock's first edge at 10.0 ns (64.1 dB, the lowest of the three runs)](doc/figures/spectrum_tt.png)

## Running it

The project needs ngspice 45, KLayout, Magic, Verilator, Icarus Verilog, Yosys and OpenROAD, OpenROAD-flow-scripts under `$FLOW_HOME` (platform ihp-sg13g2), the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the sign-off command installed on the machine. The plot scripts under `runs/` need matplotlib, which CI does not install. Only a last line of `SIGNOFF PASS` from `signoff run` on each configuration in `signoff/` is signed off.

```
make layout         # every drawn cell into build/gds
make extract        # the drawn leaves' extracted netlists, fingers merged, into build/extracted
make pairs          # mirrored-pair capacitance of the extracted integrator1 and OTA1's centroids
make snapshot       # the layout figures of integrator1 and integrator2
make modulator      # the whole modulator at typical: density, swings, power and CPU time
make check          # pytest, make pairs, then signoff run on every configuration in signoff/, then the open items
make crossings      # each block's shortest testbench at the crossings, outside CI
make model          # the behavioural model into build/model
make decimator      # decimator bench, reset test and flow, outside signoff
make yardstick      # the release's modulator_dc deck at tt and +0.5 FS, built from its commit under build/yardstick
make runtime        # the yardstick and the present deck side by side, and the present run in yardsticks
```

`make spectrum` runs the whole modulator with a sine input at tt, slow_cold and fast_hot, one core a corner, through `runs/spectrum.toml`, which CI does not run. Each corner takes over an hour. `make spectrum-peak` runs tt at -3 dBFS, `make spectrum-nohrz` runs tt on a copy of the project under `build/nohrz` with the HRZ path tied off by `runs/nohrz.patch`, and `make skew-load` runs loop_delay at the three corners on a copy with 180 fF added on d and on db by `runs/dac_load.patch`. `python3 -m jessdm.spectrum BITS` prints the SNDR, in-band noise, HD2 and HD3 of a record of 0/1 or +1/-1 bits, one a line, whose header line `# bits N tone_bin K` states its length and tone bin (or give `--length` and `--tone-bin`); a record that disagrees with its header, mixes the two alphabets or puts the tone outside bins 3 to N/128 - 1 fails with a message. `python3 -m jessdm.model search --params P [--set NAME=VALUE] [--scale NAME=FACTOR]` runs the peak search of `model_sndr` on changed parameters, for a what-if. The one-off runs of the design notes (solver settings, rppd voltages, comparator static current) have their configurations under `runs/`. They ran on the design of their day: the solver-settings decks of `runs/stops.toml` read OTA2's device currents, which only its schematic has now, so they run with `--schematic`.

`make check` is the project's test command and is what `.ci/run` calls. It runs the configurations side by side with `signoff run -j` shares that add up to the machine's cores, `signoff/jessdm.toml` on all but two and the drawn blocks' configurations one after another on those two, because each run otherwise takes every core and its time-outs are wall-clock. It prints each configuration's CPU and wall time, and `.ci/run` prints its own wall time and the CPU time of all it ran. `make bench BENCH=ota1_loop CORNER=slow_cold` runs one testbench at one corner, and `make coefficients` prints the loop coefficients and element values.

Open items stand in `signoff/pending`, one row each, with the reason and the best figure so far.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file |
| layout/ | One klayout.db script a drawn block (integrator1, integrator2, bias), the drawing primitives they share, and the script of the layout figures |
| benches/ | Plain ngspice testbenches, one per bench of the configurations, and modulator_sine for runs/spectrum.toml |
| jessdm/ | Coefficient derivation, the post-processing of the testbenches, the SNDR of a bit stream, the finger merge of extracted netlists, the mirrored-pair and centroid checks of the drawn first integrator, the block runs, the model driver and its benches, the SNDR budget and the decimator's reference (Python) |
| model/ | Real-number SystemVerilog model of the loop and its Verilator harness |
| rtl/, flow/ | Sinc3 decimator with its Verilator and Icarus benches, and its OpenROAD flow script and constraints |
| tests/ | pytest, with cases/ (inputs written for the tests) and faults/ (deliberate test bug patches) |
| signoff/ | jessdm.toml and the drawn blocks' configurations (integrator1, integrator2, bias), the locked limits copies, and pending |
| runs/ | Configurations, decks, patches and scripts of the runs outside CI (crossings, spectrum, solver settings, the DAC load, rppd voltages, comparator static current, bit comparison) and the plot scripts of the datasheet's figures |
| doc/ | Datasheet with its SNDR budget, design review table, design notes, crossings and figures |
