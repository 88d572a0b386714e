Design review
=============

The architecture plan was reviewed before design work by reading and arithmetic, and one reviewer also ran a single-pole loop model. No circuit was simulated for the review. A second reading of the plan added case C1, a review of the plan for the drawn first integrator, the model and the decimator added S1 to S5, a review of the built design after the behavioural model added V1 to V8, a review of the plan for the release and the drawn macro added W1 to W5, a review of the release added Y1 to Y3, and a review of the plan for run time, centring and the third-order mode added X1 to X5. Each finding below names the check in this project that covers it. Rows are those of ``signoff/jessdm.toml``; tests are under ``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A slow OTA holds v_sum = I/(C wu) at its summing node. With the unscaled states OTA1 saw about 100 mV and OTA2 about 190 mV, far past the 21 to 27 mV at which a weak-inversion pair compresses by 5%. A loop model with tanh input stages fell from 70 dB to 47 dB at slow_cold, and no locked row saw it.
     - Blocks the SNDR row on the circuit
     - States scaled down (C1 = 25 pF, x1 at 1/4, x2 at 1/10), coefficients re-derived with the physical poles, split-tail rppd degeneration with gm Rs near 2, and a linear range of at least twice the peak v_sum.
     - Rows ``ota1_linear_range`` and ``ota2_linear_range`` (benches ``ota1_linear``, ``ota2_linear``, at least 100 mV) and ``vsum1_peak``, ``vsum2_peak`` (``modulator_dc``, at most 50 mV). The model takes each OTA's curve from that bench, and row ``model_curve_effect`` (``model_sndr``) holds the peak SNDR with and without the curves within 1 dB.
   * - R2
     - An integrator has no DC path, so a held DAC current, switch-resistance error or a 1 mV offset rails the OTA and every small-signal figure is read at a wrong point.
     - Blocks the OTA, noise and offset rows
     - Every integrator bench sets its operating point with a bench-only DC servo on its own input source, and uses the bias leaf.
     - Rows ``*_operating_point`` (x at most 10 mV in magnitude in every integrator bench), ``known_offset`` (a known 3 mV input offset reads 3 +/- 0.1 mV) and ``noise_gain`` (2.0 +/- 0.1 at 10 kHz).
   * - R3
     - The weak-inversion bias falls to 0.71 of typical at slow_cold, so class-A currents sized at typical starve at 0.75 FS.
     - Risks density and swing rows
     - Every class-A current is sized at slow_cold, at 1.2/0.71 of its peak load.
     - Rows ``ota1_sink_margin`` and ``ota2_sink_margin`` (``modulator_dc`` at every corner, up to +0.75 FS).
   * - R4
     - gm = ln(K)/Rb leaves out the slope factor n, so GBW lands near 2.5 MHz at typical and under 2.24 MHz at slow_cold.
     - Blocks the GBW rows
     - gm = ln(K)/(n Rb), diluted by the degeneration.
     - Rows ``ota1_gbw_typical`` and ``ota2_gbw_typical`` (within 5% of 3.2 MHz); ``bias_startup`` prints gm Rb.
   * - R5
     - The OTA noise line counted thermal noise only.
     - Minor
     - The budget counts a 2 kHz flicker corner.
     - ``integrator1_noise`` prints the 20 Hz to 2 kHz and 2 to 50 kHz parts apart.
   * - R6
     - A configuration of kind models runs no DRC, LVS or extraction.
     - Blocks the drawn-block stage
     - The drawn first integrator gets its own configuration of kind analog.
     - ``signoff run signoff/integrator1.toml`` (drc, lvs, pex and ``noise_in``).
   * - R7
     - Two closed-loop runs settle on different limit cycles, so their peak swings differ by 20% while both are right.
     - Risks the swing comparison
     - The model's first integrator replays the transistor run's own bit stream open loop.
     - Row ``swing_match`` (``model_swing``, at most 15%).
   * - R8
     - Unscaled second-integrator values gave x2 up to 1.7 V differential at fast_hot.
     - Minor
     - x2 scaled by 1/10.
     - Rows ``x1_peak`` and ``x2_peak`` (``modulator_dc``, within 0.4 V).
   * - R9
     - Equation 3.10 of the thesis misprints kh*, which fails the ideal loop at td = 0.
     - Minor
     - The derivation adds td to both GBW delays of its equation 3.26.
     - ``tests/test_coefficients.py`` (table A.1 at td = 0, and k2 = 0.7875, kh = 0.775 at c = 10^4 with td = 0.1 Ts).
   * - C1
     - With the HRZ switches stuck in their zero state the loop still settles at +0.5 FS with the right density and small swings, so no density or swing row can see a missing compensation path.
     - Hides the technique the design rests on
     - The charge of the Rh path against that of the Rdac2 path is checked per bit value in every modulator run.
     - Row ``hrz_charge`` (``modulator_dc``, within 10% of -kh/(2 k2) for both bit values, sign included); ``tests/test_measure.py`` shows a dead and a reversed HRZ path reading 100% and 200%. The case held: a copy with the HRZ switches tied in their zero state, run once outside CI at tt and +0.5 FS, kept the density at 0.75 with x1 and x2 inside their rows, and ``hrz_charge`` read 98%.
   * - S1
     - modulator_dc read four device currents inside OTA1 for the sink margin. An extracted OTA1 has renumbered devices, so those vectors vanish, ngspice stops, and every run carrying density, power and function_tt is void.
     - Blocks density, power and function_tt once OTA1 is drawn
     - No bench reads a device inside a drawn leaf. A bench-side copy of integrator1 (``benches/integrator1_sensed.sp``) senses OTA1's output and bias currents through 0 V sources at its ports, and the sink bias follows from the bias current and the mirror ratio of the sinks to the bias diode (27:1 then, 35:1 now). At 27:1 the ratio read the sink 20% low against the device current at tt (schematic, +0.75 FS), which errs on the safe side.
     - Rows ``ota1_sink_margin`` and the density, power and function rows, with ota1 and rcdac1 extracted at the three corners; ``tests/test_netlists.py`` checks the mirror ratio against ``spice/ota1.sp``.
   * - S2
     - The planted fault patched ``spice/ota1.sp``, which is no longer simulated once OTA1 has its layout key, so the fault would not be caught.
     - Blocks the faults check
     - The circuit fault patches OTA2, which stays schematic (its degeneration resistor at a tenth of its length).
     - Fault ``ota2_degeneration_short``, caught by ``ota2_gbw`` (``signoff run signoff/jessdm.toml --only faults``).
   * - S3
     - ``spice/integrator1.sp`` held two ideal wire capacitors, which LVS refuses, and the noise deck built the integrator from its leaves with a test source between them.
     - Blocks LVS and the drawn block's row
     - The wire estimates left integrator1. The configuration of kind analog has its own noise deck that instantiates integrator1 whole, with the bias and the R2 load from included files. The test-source noise-gain check stays in the models configuration.
     - ``signoff run signoff/integrator1.toml`` (drc, lvs, pex and ``noise_in``).
   * - S4
     - A model without the OTA's output impedance, the corner RC products and a drift-free replay misses the transistors' peak swing by 16 to 20%, and no run estimated comparator noise.
     - Blocks swing_match
     - The model takes output impedance, RC products, DAC levels and comparator noise from block runs at the corner, and the replay removes its drift with a slow servo.
     - Row ``swing_match`` (``model_swing``, with the block runs of ``jessdm.blockruns`` at the corner) and row ``sndr_peak`` (``model_sndr``, with comparator noise). Replays without the output resistance and with design RC are recorded in ``doc/design_notes.rst``.
   * - S5
     - A sinc3 decimator by 64 with 19-bit registers wraps at positive full scale, because 190 ones sum to +262144.
     - Minor for the rows, a product bug
     - 20-bit registers.
     - Row ``decimator_bench``: the case ``tests/cases/decimator_ones.txt`` (reset, then 256 ones) must read +262144 from the fourth word on, and the planted fault ``decimator_19_bit_registers`` is caught by it.

   * - V1
     - loop_delay read the charge-equivalent DAC1 edges of a bit change to 1 and to 0 apart by -0.118 ns at tt, -0.216 ns at slow_cold and -0.074 ns at fast_hot, because db came two stages after the slave latch node and d three. Each bit change left a charge error that follows the bit pattern, which cost the model about 0.5 dB at tt and up to 2.4 dB at slow_cold and raised HD2 from about -95 to -76 dBc.
     - Misses the stretch row at slow_cold and fast_hot
     - The retiming flip-flop passes and holds both rails, and d and db come from the two complementary slave nodes through identical stages into equal loads, so the skew cancels at any load. rcdac1 stays as drawn.
     - Row ``dac1_skew`` (``loop_delay``, at most 30 ps in magnitude at every corner), with ``loop_delay``, ``hrz_width`` and ``logic_function``; the crossings of ``loop_delay`` and ``comparator_delay``; ``sndr_peak_68`` read again.
   * - V2
     - model_sndr read one tone (bin 75 of 2^15) with one seed a point on a grid without -7 and -9 dBFS. Tones above 29 kHz, whose harmonics leave the band, read up to 4 dB higher at slow_cold, so a choice of tone could pass the stretch row.
     - The peak SNDR can flatter or miss the peak
     - The worst, over tones on bins 13, 41 and 75, of each tone's peak over a 1 dB grid from -12 to -1 dBFS, each point the mean of three seeds.
     - ``model_sndr`` prints each tone's peak and the seeds' spread; rows ``sndr_peak``, ``sndr_peak_68``, ``sndr_gbw_low`` and ``sndr_gbw_high`` use that search.
   * - V3
     - A noiseless model run is deterministic, so a budget step averaged over seeds was one run. Ten runs that differ only in settling length (250 to 262 cycles) read 67.9 to 68.5 dB, a noiseless 4096-cycle tone moves by up to 2 dB when the run is barely changed, and the datasheet stated model-transistor agreement within 0.1 dB from one tone.
     - The datasheet stated differences that are scatter
     - Each noiseless budget step is the mean of at least four runs that differ in settling length, with its spread. Model and transistors are compared on SNDR, HD2, HD3 and in-band noise at all three corners, with the model's spread over eight settling lengths.
     - ``python3 -m jessdm.budget`` (``doc/sndr_budget.rst``) and the datasheet's comparison table, with the transistor spectra of ``make spectrum``.
   * - V4
     - The SNDR code read a 4096-bit record cut to 4000 lines as 26.7 dB with exit 0, read a split or dropped line, guessed the tone bin one off, failed with a traceback on a mixed alphabet, and printed HD2 and HD3 for harmonics above the band.
     - The specification's truncated-file test did not hold
     - A record carries its length and tone bin, and a record that disagrees, a mixed alphabet or a tone outside bins 3 to N/128 - 1 fails with a clear message. Harmonics above the band are not printed as figures.
     - ``tests/test_spectrum.py``, one case each.
   * - V5
     - The datasheet gave 29 uA of comparator static current with clk held low. That run held the NAND SR latch at its metastable DC solution (q = qb = 0.585 V at tt), which a real latch leaves on its own noise.
     - A false product statement
     - The static current is read with the latch set by .ic in each state, clk held low and high.
     - A one-off run named in the datasheet, section Ports (``runs/comparator_static.toml``).
   * - V6
     - In integrator1 the two halves of C1's top-plate links run on different metals, and OTA1's track band gives each net of a pair a different neighbour (sum1p to x1n 55.1 fF against sum1n to x1p 33.6 fF). Tail and load centroids sit 1.6 and 2.6 um apart.
     - A systematic imbalance that the common-centroid arrays cannot cancel
     - Both halves on the same layers, mirrored, track order mirrored about the OTA's axis, tails and loads in common centroid.
     - The stage that draws integrator2 and the bias: a test on the extracted netlist holds the capacitance of every mirrored pair of nets within 2 fF.
   * - V7
     - integrator1 is 612 by 265 um, of which cap_cmim covers 22.5% and a third holds no shape.
     - Area, and the macro's floorplan
     - The macro's floorplan compacts integrator1, to at most 0.20 mm2 for the macro.
     - The stage that draws the macro: the README gives each cell's area and share of cap_cmim.
   * - V8
     - The kit's r3_cmc rppd model defaults vmax to 9.9e9 V, so its warning can only come from a Newton iterate, yet the warning stood as an open item.
     - Blocks a release
     - The resistor voltages at the solution of a run that warned are printed and recorded.
     - One run named in ``doc/design_notes.rst``, section Kit models.
   * - W1
     - Once ota2 and rcdac2 are drawn, a circuit fault in the schematic alone makes the extracted netlist no extraction of its cell, and one in the layout alone fails the build's extraction, which is no catch.
     - Blocks the faults check
     - Each circuit fault patches the schematic and the layout script together, with ``build = "make layout extract"``.
     - The stage that draws integrator2: ``signoff run signoff/jessdm.toml --only faults``.
   * - W2
     - CI runs 16 whole-modulator transients once the macro is drawn, and an unmerged macro netlist would take 700 to 1,200 CPU s a run, about 170 to 190 CPU minutes in all.
     - Blocks CI's 30 minutes
     - The macro is simulated finger-merged, and each configuration's ``signoff run`` takes a ``-j`` share, the shares adding up to 8.
     - The drawing stages: CI wall time on a clean clone after each.
   * - W3
     - A drive trim that cancels the DAC1 skew at the bench's 30 to 35 fF of d and db would leave about +470 and +860 ps at the macro's 150 to 210 fF.
     - A binding row could be lost with CI green
     - The skew is mended by symmetry (V1), so it holds at any equal load. Once the macro is drawn, loop_delay carries the extracted loads of the d, db and HRZ wires.
     - Row ``dac1_skew``; a one-off loop_delay run with 180 fF added on d and on db, recorded in ``doc/design_notes.rst``; the macro stage.
   * - W4
     - With the skew removed the budget still leaves about 67.4 dB at fast_hot, so the skew mend alone cannot reach 68 dB at the worst corner.
     - Low, the stretch row gates nothing
     - The next items at fast_hot are tried in turn (comparator noise, OTA1's DC gain), and the row stays printed with its figure when it is still missed.
     - Row ``sndr_peak_68`` (stretch) and the attempts in ``doc/design_notes.rst``.
   * - W5
     - Common centroid in one row needs an even number of units a side, and OTA1's loads have three.
     - Low, the matching claim cannot hold
     - An even number of equal units a side, with the schematic split to match.
     - The stage that draws integrator2: the centroid of every matched group read from the GDS.
   * - Y1
     - A clean clone of the release took 48.3 minutes on one machine of the project's kind against 24.5 minutes on another, about 235 CPU minutes. modulator_dc at tt and +0.5 FS took 551 CPU s there beside 580 s for the design before the release, so the machine and not the design doubled the recorded 278 s. A machine with 2 cores would be near CI's limit before the drawing stages add their runs.
     - Blocks every landing on a slow or 2-core machine
     - Run time is counted in yardsticks, the CPU time of the release's modulator_dc deck at tt and +0.5 FS run beside the present deck on the same machine. Every whole-loop run prints its time points, Newton iterations and OSDI devices beside its CPU time. The DAC logic has fewer transistors and the model's search runs faster. The planted fault that moves a model figure is aimed at a one-tone model bench.
     - ``make runtime`` runs the yardstick beside the present deck; modulator_dc, modulator_sine and model_swing print their time points, Newton iterations and devices with their CPU time; ``.ci/run`` prints its wall time and each configuration's CPU time. The budget rows stand in ``signoff/pending`` with their best figures (0.835 yardstick for the whole-loop transient, 16.7 yardsticks for a clean-clone ``.ci/run``). Row ``model_tone`` carries the fault ``rcdac2_rh_half_length``.
   * - Y2
     - The coefficients are derived for the design R and C, while the bcs passives put the first integrator's RC product at 0.825 of design at fast_hot and the wcs ones at 1.2 at slow_cold. The transistor spectrum at fast_hot read 63.5 dB at -6 dBFS and the model's peak search 67.1 dB.
     - Risks the 62 dB margin at fast_hot, holds the stretch row at 67.1 dB
     - C1 is drawn at 1.25 times its derived value (31.25 pF a side, units of 72.12 um), chosen by the model's peak search at the three corners over candidates from 1.0 to 1.5 times. The elements of the second integrator stay as derived, because none of them raised the worst corner.
     - Rows ``sndr_peak`` and ``sndr_peak_68`` (stretch, 69.0 dB at fast_hot) of ``model_sndr``, the candidate table in ``doc/design_notes.rst`` (section Behavioural model), and ``make spectrum`` at tt and fast_hot on the centred design (datasheet, section Model against the transistors).
   * - Y3
     - The pending list gave 278 s as the best CPU figure and the README 262 to 301 s, both from the faster machine, while the same deck takes 482 to 551 s on the slower one.
     - Minor
     - Every CPU figure names the run it comes from, and budgets are judged side by side in yardsticks. Whole-loop runs print the CPU time of their ngspice process (``jessdm/cputime.py``) beside ngspice's analysis time, which this build counts as elapsed time.
     - The README, the datasheet, ``doc/design_notes.rst`` and ``signoff/pending``.
   * - X1
     - In the third-order mode, resetting x2 and x3 alone after an overload leaves x1 at OTA1's output limit, about twice its normal peak. Returning from 1.2 FS to +0.65 FS, the review's loop model tripped 80 to 105 times in 950 cycles with density errors up to 0.125.
     - Blocks recovery in the third-order mode
     - A trip resets x2 and x3 and holds the bit at the trip's sign for 16 periods, which gave no second trip and a density error of 0.0007 at every corner.
     - The third-order stages: a model bench at every corner recovering to +0.55, +0.65 and -0.65 FS and from starts with x1 at each limit, and a transistor recovery row at tt.
   * - X2
     - At about 50 us per PSP device a time point, the analog leaves alone cost about 5 ms of the 12 ms of a time point, so removing every device of the DAC logic still leaves over half of the whole-loop run.
     - Blocked the run-time budget of this stage
     - The budget is counted in yardsticks, each run prints its time points, iterations and devices, and fewer time points and iterations in the clock-edge windows are a means beside fewer devices.
     - The cost model and the attempts, each with its iterations and its CPU time beside the yardstick, in ``doc/design_notes.rst`` (section Whole modulator).
   * - X3
     - jessdm3 holds about 300 to 320 PSP devices against 192 and its stages add about 14 whole-loop transients, so CI would reach about 260 CPU minutes on the slower machine, about 130 minutes on 2 cores.
     - Blocks CI on a 2-core machine after the third-order stages
     - The run-time budget covers every stage (13, 16 and 24 yardsticks after the release, the macro and the third-order layout), and jessdm3's transistor loop runs once for its density, power and swing rows in one command bench.
     - ``.ci/run`` prints each configuration's CPU time; the third-order stages measure their first-cut run before they add rows.
   * - X4
     - In the third-order mode 77 dB of quantisation SNR with 82.9 dB of thermal SNR combine to 76.0 dB, and OTA2 with R32 and Rdac32 add about 15 uVrms at the input, which brings the total to 75.8 dB before the losses that cost jessdm 2.4 to 3.8 dB.
     - Risks the third-order peak row
     - The second integrator's noise enters the budget and the model, the project's row is 74 dB, and optimised NTF zeros are adopted if the budget needs them.
     - The third-order stages: a budget table with the spread of each step, and the model's search with and without the second integrator's noise.
   * - X5
     - Scaling x3 to fill 0.4 V puts OTA2's peak v_sum3 at 71 mV at nominal GBW and 98 mV at 0.6 times, and x2 at 51 and 72 mV, against a 50 mV budget.
     - Risks the v_sum rows, the SNDR and false detector trips in the third-order mode
     - x2 and x3 are scaled from the summing-node voltage (scales of at most about 0.29 and 0.077, C33 near 2 pF), and the detector's trip point is budgeted with its comparators' offset through the dividers.
     - The third-order stages: rows for peak v_sum2 and v_sum3 at +/-0.65 FS at every corner, and the detector's trip point over 30 mismatch samples.
   * - P1
     - After a fast supply ramp the stream stays wrong over 32 cycles; a short power-down slows the bias restart at -40 C.
     - Minor
     - Stated as not specified: power-up in the datasheet and README, restart in the README.
     - No bench.
