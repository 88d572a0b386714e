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
| dac_logic | spice/dac_logic.sp | RC-delayed DAC clock, retiming flip-flop, NRZ drivers, break-before-make HRZ gating, dout |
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

RESULTS_TABLE

## Running it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the sign-off command installed on the machine. Only a last line of `SIGNOFF PASS` from `signoff run signoff/jessdm.toml` is signed off.

```
make modulator      # the whole modulator at typical: density, swings, power and CPU time
make check          # pytest, then signoff run signoff/jessdm.toml, then the open items
```

`make check` is the project's test command and is what `.ci/run` calls. `make bench BENCH=ota1_loop CORNER=slow_cold` runs one testbench at one corner, and `make coefficients` prints the loop coefficients and element values.

Open items stand in `signoff/pending`, one row each, with the reason and the best figure so far.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file |
| benches/ | Plain ngspice testbenches, one per bench of signoff/jessdm.toml |
| jessdm/ | Coefficient derivation and the post-processing of the testbenches (Python) |
| tests/ | pytest, with cases/ (inputs written for the tests) and faults/ (deliberate test bug patches) |
| signoff/ | jessdm.toml, the locked limits copy jessdm.limits.toml, and pending |
| doc/ | Design review table and design notes |
