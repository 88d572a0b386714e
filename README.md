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
| ota1, ota2 | spice/ota1.sp, spice/ota2.sp | Fully differential two-stage Miller OTA, NMOS input pair with split tails and rppd degeneration, cap_cmim Cc with rppd nulling resistor, resistive CM sensing |
| rcdac1 | spice/rcdac1.sp | R1 = Rdac1 = 100 kOhm, C1 = 25 pF, NRZ DAC1 switches |
| rcdac2 | spice/rcdac2.sp | R2 = 60.1 kOhm, Rdac2 = 279.8 kOhm, Rh = 328.3 kOhm, C2 = 6.25 pF, NRZ and HRZ switches |
| comparator | spice/comparator.sp | PMOS-input StrongARM latch with NAND SR latch |
| dac_logic | spice/dac_logic.sp | Inverter-delayed DAC clock (two RC-loaded inverter stages), retiming flip-flop, NRZ drivers, break-before-make HRZ gating, dout |
| bias | spice/bias.sp | Cascoded beta multiplier (K = 4, rppd Rb) with start-up, 1.0 uA to each OTA |
| integrator1, integrator2, jessdm | spice/*.sp | Parents that the testbenches include |

The element values are the output of `python3 -m jessdm.coefficients` at td = 4 ns.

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

Figures are from one run of `signoff run signoff/jessdm.toml` on the schematic netlists (no block is drawn yet), at the corners tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 105 C, bcs passives). The worst corner is given, and the span over corners where more than one value was read. Noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| Density error at +/-0.5 FS, 192 cycles after 32 | at most 0.02 | 0 to 0.0052 | fast_hot, -0.5 FS | schematic |
| Density error at -0.75, 0, +0.75 FS, typical | at most 0.02 | 0 | tt | schematic |
| Power, every supply and reference, typical | at most 240 uW | 143.1 uW | tt | schematic |
| Input-referred noise, 20 Hz to 50 kHz | at most 40 uVrms | 29.5 to 35.8 uVrms | fast_hot | schematic, .noise estimate |
| First-integrator offset sigma, 30 samples | at most 2 mV | 0.72 mV | tt | schematic |
| OTA1 loaded GBW | 2.24 to 4.16 MHz | 2.61 to 3.84 MHz (3.20 at tt) | fast_hot | schematic |
| OTA1 phase margin | at least 60 deg | 81.6 to 87.5 deg | fast_hot | schematic |
| OTA1 CM loop phase margin | at least 45 deg | 60.5 to 68.5 deg | slow_cold | schematic |
| OTA2 loaded GBW | 2.24 to 4.16 MHz | 2.59 to 3.95 MHz (3.20 at tt) | fast_hot | schematic |
| OTA2 phase margin | at least 60 deg | 100.5 to 101.5 deg | fast_hot | schematic |
| OTA2 CM loop phase margin | at least 45 deg | 77.7 to 79.1 deg | fast_hot | schematic |
| Bias start-up from a discharged supply ramp | at most 20 us | 1.80 to 2.49 us | slow_cold | schematic |
| Peak SNDR, model | at least 62 dB | not built | | |
| Model swing against the transistors | at most 15% | not built | | |

The design checks of the project's own configuration, from the same run:

| Check | Limit | Result | Worst at |
|---|---|---|---|
| OTA1, OTA2 5% compression input | at least 100 mV | 118.0, 119.3 mV | slow_cold |
| Peak v_sum of OTA1, OTA2 (-0.5, +0.5, +0.75 FS) | at most 50 mV | 48.4, 38.0 mV | fast_hot, tt at +0.75 FS |
| Peak x1, x2 (-0.5, +0.5, +0.75 FS) | at most 0.4 V | 0.219, 0.187 V | tt, +0.75 FS |
| Second-stage bias over peak output current, OTA1, OTA2 | at least 1.2 | 2.37, 1.59 | slow_cold |
| HRZ to NRZ charge ratio against -kh/(2 k2), both bit values | within 10% | 4.2 to 5.6% | slow_cold, +0.75 FS |
| Noise gain at 10 kHz | 2.0 +/- 0.1 | 2.002 to 2.007 | |
| Noise below and above 2 kHz, typical | printed | 11.1 and 30.4 uVrms | tt |
| Known 3 mV input offset read back | 3 +/- 0.1 mV | 2.999 mV | tt |
| x1 at every integrator bench's operating point | at most 10 mV | below 1 uV | |
| Comparator decision for 1 mV | at most 2 ns | 0.43 to 1.60 ns | slow_cold |
| Loop delay td, clk to DAC drive | at most 7 ns | 3.13 to 5.79 ns (3.99 at tt) | slow_cold |
| HRZ pulse width | Ts/2 within 1.5 ns | 78.13 to 78.15 ns | |

A whole-modulator transient of 224 cycles (modulator_dc) took 213 to 233 CPU seconds in that run, against a budget of 240.

## Transistor spectrum

These are transistor results from `make spectrum` (tt, slow_cold, fast_hot) and `make spectrum-nohrz` (tt with the HRZ path tied off), each one run of modulator_sine on the schematic netlists. The first integrator is not yet extracted in these runs. The input is a coherent sine of 0.5 FS (-6.0 dBFS) at 7.8125 kHz, 5 cycles in 4096, and 4096 cycles are counted after 256 settling cycles. The SNDR holds quantisation noise and distortion only, because ngspice devices are silent in transient. It is read with a Hann window over bins 2 to 32 (0 to 50 kHz), less the tone's bin and its two neighbours.

| Run | Cycles | SNDR | HD2 | HD3 | Peak x1 | Peak x2 | CPU |
|---|---|---|---|---|---|---|---|
| make spectrum, tt | 4353 of 4353 | 66.2 dB | -78.0 dBc | -83.2 dBc | 0.184 V | 0.107 V | 75.1 min |
| make spectrum, slow_cold | 4353 of 4353 | 65.4 dB | -70.5 dBc | -77.7 dBc | 0.167 V | 0.083 V | 75.2 min |
| make spectrum, fast_hot | 4353 of 4353 | 66.4 dB | -85.4 dBc | -82.2 dBc | 0.242 V | 0.188 V | 72.7 min |
| make spectrum-nohrz, tt | 4353 of 4353 | 60.8 dB | -74.5 dBc | -78.2 dBc | 0.248 V | 0.175 V | 73.6 min |

![Spectrum at tt](doc/figures/spectrum_tt.png)

## Running it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the sign-off command installed on the machine. Only a last line of `SIGNOFF PASS` from `signoff run signoff/jessdm.toml` is signed off.

```
make modulator      # the whole modulator at typical: density, swings, power and CPU time
make check          # pytest, then signoff run signoff/jessdm.toml, then the open items
```

`make spectrum` runs the whole modulator with a sine input at tt, slow_cold and fast_hot, one core a corner, through `runs/spectrum.toml`, which CI does not run. Each corner takes over an hour. `make spectrum-nohrz` runs tt on a copy of the project under `build/nohrz` with the HRZ path tied off by `runs/nohrz.patch`. `python3 -m jessdm.spectrum BITS` prints the SNDR, HD2 and HD3 of a file of 0/1 or +1/-1 bits.

`make check` is the project's test command and is what `.ci/run` calls. `make bench BENCH=ota1_loop CORNER=slow_cold` runs one testbench at one corner, and `make coefficients` prints the loop coefficients and element values.

Open items stand in `signoff/pending`, one row each, with the reason and the best figure so far.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file |
| benches/ | Plain ngspice testbenches, one per bench of signoff/jessdm.toml, and modulator_sine for runs/spectrum.toml |
| jessdm/ | Coefficient derivation, the post-processing of the testbenches and the SNDR of a bit stream (Python) |
| tests/ | pytest, with cases/ (inputs written for the tests) and faults/ (deliberate test bug patches) |
| signoff/ | jessdm.toml, the locked limits copy jessdm.limits.toml, and pending |
| doc/ | Design review table, design notes and figures |
| runs/ | Configuration, patch and plot script of the runs outside CI |
