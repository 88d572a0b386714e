# Behavioural model of the loop

The model is real-number SystemVerilog with one module per block of the loop, built by Verilator into `build/model/jessdm_model` (`make model`) and driven by `python3 -m jessdm.model`. Every period of the 6.4 MHz clock is split into 128 steps of Ts/128.

| Module | File | Contents |
|---|---|---|
| integrator | integrator.sv | OTA with DC gain, GBW, per-side output resistance and input curve, inside the RC integrator with its summing-node capacitance. Used for both stages |
| comparator | comparator.sv | Sign of x2 plus seeded Gaussian input noise, one decision a clock period |
| nrz_dac | nrz_dac.sv | Current of the Thevenin level of DAC1 or DAC2 through its path resistance, for the retimed bit, with linear edges |
| hrz_dac | hrz_dac.sv | Current of the HRZ level through Rh in its active half, 0 otherwise |
| input_noise | input_noise.sv | Seeded unit Gaussian draws, which each loop scales to its input noise |
| loop | loop.sv | One run of the modulator: input tone, retiming flip-flop and the joins between the blocks |
| lanes | lanes.sv | Top level: several loops side by side, one run a lane, with one noise source |
| model_math | model_math.sv | Edge areas and the random number generator |
| harness | harness.cpp | Reads run files, groups them into lanes, steps the model, writes the bits and prints the peak swings |

## Operation

The comparator decides at each rising edge of the modulator clock on x2 plus its noise, and the retimed bit drives both NRZ DACs from max(td_s, comp_delay_s) after that edge for one period. A change of the bit to 1 takes effect dac_skew_s later than a change to 0, with both edges centred on that time, because unequal DAC edges leave a charge error at each bit change that depends on the bit pattern (the source of most of the second harmonic). The HRZ path of that bit is active from hrz_start_s for hrz_width_s, so it reaches a few ns into the next period. Each DAC supplies its mean level over the step, so an edge between two grid points moves exactly its own charge.

Each integrator is stepped by backward Euler on its node equations, with the input curve linearised at the present summing-node voltage. The product rout csum is close to one step and either term can be zero, which rules out an explicit method. The first stage sees the second summing node of the previous step through R2, so the two stages are solved one after the other.

x1 and x2 are read n minus p. Because the integrating capacitors cross over, each integrator inverts against that reading (dx/dt is about -i/C), and the R2 path and the comparator see -x1 and -x2. A current step i into a summing node steps x by rout i, less the share rout (1/R1 + 1/Rdac1) i that the summing node takes back through its own resistors.

The curve files are interpolated linearly with the end slopes held outside. The straight line of slope 1 replaces them for the runs without curves.

## Run time

Each evaluation of a Verilator model has a fixed cost in the runtime, so the model steps on both edges of its clk input, one evaluation a step, and several runs share each evaluation as lanes of one model (`MODEL_LANES` in the Makefile, 6). The harness takes any number of run files and groups them. The lanes share one noise source, so every run with input noise in a group has the same input seed, and runs without input noise fill the groups. The DAC edges keep their place in every period, so each DAC's current into the summing node is tabulated once for every step and bit pair, and the slopes of the input curves once for every segment. Every table entry is computed by the same operations as the step it replaces, and no compiler flag may reorder or contract floating-point arithmetic, so a run gives the same bits in any lane and group as alone, and the same as the model before these changes.

## Commands

| Command | Output |
|---|---|
| `python3 -m jessdm.model sndr --params DIR/params.txt` | Peak search over tones and amplitudes, of the parameters as given and with both GBWs scaled (0.6 and 1.4), the curve effect, the ideal loop at -6 dBFS, and every point of the search in DIR/model_sweep.txt |
| `python3 -m jessdm.model search --params P [--set NAME=VALUE] [--scale NAME=FACTOR]` | The peak search of the parameters alone, with the changes given, for a what-if: the lowest peak, each tone's peak and the seeds' spread |
| `python3 -m jessdm.model compare --params P` | Mean, minimum and maximum of SNDR, HD2, HD3 and in-band noise of the transistor spectrum's tone without noise sources, over eight settling lengths |
| `python3 -m jessdm.model tone --params P --dbfs A --bin B --cycles N` | SNDR, HD2, HD3, in-band noise and peak x1 and x2 of one coherent tone, after 256 settling cycles unless `--settle` is given |
| `python3 -m jessdm.model replay --params P --bits FILE --vin V --start K --stop M` | Peak x1 of the first integrator alone, driven by the bits of FILE, over cycles K to M - 1 |

A tone has the same phase at the first counted cycle whatever the settling length. A run with a longer settling therefore starts the loop on an earlier phase of the tone and leads it through another limit cycle. Without noise the loop repeats exactly, and a longer settling with the tone fixed to the start of the run would only shift the window over the same periodic pattern.

The peak search runs tones in bins 13, 41 and 75 of 2^15 counted cycles (2.5, 8.0 and 14.6 kHz), so that HD2 and HD3 of each fall in the band. Each tone is run at -40 and -20 dBFS and in 1 dB steps from -12 to -1 dBFS. Every point is the mean of seeds 1 to 3, with the noise and distortion of the seeds averaged as powers. The peak of each tone is its best point, and the peak SNDR is the lowest of the three peaks. The GBW variants use the same search. The curve effect compares the peak with and without the input curves on the 1 dB steps of the tone with the lowest peak only, because the curves act at large amplitude. Two model processes go at a time.

The ideal loop uses the coefficients of `jessdm.coefficients` at td = 0, ideal DAC levels and timing, rout and csum of zero, linear curves and no noise. Its SNDR is the mean over settling lengths of 256, 259, 262 and 265 cycles, and is compared with 68.7 dB.

The in-band noise is the power from bin 2 to the band edge less the lobes of the tone, HD2 and HD3, in dBFS. Means of SNDR, HD2, HD3 and noise are means of powers.

A replay runs without noise and holds the second summing node at 0. A servo adds a correction to the DC input, with both poles at 1000 Ts. It steers the mean of x1 towards the value at which the second integrator's DAC currents balance for the replayed bits, which is where the closed loop holds it, and so removes the drift that a small DAC imbalance integrates open loop. A replay starts on the first bit of the file and a closed loop on 0.

## Results with the test parameters

These figures use tests/cases/model_params.txt, plausible typical values with a tanh curve of 0.2 V and a DAC edge skew of 0.1 ns that the project wrote, not the output of block runs. The datasheet gives the figures with block-run parameters.

| Run | SNDR | Peak x1 | Peak x2 |
|---|---|---|---|
| sndr, peak of the sweep (at -7 dBFS) | 67.3 dB | | |
| sndr, GBW scaled by 0.6 and 1.4 | 67.1 and 68.0 dB | | |
| sndr, without curves | 67.4 dB | | |
| sndr, ideal loop at -6 dBFS | 69.7 dB | | |
| tone, -6 dBFS, bin 5 of 4096 | 66.4 dB | 0.183 V | 0.108 V |
| tone, same, HRZ levels set to 0 V | 59.3 dB | 0.241 V | 0.168 V |

One `sndr` call takes about 55 CPU seconds, about 0.13 s a run of 2^15 cycles in a full group of lanes. A run alone fills its group with copies of itself, so it costs as much as six runs.
