Design notes
============

Each note records a design failure met while the blocks were built, with its cause and the fix. Figures are from runs of ``signoff sim`` at the corner named, on the schematic unless the note names the extracted layout or the behavioural model.

Bias
----

Beta-multiplier current 50% high and 1.57 times typical at fast_hot
   The unit diode sat at 0.16 V of drain voltage and the K device near 0.7 V. These NMOS devices change their current by 25 to 43% over that range even at L = 2 to 8 um, so I Rb settled near 2.1 UT instead of ln 4. Fixed by a stacked diode in the unit branch that drives cascodes on the K branch, which leaves under 10 mV of drain-voltage difference.

Start-up disturbed the running bias
   A 0.5/20 um pull-up carried 0.84 uA and held the start node at 0.4 V, so the kick device fed 92 nA into the core and the unit branch ran 36% above the K branch. Fixed by a 0.15/50 um pull-up, a sense device gated by the cascode node and a kick device whose source sits on the unit diode. The start node now rests within 2 mV of ground.

Wider core devices made fast_hot worse
   At 40 to 160 um the unit diode's gate fell to 10 to 40 mV, under 2 UT, and the drain-voltage match failed. The core was kept at 10/4 um with 0.5 uA per branch and a 1:2 output mirror.

Four K-branch cascodes left the K drain high
   The kit's weak-inversion source slope held it about 10 mV above the matched point. Three cascodes match it.

Bias tracking at the corners
   The output reads 0.695 of typical at slow_cold and 1.476 at fast_hot (bias_startup), against 0.71 and 1.38 for an ideal PTAT source. In weak inversion the kit's NMOS current falls with source voltage at only 0.86 to 0.93 of the ideal 1/UT rate, so I Rb is 1.67 UT at 27 C and 1.78 UT at 105 C. GBW therefore reads about 7% high at fast_hot. Open: a positive-temperature-coefficient trim of Rb has not been tried.

OTAs
----

Mirror ratios off by 70%
   The second-stage sink carried 23 uA at slow_cold instead of 12.8 uA, because diode fingers were 3 um wide and sink fingers 9 um and the kit's narrow-width effect changes the current per um by about 70%. Every NMOS mirror device now uses 2 um fingers at L = 2 um, and every PMOS mirror 1 um fingers.

Common-mode control out of range
   With the fixed part of the first-stage load at 2.0 of 2.7 uA, channel-length effects let it nearly cover the tail at slow_cold, leaving 0.16 uA to the controlled part, so the error amplifier saturated. The load is split 50/50 and the error amplifier's tail carries the whole 2.7 uA.

Servoed bench settled on a wrong operating point at fast_hot
   With an unbounded trim the solver found both outputs near 0 V and an input of several volts, which also gives x1 = 0. The trim of the loop and linear-range benches is limited to +/-100 mV and a nodeset starts the outputs at vcm.

Compression could not be read from current steps
   A 100 mV input at OTA1's summing node needs about 50 uA through C1, more than the 18 uA sink. ota1_linear and ota2_linear sweep the summing-node voltage at DC while a bench current into the first-stage outputs holds the integrator output at zero, and read where the chord i(v)/v falls to 0.95 of its small-signal value.

First-cut OTA1 noise 89 uVrms and offset sigma 5.2 mV
   The first OTA1 (2.7 uA per side, tails of 32 um2 in weak inversion, PMOS loads of 2 and 16 um2) read 89.1 uVrms over 20 Hz to 50 kHz at tt (integrator1_noise) and an offset sigma of 5.2 mV over 30 samples. The split-tail degeneration refers the current noise and mismatch of every tail and load to the input through Rs + 1/gm, so flicker noise of the small loads and tails dominated, in that order, ahead of the input pair. Four input-pair or load enlargements alone moved the offset only to 4.8 to 4.9 mV. Fixed by giving the tails their own moderate-inversion bias branch at 40/28 um (1120 um2 each, 0.23 V of source headroom at slow_cold against 0.12 V needed), long strong-inversion fixed loads at 13.5/24 um carrying 3.6 of the 3.95 uA per side, a 60/6 um input pair, and 3.95 uA per side with the degeneration scaled to 38.7 kOhm and Cc to 1.32 pF to keep I Rs and GBW. integrator1_noise now reads 32.5, 29.5 and 35.8 uVrms at tt, slow_cold and fast_hot. OTA1 draws about 57 uA at tt instead of the 47 uA budgeted, and more once its second stage was raised (see below); the modulator stays well below its power limit at 143 uW.

Intermediate OTA1 attempts
   Stacked five-high tails of 800 um2 lost the short device's output-conductance current (2.77 to 2.43 uA) and gave 40.2 uVrms and 2.7 mV. Larger tails and a 60/6 um pair gave 37.9 uVrms and 2.4 mV. A moderate-inversion tail with an 84/8.4 um pair dropped PM to 70 degrees and GBW to 2.95 MHz. A 1:4 ratio between the CM-controlled loads and their diodes unbalanced the CM error amplifier 2:1 and moved the output CM to 0.555 V at fast_hot; 3.5:1 centres it within 22 mV at every corner.

Noise of the rppd resistors
   The rppd model is noisy in .noise. Each of R1 and Rdac1 contributes 8.8 uVrms at the input at tt against 9.1 uVrms expected from 4kTR.

Offset bench diverged on mismatch samples
   The first integrator1_offset and integrator1_noise decks had an unbounded servo trim and no nodeset, so in 7 of 30 mismatch samples the operating point settled with both outputs railed and the trim near -20 V, which also gives x1 = 0, and sigma read 3 V. The trim is bounded to +/-100 mV through tanh and the outputs start from vcm, as in the loop benches.

Offset read at full scale held a gain error
   With the DAC held at d = 1 and the input near +FS, the R1 to Rdac1 ratio mismatch of about 0.15% moves the balance by about 2 mV, although at mid-scale it only changes the gain. The offset is now the mean of the servo trims at +FS with d = 1 and -FS with d = 0, which cancels the ratio term and leaves the mid-scale offset. Sigma over 30 samples is 0.72 mV at tt.

Comparator and DAC logic
------------------------

NMOS-input StrongARM too slow at slow_cold
   At a 0.5 V input common mode the NMOS pair sits in deep weak inversion and gave 0.55 uA/um, so a 1 mV decision took 12 ns. The StrongARM uses a PMOS tail and input pair (0.58 V of gate drive) with a local clock inverter: 1.6 ns at slow_cold.

Decisions stuck at the previous bit
   The SR latch wired straight to the StrongARM outputs loaded them unequally by its state. An inverter on each output now isolates the latch.

Loop delay 7 ns at typical
   The first clock delay (150 um of rppd into receivers of L = 0.5 um) switched late on slow ramps. 49 kOhm, 25 fF and receivers of L = 0.2 um give 4.0 ns.

HRZ width drift
   Unequal rise and fall delays in the delay chain change the HRZ pulse width. Two RC stages see opposite edges, which holds the width within 0.03 ns of Ts/2.

HRZ zero state overlapping a drive state
   An overlap of hz with hp or hn would join vrefp and vrefn through the switches. The gating is a cross-coupled NAND3 set fed from the driven d and db, which breaks before it makes.

DAC1 edges of a change to 1 and to 0 apart by 0.12 ns
   loop_delay read the charge-equivalent DAC1 edge of a bit change to 1 0.118 ns ahead of a change to 0 at tt (-0.216 ns at slow_cold, -0.074 ns at fast_hot). The skew is half of (T_d rise - T_d fall) - (T_db rise - T_db fall). In the retiming flip-flop db came two stages after the slave node s and d three, and s itself rose and fell through unequal pass-gate and keeper paths, so the two directions did not cancel. A drive trim at the bench's load would not hold at the drawn macro's wire loads. The flip-flop is now differential: the master passes q and qb to m and mb, the slave passes the buffered nm and nmb to s and sb, each pair held by cross-coupled clocked keepers, and d and db come from s and sb through identical chains of three inverters into equal loads, dout from the d chain with a matching dummy on the db chain. ``signoff sim signoff/jessdm.toml loop_delay`` (schematic logic, extracted rcdac1) reads the skew at +0.63 ps at tt, +1.31 ps at slow_cold and +0.46 ps at fast_hot (row ``dac1_skew``, at most 30 ps), with the loop delay at 4.02, 5.78 and 3.13 ns and the HRZ width at 78.13 to 78.16 ns. The logic draws 2.20 uA at tt, against 2.16 uA before. With 180 fF added on each of d and db, the upper end of the drawn macro's estimated d wire (``make skew-load``, loop_delay on a copy patched by ``runs/dac_load.patch``), the skew reads 1.27 ps at tt, 1.89 ps at slow_cold and 0.82 ps at fast_hot. The loop delay then grows to 4.31, 6.22 and 3.35 ns, which leaves 0.78 ns to the 7 ns row at slow_cold for the macro's real wires.

DAC logic was half of the whole loop's transistors
   Every PSP transistor is evaluated at every Newton iteration of a whole-loop transient, and dac_logic held 92 of the 192 in modulator_dc. It now holds 60, with its ports, the clock delay, the edge-triggered retiming flip-flop, the complementary d and db stages and the break-before-make HRZ gating kept:

   - The clock delay keeps two RC stages (35 kOhm of rppd and 25 fF of cap_cmim each) that see opposite edges, the first straight off clk, and adds a short third RC between the second receiver and the clock drivers (note Two RC stages stopped modulator_dc at slow_cold).
   - The flip-flop is built from transmission gates. Each latch node has a hold gate that is off while the node is written, and is held through its own buffer in the master and through the d and db drivers in the slave, so the drivers are one stage after the slave and no node regenerates while it is written.
   - hpb, hnb and hz come from two NAND3 gates and one NOR3, cross-coupled through the switch gates themselves (note HRZ gating ordered by delay alone overlapped).
   - dout is driven from db, with a matching gate on d.

   Each attempt was read from a copy of the modulator_dc run at tt and +0.5 FS (``signoff sim signoff/jessdm.toml modulator_dc --corner tt --at vin_fs=0.5``, extracted first integrator, other blocks schematic) with ``rusage all``. The machine was shared with other jobs, so the CPU seconds compare only roughly, while the iteration counts of one design moved by under 0.6% between runs with the clock's first edge at 10, 10.3 and 10.6 ns:

   .. list-table::
      :header-rows: 1

      * - dac_logic
        - Transistors
        - Newton iterations
        - Accepted and rejected time points
        - CPU seconds
      * - Before
        - 92
        - 294,904
        - 59,091 and 21,119
        - 218.1
      * - One RC stage, latches written through a shared clocked foot, NAND3 set as before
        - 54
        - 276,694
        - 54,886 and 20,497
        - 186.4
      * - One RC stage, transmission-gate flip-flop, HRZ gating ordered by delay alone
        - 58
        - 264,363
        - 53,168 and 19,277
        - 175.0
      * - One RC stage, HRZ gating cross-coupled through the switch gates
        - 58
        - 283,711
        - 56,855 and 21,059
        - 178.1
      * - Two RC stages
        - 60
        - 291,625
        - 58,014 and 22,374
        - 201.3
      * - Present, a third RC before the clock drivers
        - 60
        - 285,396
        - 57,644 and 22,085
        - 206.5

   With the clock's first edge at 10 and 10.6 ns the present design took 285,396 and 284,064 iterations and 206.5 and 182.7 s, against 293,151 to 294,904 iterations and 218.1 to 230.4 s over three runs before. The gain is mostly the transistor count: 160 PSP devices instead of 192 and 3% fewer iterations, about 19% fewer device evaluations. The figures of the bench stay within the spread of the runs before or move for a known reason. Density reads 0.75 against 0.7448 to 0.75, peak x1 0.1778 to 0.1820 V against 0.1778 to 0.1818 V, peak x2 0.0984 to 0.1043 V against 0.0989 to 0.1048 V, peak v_sum1 35.30 to 35.31 mV against 35.35 to 35.37 mV, peak v_sum2 34.63 to 35.17 mV against 34.64 to 35.13 mV and td 4.022 ns against 3.981 to 4.038 ns. The power reads 166.20 to 166.26 uW against 166.39 to 166.44 uW, because the logic draws less, and the HRZ charge error 4.23 to 4.40% against 4.38 to 4.48%, with the HRZ pulse slightly shorter (below). The run with the first edge at 10.3 ns stopped at a clock rise (note modulator_dc stopped at a clock rise).

   loop_delay reads td at 4.01, 5.90 and 3.05 ns, the HRZ width at 78.01 to 78.11 ns and the DAC1 skew at +1.76, +3.79 and +1.48 ps at tt, slow_cold and fast_hot, and the logic and comparator draw 2.05 uA at tt against 2.20 uA before. At the crossings (``signoff sim runs/crossings.toml loop_delay``) td reads 5.90 ns at slow_cold, 4.01 ns at fast_hot_low, 4.67 ns at slow_cold_bcs and 3.94 ns at fast_hot_wcs, with the HRZ width at 77.98 to 78.14 ns and the skew within 3.8 ps. ``make skew-load`` reads td at 4.31, 6.37 and 3.29 ns and the skew at +1.48, +4.04 and +1.41 ps with no logic error, which leaves 0.63 ns to the 7 ns row at slow_cold for the macro's real wires, against 0.78 ns before. The comparator decision (comparator_delay) reads 0.67, 1.61 and 0.44 ns, as before, and 0.44 to 1.61 ns at the crossings.

One RC stage stopped whole-loop runs
   A single RC stage of 72 kOhm and 48 fF into one receiver gave the same td with two transistors fewer and about 3% fewer iterations, but modulator_dc at tt and +0.5 FS, with the clock's first edge moved from 10 ns to 10.3 and 10.6 ns, stopped with "timestep too small" at 15.0 us, 2.8 ns after a clock rise where the receiver switches on its slow ramp, and at 33.6 us on a clock rise. The design before completed both. Stress runs with reltol = 1e-3 on comparator, dac_logic and both DAC leaves alone (226 cycles, the first edge at 40 to 41 ns) stopped after 0.28 to 30.6 us with one stage, 4.8 to 19.7 us with two stages and 12.7 us with the design before. A two-section RC ladder into one receiver, which steepens the ramp at the threshold by half, stopped after 3.2 us. The delay is again two stages that see opposite edges.

Two RC stages stopped modulator_dc at slow_cold
   With two RC stages of 52 kOhm and 25 fF and the second receiver driving ckb directly, modulator_dc at slow_cold and +0.5 FS stopped with "timestep too small" at 31.27 us, 5.0 ns after a clock rise. A copy that wrote out the logic nodes showed the second receiver's output rising from 0.22 to 0.58 V within one step of 359 ps, on the slow ramp of its RC node, and the stop on the next step, with ckb, ck, the flip-flop and the HRZ gating all due to switch within it. A third RC of 21 kOhm and 25 fF now holds ckb about 0.4 ns behind the receiver, so the step has been cut by the receiver's own edge before the logic after it switches, and the first two stages are shortened to 35 kOhm to keep td. The same deck then completed (density 0.7552). Stress runs of the logic-only bench at reltol = 1e-3 ran 14.7 us, 29.8 us, 32.3 us and all 226 cycles at four first-edge times, against 4.8 to 19.7 us without the third RC.

modulator_dc stopped at a clock rise at tt and -0.75 FS
   With the present dac_logic, modulator_dc at tt and -0.75 FS (``signoff sim signoff/jessdm.toml modulator_dc --corner tt --at vin_fs=-0.75``) stopped with "timestep too small" at 30.635 us, exactly at the start of a clock rise, and so did the tt +0.5 FS run with the first edge moved to 10.3 ns (19.54 us). This is the trigger at the clock source of the note Whole-modulator sine runs stopped, not an edge of the logic. A copy of the -0.75 FS deck with the breakpoint source of modulator_sine added completed (density 0.1198, error 0.0052), and one with ``.options itl4=100`` instead stopped at the same instant. modulator_dc now carries that breakpoint source, and every one of its eleven runs in ``signoff run signoff/jessdm.toml`` completed. At tt and +0.5 FS it costs 1.3% of the iterations (289,650 against 285,814 without it) and moves no figure of the bench beyond the spread of the loop (peak v_sum1 36.41 against 36.28 mV, x1 0.1484 V in both, density 0.75 in both).

Slave latch node dipped while the master changed
   The first cut wrote both latches through a pair of input transistors on a shared clocked foot, with cross-coupled keepers. While ck was low, a new decision turned on the slave input of the high node, which shared its charge with the foot node left near 0 V, and s dipped by about 0.3 V before the keeper restored it (tt, the logic-only bench). The slave now passes nm and nmb through transmission gates that are off while ck is low.

HRZ gating ordered by delay alone overlapped
   The second cut enabled the drive states by c1 and ckb, one stage either side of ck, and drove hz and hzb from ck, so that delay alone would order the switches. A check of every switch gate against a threshold 0.3 V from its off rail (loop_delay with hp, hpb, hn, hnb, hz and hzb written out) found hzb closing while hp was still on at every edge, and a path from vrefp to vrefn through hpb, hp and the zero switches for 45 to 70 ps an edge at slow_cold and fast_hot. The gating is now cross-coupled through the switch gates: hpb and hnb close only after hzb has risen, and hz only after hp and hn have fallen. The same check then finds no overlap at tt, slow_cold and fast_hot, with at least 8 ps (fast_hot), 20 ps (tt) and 52 ps (slow_cold) from the last switch of one state opening to the first of the other closing, counted 0.3 V from each rail although every switch source sits at a reference or near vcm.

A stage fewer in the drivers saved no time points
   Holding the slave through the d and db drivers removed one inverter from each side, but the logic-only bench at reltol = 1e-4 took 50,815 accepted time points against 51,137. Most of the time points after a DAC edge are spent while the rppd series units of rcdac1 and the resistors of rcdac2 settle, after the logic has switched, and most of the rest in the comparator's regeneration after the clock edge.

Looser solver tolerances still stop the whole loop
   Copies of the modulator_dc run at tt and +0.5 FS with ``.options reltol=1e-3`` (the bench's 1 TOhm shunt kept) stopped with "timestep too small" at 6.9 us with the present dac_logic and at 5.3 to 5.8 us with the design before (three initial steps), 3.3 to 3.8 ns after a clock rise, where the second receiver switches. With method = trap as well they stopped at 1.4 us (present) and 22.0 us (before), 3.2 to 3.3 ns after a clock rise, and with chgtol = 1e-13 added at 25.2 us (present, 2.7 ns after a clock rise) and after 2.1 to 22.7 us (before). The two-stage design without the third RC completed the last setting in 48 CPU seconds with 12,892 time points, but read peak x1 at 0.383 V, x2 at 0.621 V and td at 3.13 ns against 0.18 V, 0.10 V and 4.0 ns, so that setting is too coarse to judge the loop even where it runs through. On the logic-only bench with reltol = 1e-3, a pulse source with the DAC clock's delay in place of the RC stages completed all 226 cycles at three initial steps, while a source with a 2 ns ramp stopped, and every receiver tried stopped in at least one of its runs (longer channels, 20 fF more load, a Schmitt trigger, two more inverters, an RC ladder, a feedback capacitor across each receiver, the third RC). Two further runs stopped in the comparator's regeneration, 0.7 ns after a clock rise. The stops fall where an edge made inside the circuit, with no breakpoint, starts within a long time step, and no change of the logic tried here removed them. The deck keeps its tolerances.

Whole modulator
---------------

Start-up transient inside the counted cycles
   With only the integrator outputs set by .ic, the operating point left a 0.75 V differential input on OTA1, and x2 reached 0.9 V by cycle 32 at +0.5 FS (tt). The summing nodes are now also started at vcm.

Relaxed solver tolerances stalled the modulator run
   The modulator_dc transient takes 255 to 284 CPU seconds at tt with the default tolerances, over the 240 s budget. reltol = 3e-4 saved 35% but stalled with "timestep too small" at +0.75 FS, and trtol = 20 saved 37% but stalled at every input once OTA1 had its final sizes, each time at a DAC edge (the message names node vdd; an on-chip decap of 2.7 pF did not change it). trtol = 10 passed a 3 us check at 0 FS. The deck keeps the default tolerances, and the budget stays open.

   Three attempts were recorded at the release against the budget of that time, 4 CPU minutes (240 s) for a run of 224 cycles, all on the machine of the release's records. First, the relaxed tolerances above, which stalled. Second, the parallel fingers of the extracted OTA1 merged into one device each (``make extract``), which brought a run at tt and +0.5 FS alone on the machine to 278 s. Third, trtol = 10 over the whole run (``signoff sim runs/stops.toml dc_trtol10 --corner tt --at vin_fs=0.5``, against ``dc_plain``, the bench's deck as it stood before the shunt of the note below, in the same load): 52,950 accepted and 18,589 rejected timepoints against 59,110 and 21,143, but 323 against 320 CPU seconds, and 36 of the 226 bits differ from cycle 137 on (``python3 runs/compare_bits.py``), so the looser truncation changes the result and saves no time. Analysis: in these runs about 80% of the analysis time is the loading of the PSP devices through OSDI (1327 of 1660 s in the 1000-cycle run of ``sine_itl4_only`` below), which scales with the number of Newton iterations, about 3.7 a timepoint, and with the device count. A quarter of the timepoints are rejected, mostly at the clock and DAC edges, where the step must shrink to the edge's 0.5 ns anyway. The same deck's CPU time also moves by a fifth with the load of the machine: two slow_cold runs with identical iteration counts (305,141) took 465 and 367 s on eight loaded cores. Short of fewer devices or a looser accuracy, which changes the bits, the budget is out of reach for this netlist; the best figure stays 278 s alone at tt.

Whole-loop run over its budget of half a yardstick
   Run time is counted in yardsticks: the CPU time of the release's modulator_dc deck at tt and +0.5 FS, built and run from the release's own commit beside the present deck on the same machine (``make runtime``), because machines of one kind differ in speed by about two times. A perf profile (sampled CPU clock) of the first 5 us of the release's deck put 60% of the time in ``psp103.osdi``, 18% in the maths library that it calls, 17% in ngspice itself (matrix load, factor and solve, the capacitors) and 2% in ``r3_cmc.osdi``. The run's cost therefore follows Newton iterations times PSP devices. The release's run took 294,904 Newton iterations over 59,091 accepted and 21,119 rejected time points, and 213 of its 264 accepted points a cycle fall within 5 ns after a clock edge or after the DAC clock edge that follows it. Every attempt below is a copy of the deck at tt and +0.5 FS with ``rusage all`` (OTA1 and rcdac1 extracted, the rest schematic), compared by iterations, which repeat, and by CPU time of runs made side by side.

   1. Fewer transistors in dac_logic (note DAC logic was half of the whole loop's transistors): 160 PSP devices instead of 192 and 3% fewer iterations. ``make runtime`` read 195.5 s against 232.2 s of ngspice analysis time for the yardstick run beside it, 0.842 yardstick, with C1 centred (note Loop centred on the passives' spread) and the breakpoint source of the note below. Timed again by the CPU of each whole command (note CPU time read from ngspice's analysis time, which counts elapsed time), ``make runtime`` read 197.9 against 237.0 CPU s, 0.835 yardstick, with four other transient runs on the machine's eight cores, one core each.
   2. Solver settings on the release's deck, each added as ``.options`` after the bench's shunt. Four runs with the clock's first edge at 10.0, 10.1, 10.2 and 10.3 ns give the loop's spread at default settings: peak x1 0.1778 to 0.1784 V, x2 0.0984 to 0.1012 V, v_sum1 35.35 to 35.37 mV, v_sum2 34.64 to 34.75 mV, OTA1 sink margin 4.092 to 4.096 and HRZ charge error 4.38 to 4.45%. ``method=trap`` took 23% fewer iterations (227,280) but read v_sum1 at 34.77 to 34.82 mV, outside that spread, and two of four first-edge times stopped with "timestep too small" (at 4.2 and 27.5 us). ``reltol=1e-3`` took 37% fewer iterations over the first 5 us and stopped at 5.8 us, ``reltol=3e-4`` at 1.7 us, ``trtol=10`` at 12.0 us, ``chgtol=1e-13`` at 10.2 us and ``reltol=1e-3 chgtol=1e-15`` in three of four first-edge times. ``trtol=5`` took 9% more iterations, a 2 ns maximum step 6% more and a 10 ns maximum step 1.4% fewer, because the steps between the edges are already set by the truncation error. ``reltol=1e-3 trtol=0.7``, which loosens the Newton test and keeps the truncation error, took 6.7% fewer iterations over the same time points, and with ``klu`` as well 214 against 228 CPU s side by side (KLU alone 2%), with every figure inside the spread. That is too small a saving for a setting that the stops above leave untested at the other corners, and the deck keeps its tolerances.
   3. Series rppd units merged into one device each in the merged extracted netlists (a trial script: OTA1's 13 units to 5, rcdac1's 20 to 4, the grounded dummies left out, each unit's parasitics split between the ends, 1017 equations to 877): 294,185 iterations against 294,350, and 235.9 against 240.4 CPU s side by side, 2%. With every rppd replaced by an ideal resistor the run took 3% fewer iterations, and with every cap_cmim an ideal capacitor the same. Not adopted.

   The stops of the looser settings fall where an edge made inside the circuit, the receiver of the DAC clock delay or the comparator's regeneration, starts within a long step: the step is sized by the truncation error on the smooth ramp before it, the Newton iterate of the step overshoots by many volts (the r3_cmc model's warning "V(i1,c) voltage is greater than specified by vmax", 9.9e9 V, was printed just before a stop), the PSP model has no voltage limiting, and the retries start from that iterate. The peak v_sum1, which the DAC edge sets, moves by 1.7% wherever the steps at that edge change. The time points are the truncation error's at the edges of 160 transistors, and what remains of the logic's share is small (note A stage fewer in the drivers saved no time points). Half a yardstick is out of reach for this netlist in ngspice with the accuracy the rows need, short of a kit model with voltage limiting or fewer transistors in the analog leaves, and the row stays in ``signoff/pending`` at 0.835 yardstick.

Clean-clone CI over its budget of 13 yardsticks
   The budget is about half of the release's CI, 13 yardsticks. Two clean clones ran ``.ci/run`` one after the other on this machine with an empty HOME, each beside the same two transistor spectrum runs (one core each) and one run of the yardstick: the release's commit (01c18ec) took 6,778.6 s user and 62.9 s system CPU in 1,588 s, the present design (fee1de2) 4,456.4 s and 55.7 s in 921 s, 0.66 of the release's CPU. Against the 237.0 CPU s of the yardstick in ``make runtime`` on the same day that is 19.0 yardsticks, and the release's 28.9. A clean clone of main at c81316c, alone on the machine, then took 3,918.8 s user and 44.2 s system CPU in 650 s, 16.7 yardsticks, with every whole-loop run printing the CPU of its ngspice process. The budget is not met. The attempts, each of which took out a share:

   1. The planted Rh fault aimed at ``model_tone`` (note Planted Rh fault reran the whole peak search): the faults took 39 s of the present run's wall time against 418 s of the release's.
   2. The model's peak search in lanes (note Peak search took 218 of model_sndr's 321 CPU seconds): model_sndr at 0.45 to 0.52 of the release's CPU at each corner.
   3. Shorter block runs and a smaller loop: comparator_delay with a 1 ns largest step (27 to 11 CPU s at tt, the decision times within 7 ps), model_swing running only the block decks its replay reads, and the DAC logic at 160 PSP devices instead of 192 (0.835 yardstick a whole-loop run).

   Each CI runs 14 whole-loop transients of 224 cycles: 11 for modulator_dc's rows (-0.5, +0.5 and +0.75 FS at three corners, -0.75 and 0 FS at tt) and 3 in model_swing, which runs its own transistor loop at +0.5 FS because the sign-off runs each bench in a folder of its own, so the swing row's bench cannot read modulator_dc's run. In the final clean clone they took 2,788 of its 3,963 CPU s (modulator_dc 2,188.5 s, model_swing 599.6 s), 11.8 yardsticks, and the rest of CI (block benches, the 30 offset samples, model_sndr, model_tone and the replay at three corners, the decimator's flow, layout, extraction and pytest) 1,175 s, 5.0 yardsticks. With every whole-loop run at the half yardstick of its own budget CI would take about 12 yardsticks. The CI budget therefore follows the whole-loop run's, which the note above finds out of reach for this netlist in ngspice, and the row stays in ``signoff/pending`` at 16.7 yardsticks.

Summing-node spike of OTA1 at each DAC edge
   At every DAC transition the 10 uA per-side step of DAC1 current meets OTA1's output before the Miller loop can react, where the output impedance is about 1/gm2 of the second stage. The summing node and the far side of C1 then jump together, and v_sum peaked at 62 to 71 mV differential over the corners (first full run) against 33 mV from the single-pole loop model of the plan and 50 mV allowed by the linear-range budget. The plateau that follows, 2 I/(C1 wu), agrees with the plan. Attempts, all read at tt and +0.75 FS from modulator_dc:

   1. Second-stage PMOS widened from 10 to 20 um at 22 uA: 67.6 to 55.3 mV, but the DC gain at fast_hot fell from 42.2 to 38.8 dB because the smaller Vsg left the long first-stage loads short of headroom. Not adopted.
   2. The same PMOS with the stage at 27 uA per side (sinks 162/2 um): 43.6 mV, DC gain 42.6 dB at fast_hot, power 142.9 uW. Adopted, with Cc raised from 1.32 to 1.37 pF to bring GBW back from 3.33 to 3.20 MHz at tt.

   With OTA1 and rcdac1 extracted, the full run read 51.7 mV at fast_hot and +0.75 FS (46.1 mV at tt). The layout put about 115 fF on each first-stage output and 66 fF on each OTA input, where the schematic had wire estimates of 5 and 10 fF. Attempts, each a modulator_dc run at fast_hot and +0.75 FS on the extracted netlist with the sinks edited:

   3. Sinks at 31 times the bias (186/2 um): 47.5 mV. With the output PMOS also widened to 24 um: 46.6 mV. Power at fast_hot 255 uW.
   4. Sinks at 35 times the bias (210/2 um), output PMOS unchanged: 44.1 mV, power 274 uW at fast_hot. Adopted, because it leaves the widest margin, and the sink row still fits the drawn OTA1's width.

Overload at start-up at slow_cold
   The transient started from an operating point with the integrator outputs and summing nodes held at vcm by .ic. The .ic sources then carried the output current and OTA1's CM loop sensed a forced vcm, so its first-stage outputs sat at 0.84 V against 0.55 V when running at slow_cold. At slow_cold and +0.75 FS the loop overloaded for about 50 cycles, and x2 reached 1.07 V and v_sum2 267 mV inside the counted cycles, with OTA2's sink margin at 0.73, while the density rows at +/-0.5 FS still held. Only the summing nodes are now held: both OTAs start balanced with their CM loops closed, and at slow_cold and +0.75 FS x2 peaks at 0.073 V and v_sum2 at 31 mV.

HRZ charge ratio 4 to 6% off the derived coefficients
   ``hrz_charge`` reads 4.2 to 5.6% over the corners, always worst for the rarer bit value. The cause is OTA2's summing node, not the DAC. The modulator_dc run at tt and +0.75 FS (schematic) was split by bit value: over the cycles with a 0, v_sum2 averages 18.8 mV, which lowers the NRZ resistor voltage from 1 V to 0.977 V, raises the HRZ pulse by about the same share, and drives 0.8% more through the joined Rh ends in the zero state. Together these give the 5.3% that the row reads, and with the mean v_sum2 taken out the ratio is within 0.3% of -kh/(2 k2). The loop derivation already includes this effect through the summing-node pole, so no fix is needed. The row still catches a missing or reversed HRZ path (100% and 200%).

First integrator layout
-----------------------

Floating resistor dummies gave a false operating point
   The first rcdac1 layout left the shorted end dummies of the resistor row floating. The extracted netlist then had a singular operating point, which ngspice silently replaced by a transient one, with both OTA1 outputs at 57 mV and x1 at 2.2 mV, while the AC figures of ota1_loop still looked normal. The dummies are now tied to a ptap1 under each end of the row.

OTA1 CM loop lost 7 degrees once drawn
   The first OTA1 layout read a CM phase margin of 54.8 degrees at tt against 62.0 on the schematic (ota1_loop, extracted). Removing the extracted capacitors one net at a time traced it to about 270 fF on source_p and source_n, where the drain buses ran over the gate straps. Shorter drain buses and gate connections moved away from the drain side brought it to 65.7 degrees.

C1 array wiring fixed to 64.5 um units
   The wiring of the C1 array (the plate bridges, the TopMetal2 and Metal4 crossings, the output stubs) was drawn at offsets that held only for units of 64.5 um, so the centred C1 (note Loop centred on the passives' spread) could not be drawn by changing the unit side alone. Every offset in the gaps and near the far edge of a unit is now taken from the unit side, and at 64.5 um the script writes the same ota1, rcdac1 and integrator1 as before (an XOR of the three GDS files is empty on every layer). C1 is now four units of 72.12 um a side, 7.81 pF each from the kit's typical 1.5 fF/um2 and 40 aF/um. rcdac1 grows from 286.6 x 219.6 um to 317.1 x 234.8 um (74,463 um2) and integrator1 from 612.1 x 265.3 um to 642.6 x 280.6 um (180,279 um2), of which C1 covers 41,611 um2 instead of 33,282 um2. ``signoff run signoff/integrator1.toml`` passed DRC and LVS on all three cells, the planted crossed outputs failed LVS as they must, and the noise row read 29.8 to 35.9 uVrms (fast_hot, extracted).

   The rows that C1 can move were read again with ``signoff sim signoff/jessdm.toml BENCH --corner C`` (OTA1 and rcdac1 extracted, the rest schematic). The release's figures of ota1_loop, integrator1_noise and modulator_dc come from the same commands on a copy of the release's sources on the same machine, where they agree with the release's records, and the other two from those records. Each cell lists slow_cold, tt and fast_hot.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Release
        - C1 at 1.25 times
      * - OTA1 GBW (ota1_loop)
        - 2.60, 3.18, 3.84 MHz
        - 2.60, 3.18, 3.84 MHz
      * - OTA1 phase margin (ota1_loop)
        - 89.4, 87.4, 84.0 deg
        - 88.8, 86.8, 83.3 deg
      * - OTA1 CM phase margin (ota1_loop)
        - 62.5, 64.7, 68.1 deg
        - 62.0, 64.4, 67.9 deg
      * - Input-referred noise (integrator1_noise)
        - 29.5, 32.4, 35.7 uVrms
        - 29.8, 32.7, 35.9 uVrms
      * - Noise gain at 10 kHz (integrator1_noise)
        - 2.007, 2.004, 2.002
        - 2.012, 2.008, 2.004
      * - Offset sigma, 30 samples (integrator1_offset, tt only)
        - 0.92 mV
        - 0.92 mV
      * - Peak x1, +0.75 FS (modulator_dc)
        - 0.163, 0.201, 0.260 V
        - 0.152, 0.170, 0.203 V
      * - Peak x2, +0.75 FS (modulator_dc)
        - 0.080, 0.151, 0.325 V
        - 0.071, 0.095, 0.169 V
      * - Peak v_sum1, +0.75 FS (modulator_dc)
        - 40.3, 40.4, 44.0 mV
        - 40.5, 40.5, 44.1 mV
      * - Peak v_sum2, +0.75 FS (modulator_dc)
        - 32.0, 35.8, 41.1 mV
        - 31.8, 33.3, 35.7 mV
      * - OTA1 sink margin, +0.75 FS (modulator_dc)
        - 2.80, 3.53, 4.51
        - 2.81, 3.59, 4.65
      * - OTA2 sink margin, +0.75 FS (modulator_dc)
        - 1.65, 1.69, 1.80
        - 1.65, 1.74, 1.88
      * - Model peak x1 against the transistors, +0.5 FS (model_swing)
        - 6.7, 5.3, 3.9%
        - 5.1, 5.8, 4.3%

   OTA1's phase margins fall by 0.3 to 0.7 degrees under the larger C1 and its bottom plates, and GBW is unchanged to four digits. The input noise rises by 0.2 to 0.3 uVrms, all of it above 2 kHz, because OTA1's noise reaches the input through 1 + R1/Rdac1 + s R1 C1, whose last term grows with C1. Peak x1 falls by about the 20% that 1/1.25 predicts at fast_hot and by less at the other corners. The x1 and x2 peaks are single runs of a loop with limit cycles, which can move a peak by up to 20% between runs that differ only in their time steps, so only the fall of x2 at fast_hot (48%) and tt (37%) stands clear of that scatter. The peak v_sum1 is set by the DAC-edge step through OTA1's output resistance, which C1 does not change, and moves by less than 0.2 mV. At -0.5 and +0.5 FS (``--at vin_fs=-0.5,0.5``, all three corners) the density error reads at most 0.0052, the peak v_sum1 39.7 mV, x1 0.179 V and x2 0.109 V, the sink margins at least 3.26 (OTA1) and 1.68 (OTA2), and the power 166.5 uW at tt. loop_delay and ota1_linear, whose decks also hold rcdac1, read the DAC1 edge skew at 0.63, 1.21 and 0.39 ps (tt, slow_cold, fast_hot) against 0.63, 1.31 and 0.46 ps, the loop delay at 3.13 to 5.78 ns and the 5% compression input at 118.1 mV at slow_cold, as before.

Extracted OTA1 tripled the modulator's CPU time
   Magic extracts every finger as a transistor of its own, so the extracted OTA1 held 287 transistor instances, which merge into 23, and the first full run with the drawn leaves timed out on every modulator_dc run at 10 minutes. A tenth of the tt run took 61 CPU seconds against 22 on the schematic. ``make extract`` now merges parallel fingers with the same gate, bulk, length and diffusion nets into one kit device with the summed widths and junction areas, and keeps every extracted capacitor. A whole run at tt and +0.5 FS then took 278 CPU seconds, still over the 240 s budget, which stays open.

Long transient runs
-------------------

Whole-modulator sine runs stopped with "timestep too small" at node vdd
   Transients of 4352 cycles with a sine input stopped at the start of a clock rising edge after 250 cycles at slow_cold, 840 at tt and 501 at tt with the HRZ path tied off. vdd is only the first node to read NaN. The PSP devices are loaded through OSDI, which takes the terminal voltages from the last Newton iterate and has neither a predictor nor voltage limiting. A timepoint that fails Newton is retried at an eighth of the step from that failed iterate, and fails again down to the minimum step. Two triggers of the first failure were found in review runs. At a clock rise, rounding sometimes drops the pulse source's end-of-rise breakpoint, so the first step spans most of the 0.5 ns edge. A DAC clock edge inside the delay chain of dac_logic, about 4.4 ns after a clock fall, failed in the same way with no breakpoint near it, and a 0.5 ns maximum step did not prevent it (slow_cold, 314 cycles).

   modulator_sine carries two settings, neither of which touches the circuit or an accuracy tolerance (reltol, abstol, vntol, chgtol and trtol are unchanged). A second pulse source on its own 1 MOhm load, delayed by the rise time, puts the end-of-rise breakpoint back. ``.options itl4=100`` lets a timepoint take up to 100 Newton iterations before it is rejected, instead of 10, so that an edge inside a step can converge where it is rather than enter the retry from a failed iterate. With both, every run below completed, including tt with the HRZ path tied off, which had stopped at 501 cycles:

   .. list-table::
      :header-rows: 1

      * - Run
        - Cycles
        - CPU minutes
      * - tt
        - 4353 of 4353
        - 75.1
      * - slow_cold
        - 4353 of 4353
        - 75.2
      * - fast_hot
        - 4353 of 4353
        - 72.7
      * - tt, HRZ tied off
        - 4353 of 4353
        - 73.6

   Shorter runs of the same bench did not reproduce a stop, so the share of each setting is not yet shown. At slow_cold, 352 cycles completed with the breakpoint source, with and without a 0.5 ns maximum step. At tt, 900 cycles completed without the breakpoint source, and 620 cycles with the HRZ path tied off, so none of the stops of the review runs recurred within those windows. Each pair with itl4 at 10 and at 100 gave exactly the same Newton iteration and rejected-timepoint counts, because no timepoint in them needed more than 10 iterations, so the higher limit costs nothing where it is not used. Not yet run with these settings: the -3 dBFS sine, which stopped after 3168 cycles at tt and 3352 at slow_cold with the breakpoint source alone. modulator_dc keeps its deck. Its runs at the inputs of its rows have not stopped, but one run at slow_cold and 0 FS, an input that no row asks for there, made by ``signoff sim`` with the extracted first integrator, stopped at 33.8 us in the same way. The cause is therefore not fully shown, and the item stays open in ``signoff/pending``.

   On the present design, with the differential retiming flip-flop, the shares read as follows. The -3 dBFS sine at tt with the breakpoint source alone (``signoff sim runs/stops.toml sine_break_only --corner tt --at amp_fs=0.7079``) completed all 4353 cycles, with the same figures to every digit as ``make spectrum-peak``, which adds itl4 = 100 (68.87 dB in both), and without the breakpoint source (``sine_itl4_only``, 1000 cycles) it completed too. modulator_dc at slow_cold and 0 FS, which had stopped at 33.8 us, completed with neither setting, with each and with both (``dc_plain``, ``dc_break_only``, ``dc_itl4_only``, ``dc_both`` in ``runs/stops.toml``). itl4 = 100 left the Newton iteration counts and the bits exactly as they were there and at tt and fast_hot at +0.5 FS (305,141, 295,096 and 297,021 iterations, 226 of 226 bits the same), so no timepoint of these runs needed more than 10 iterations and itl4 had no share in any of them. The breakpoint source changed 20 of the 226 bits at slow_cold and 0 FS from cycle 96 on, so it was not added to modulator_dc. At slow_cold and +0.5 FS the deck stopped with and without itl4 (next note), and the 1 TOhm shunt that let it through is now in modulator_dc and modulator_sine. The 4352-cycle sine at slow_cold with both settings and no shunt (``make spectrum-slow_cold``) stopped after 3827 cycles, at 597.9 us, and with the shunt added it completed all 4353 cycles (69.0 dB, 94.2 CPU minutes). Every stop reproduced on the present design thus stops without the shunt and completes with it. itl4 = 100 is shown to have had no share; the breakpoint source's share is not shown, since no run without it stopped (1000 cycles at tt), and both stay in modulator_sine, where they cost nothing measurable.

modulator_dc stopped at slow_cold on the first slave flip
   Once the retiming flip-flop was made differential, modulator_dc at slow_cold stopped with "timestep too small" at node vdd at 15 ns for +0.5 FS and at 9.3 us for +0.75 FS (``signoff sim signoff/jessdm.toml modulator_dc --corner slow_cold --at vin_fs=V``), with and without itl4 = 100. 15 ns is the first DAC clock edge after the clock's first rise, and at +0.5 FS the first decision flips the slave latch there; -0.5 FS, whose first bit does not flip it, completed. Copies of the deck cut to 1 us failed the same way with method = trapezoidal (xmu = 0.49) and passed with a maximum step of 0.1 ns and with ``.options rshunt=1e12``, 1 TOhm from every node to ground. The bench now carries that shunt, which draws 1 pA at 1 V a node: slow_cold +0.5 and +0.75 FS then completed with every row met, and tt +0.5 FS read every figure of the bench within 0.3% of the run without the shunt (density 0.75 in both, x1 0.17783 against 0.17785 V, x2 0.0989 against 0.0992 V, 166.44 uW in both), its bits differing from the run without the shunt from cycle 171 on (24 of 226, ``python3 runs/compare_bits.py``), as any change of the time steps does in this loop. A maximum step of 0.1 ns would have multiplied the time points by about four.

Kit models
----------

rppd warnings "V(i1,c) voltage is greater than specified by vmax"
   The kit's rppd is the r3_cmc model (``libs.tech/verilog-a/r3_cmc/r3_cmc.va``), which warns when a terminal-to-control voltage exceeds vmax; vmax defaults there to 9.9e9 V and the kit's model cards do not set it. The warnings appeared in the spectrum runs at fast_hot, in ota1_linear and ota2_linear, in integrator1_noise and integrator1_offset. ``signoff sim runs/rppd.toml rppd_ota2_linear --corner slow_cold`` runs the ota2_linear bench (schematic) with each solution written out, and ``runs/rppd_voltages.py`` reads every rppd's terminal-to-bulk voltages from it. Its log prints 33 such warnings, all ahead of the "Starting dynamic gmin stepping" note of the operating point and of the sweep's first point, that is, on Newton iterates that failed before gmin stepping took over. At the 242 solutions (the operating point and 241 sweep points) the 12 rppd instances (bias, OTA2 and rcdac2) span 0 to 0.999 V from either terminal to the bulk. The warnings therefore mark iterates, no solution comes near the model's limit, and no row is affected.

Behavioural model
-----------------

Model 3 dB above the transistors at the spectrum tone
   With every parameter from block runs at tt, the model read 69.3 dB without noise at the tone of ``make spectrum`` (-6 dBFS, bin 5 of 4096 cycles), against 66.2 dB for the transistor run of an earlier state of the design (schematic), and its HD2 was -96 dBc against -78 dBc. A fully differential loop makes second harmonic only from something that differs between the two bit values. The DAC1 current, read through 0 V sources that now hold its summing nodes in the loop_delay bench, showed that a change of the bit to 1 moves its charge 0.118 ns earlier than a change to 0 at tt (0.216 ns at slow_cold). Each bit change then leaves a charge error at the first summing node that follows the bit pattern and is not shaped by the loop. The model's NRZ DACs now take this skew (``dac_skew_s``, from the charge-equivalent edge time of each direction), and the same tone reads 67.9 dB with HD2 at -77.9 dBc. A transistor run of the present design with the extracted first integrator then read 67.9 dB with HD2 at -75.3 dBc. The skew was the largest single loss in the SNDR budget. It is now mended in the DAC logic (note DAC1 edges of a change to 1 and to 0 apart by 0.12 ns).

Peak SNDR under 68 dB at fast_hot
   The stretch row asks 68 dB at the worst corner. With the peak search of ``model_sndr`` (tones on bins 13, 41 and 75 of 2^15 cycles, 1 dB steps from -12 to -1 dBFS, three seeds a point) the model reads 68.0 dB at tt, 70.0 dB at slow_cold and 67.1 dB at fast_hot (``signoff sim signoff/jessdm.toml model_sndr --corner C``, block-run parameters, schematic apart from the extracted OTA1 and rcdac1). The seeds of one point spread by up to 1.5 dB at fast_hot, so a change of a few tenths of a dB is no finding. Each attempt below is one ``python3 -m jessdm.model search`` on the fast_hot parameters of that run, with the change given:

   1. DAC1 edge skew removed in the circuit (note DAC1 edges of a change to 1 and to 0 apart by 0.12 ns): 67.1 dB, against 66.7 dB with the earlier skew put back (``--set dac_skew_s=-0.074e-9``), a gain inside the spread at this corner. At slow_cold, where the skew was largest, the peak rose from 66.7 dB (the earlier single-tone search) to 70.0 dB.
   2. Comparator noise, 0.56 mV rms at fast_hot: halved (``--scale comp_noise_v=0.5``) 66.6 dB, removed (``--set comp_noise_v=0``) 66.7 dB. Both lie inside the spread, so no comparator with less noise was drawn.
   3. OTA1 DC gain, 176 at fast_hot: 400 (``--set ota1_dc_gain=400``) 66.9 dB, 1000 66.7 dB, inside the spread, so OTA1 was not changed.
   4. Loop delay and HRZ start of tt (``--set td_s=4.017e-9 --set hrz_start_s=8.2e-8``): 66.8 dB.

   What moves the peak is the first integrator's RC product, which the bcs passives at fast_hot set 17.5% under its design value (20% over at slow_cold, where the peak is highest). The design R1, Rdac1, C1 and R2 in the fast_hot parameters (``--set r1_ohm=100e3 --set rdac1_ohm=100e3 --set c1_f=25e-12 --set r2_ohm=60108``) read 69.8 dB. C1 10% over its design value at every corner (``--scale c1_f=1.1``) reads 68.1 dB at fast_hot, 68.8 dB at tt and 69.6 dB at slow_cold, the fast_hot gain again inside the spread. That is a change of the loop coefficients away from the derived set, and the next note makes it in the drawn first integrator.

Loop centred on the passives' spread
   The compensated coefficients are derived for the design R and C, but the bcs passives set every RC product at 0.825 of its design value at fast_hot and the wcs passives at 1.2 times at slow_cold, while the bias holds GBW times RC near its design value. The element values were therefore chosen for the highest worst-corner peak over the three corners. Each candidate is one ``python3 -m jessdm.model search --params PARAMS --scale c1_f=F`` (with a further ``--scale`` for the other elements named) on the block-run parameters of the release's ``model_sndr`` at each corner, so that the same physical change scales the element at every corner. A cell gives the peak in dB and, in brackets, the spread of the three seeds at that tone's peak.

   .. list-table::
      :header-rows: 1

      * - C1 factor
        - tt
        - slow_cold
        - fast_hot
        - Worst
      * - 1.00 (derived)
        - 68.00 (1.40)
        - 70.03 (2.25)
        - 67.13 (1.52)
        - 67.13
      * - 1.05
        - 68.35 (1.29)
        - 69.56 (1.08)
        - 67.15 (0.77)
        - 67.15
      * - 1.10
        - 68.76 (1.90)
        - 69.61 (1.49)
        - 68.08 (0.86)
        - 68.08
      * - 1.15
        - 69.86 (1.16)
        - 70.27 (0.98)
        - 68.06 (1.34)
        - 68.06
      * - 1.20
        - 69.88 (0.86)
        - 70.18 (2.22)
        - 68.88 (1.58)
        - 68.88
      * - 1.25
        - 69.63 (1.73)
        - 70.46 (1.13)
        - 68.99 (2.31)
        - 68.99
      * - 1.30
        - 70.69 (1.83)
        - 69.04 (1.78)
        - 69.42 (1.06)
        - 69.04
      * - 1.35
        - 70.23 (0.92)
        - 68.49 (1.55)
        - 70.36 (0.73)
        - 68.49
      * - 1.40
        - 69.89 (0.83)
        - 68.11 (0.75)
        - 69.97 (2.33)
        - 68.11
      * - 1.50
        - 68.04 (1.67)
        - 67.55 (1.19)
        - 69.95 (1.21)
        - 67.55

   fast_hot is the worst corner up to 1.25 times and slow_cold from 1.3 times on. From 1.2 to 1.3 times the worst corner reads 68.88 to 69.04 dB, within the spread of each other, and 1.75 to 1.91 dB above the derived value. That gain is larger than the spreads of the derived value and of 1.2 and 1.3 times, but not larger than the 2.31 dB of 1.25 times at fast_hot. The candidates from 1.0 to 1.4 times were therefore searched again with seeds 1 to 9, by a script that passes ``seeds=range(1, 10)`` to ``jessdm.model.search``. The spread of nine seeds is wider, but their standard deviation at the worst point is 0.26 to 0.89 dB, so a nine-seed mean holds to about 0.3 dB.

   .. list-table::
      :header-rows: 1

      * - C1 factor
        - tt
        - slow_cold
        - fast_hot
        - Worst
      * - 1.00 (derived)
        - 68.03 (2.86)
        - 69.85 (2.27)
        - 67.23 (1.87)
        - 67.23
      * - 1.10
        - 69.27 (2.74)
        - 70.01 (2.29)
        - 67.93 (1.88)
        - 67.93
      * - 1.20
        - 69.77 (2.24)
        - 69.96 (2.22)
        - 68.72 (3.36)
        - 68.72
      * - 1.25
        - 69.92 (2.37)
        - 69.46 (2.82)
        - 68.91 (2.54)
        - 68.91
      * - 1.30
        - 70.06 (2.44)
        - 69.57 (2.05)
        - 69.33 (2.48)
        - 69.33
      * - 1.35
        - 69.85 (2.21)
        - 68.35 (1.89)
        - 70.24 (1.65)
        - 68.35
      * - 1.40
        - 69.58 (2.15)
        - 68.34 (1.71)
        - 69.98 (2.33)
        - 68.34

   With nine seeds the worst corner rises from 67.23 dB at the derived value to 68.72, 68.91 and 69.33 dB at 1.2, 1.25 and 1.3 times, and falls to 68.35 dB at 1.35 times, where slow_cold reads 1.2 dB below 1.3 times. 1.3 times reads highest, but by less than the spread. C1 is drawn at 1.25 times (31.25 pF), in the middle of that plateau, one step further than 1.3 times from the loss at slow_cold and with less area.

   The second integrator's elements were scaled one at a time with C1 at 1.25 times:

   .. list-table::
      :header-rows: 1

      * - Element
        - tt
        - slow_cold
        - fast_hot
        - Worst
      * - C2 at 0.9
        - 70.16 (1.38)
        - 69.55 (1.60)
        - 68.93 (1.33)
        - 68.93
      * - C2 at 1.1
        - 70.35 (2.04)
        - 69.84 (2.80)
        - 68.86 (1.35)
        - 68.86
      * - R2 at 0.9
        - 69.44 (1.02)
        - 70.34 (0.87)
        - 68.22 (1.34)
        - 68.22
      * - R2 at 1.1
        - 69.76 (0.93)
        - 68.20 (1.81)
        - 69.84 (1.56)
        - 68.20
      * - Rdac2 at 0.9
        - 69.27 (1.01)
        - 68.14 (1.40)
        - 70.25 (0.98)
        - 68.14
      * - Rdac2 at 1.1
        - 69.14 (1.99)
        - 70.24 (1.73)
        - 68.10 (2.34)
        - 68.10
      * - Rh at 0.9
        - 70.33 (1.63)
        - 69.28 (0.95)
        - 68.79 (1.94)
        - 68.79
      * - Rh at 1.1
        - 69.79 (1.13)
        - 68.73 (0.88)
        - 69.72 (2.25)
        - 68.73

   R2 and Rdac2 trade fast_hot against slow_cold by 1.5 to 2 dB for 10%, and C2 and Rh move the worst corner by less than the spread. None raises the worst corner above C1 alone, so rcdac2 keeps its derived values. ``python3 -m jessdm.coefficients`` prints the derived set and below it the drawn C1 with its factor (``CENTRING`` in ``jessdm/coefficients.py``), and ``tests/test_netlists.py`` holds the C1 units of ``spice/rcdac1.sp`` to the drawn value.

   With C1 redrawn (note C1 array wiring fixed to 64.5 um units), ``signoff sim signoff/jessdm.toml model_sndr --corner C`` ran new block runs at each corner (extracted OTA1 and rcdac1, the rest schematic). The release's figures are those of its ``model_sndr``. Each cell lists tt, slow_cold and fast_hot, with the seed spread of the peak in brackets.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Release
        - C1 at 1.25 times
      * - Peak SNDR
        - 68.00 (1.40), 70.03 (2.25), 67.13 (1.52) dB
        - 70.29 (0.98), 69.52 (1.87), 69.04 (1.52) dB
      * - Peak SNDR, both GBWs at 0.6 times
        - 68.0, 68.4, 63.5 dB
        - 69.2, 70.4, 67.9 dB
      * - Peak SNDR, both GBWs at 1.4 times
        - 68.6, 70.2, 67.9 dB
        - 69.6, 68.3, 69.4 dB
      * - Effect of the OTA input curves
        - 0.23, 0.03, 0.67 dB
        - 0.16, 0.21, 0.53 dB

   The block runs read C1 at 1.2497 times the release's at every corner, and no other parameter moved by more than 1.2% (OTA1's output resistance 0.4 to 0.9% lower, the summing-node capacitance 0.9% higher, the input noise 0.5 to 1.1% higher). The worst corner is now fast_hot at 69.04 dB, 1.9 dB above the release and above the seed spread of either run, and the stretch row of 68 dB at the worst corner is met. slow_cold reads 0.5 dB lower than the release, inside its spread. Both GBW stretch rows now read at least 67.9 dB, against 63.5 dB at fast_hot and 0.6 times before.

   The transistor spectra at tt and fast_hot were read again (``make spectrum-tt spectrum-fast_hot``, -6 dBFS, 4353 of 4353 cycles each, OTA1 and rcdac1 extracted, the rest schematic), beside the model's eight settling lengths on the new block runs (``python3 -m jessdm.model compare``, lowest and highest run in brackets). The release's runs are those of the datasheet.

   .. list-table::
      :header-rows: 1

      * - Run
        - SNDR
        - In-band noise
        - HD2
        - HD3
        - Peak x1, x2
      * - tt, release
        - 68.0 dB
        - -74.0 dBFS
        - -96.3 dBc
        - -92.0 dBc
        - 0.186, 0.110 V
      * - tt, C1 at 1.25 times
        - 68.6 dB
        - -74.8 dBFS
        - -93.4 dBc
        - -85.4 dBc
        - 0.156, 0.086 V
      * - tt, model, C1 at 1.25 times
        - 68.5 dB [65.2, 71.1]
        - -74.7 dBFS [-77.4, -71.3]
        - -92.1 dBc [-96.3, -89.1]
        - -83.7 dBc [-89.8, -81.6]
        - 
      * - fast_hot, release
        - 63.5 dB
        - -69.7 dBFS
        - -92.6 dBc
        - -77.5 dBc
        - 0.253, 0.220 V
      * - fast_hot, C1 at 1.25 times
        - 67.4 dB
        - -73.5 dBFS
        - -92.1 dBc
        - -83.6 dBc
        - 0.180, 0.116 V
      * - fast_hot, model, C1 at 1.25 times
        - 67.8 dB [65.5, 71.2]
        - -74.0 dBFS [-77.4, -71.6]
        - -89.9 dBc [-95.5, -86.9]
        - -85.7 dBc [-91.0, -84.2]
        - 

   At fast_hot the transistor run now lies near the model's mean instead of at the low edge of its spread, and its in-band noise is 1.2 dB above tt instead of 4.3 dB. One noiseless run of this tone moves over the model's whole range (65.5 to 71.2 dB at fast_hot), so the 3.9 dB over the release's run is no finding on its own, and the model's mean at this tone moved only from 67.6 to 67.8 dB. The gain of the peak search lies at larger inputs, where the fast_hot peak moved from -9 to -4 dBFS. Note that both new runs carry the 1 TOhm shunt that the release's tt and fast_hot runs did not (section Long transient runs), which changes the bits as any change of the time steps does.

   With the DAC logic of 60 transistors merged as well, ``make spectrum-tt spectrum-fast_hot`` read 64.1 dB at tt and 67.8 dB at fast_hot. Because the tt run lay 1.6 dB under the model's lowest run, each corner was run twice more with the clock's first edge at 10.3 and 10.6 ns (copies of the run's deck with the clock and breakpoint sources shifted, run by ngspice in ``build/spectrum``), and the centred design with the release's DAC logic (the runs above) the same way at tt. Power means over the three runs, lowest and highest in brackets; the model on the present block runs, eight settling lengths:

   .. list-table::
      :header-rows: 1

      * - Run
        - SNDR
        - In-band noise
        - HD2
        - HD3
      * - tt, C1 at 1.25 times, release's DAC logic, 3 runs
        - 68.1 dB [67.0, 68.7]
        - -74.1 dBFS [-74.8, -73.1]
        - -96.1 dBc
        - -85.6 dBc
      * - tt, present design, 3 runs
        - 65.8 dB [64.1, 67.8]
        - -71.9 dBFS [-74.0, -70.2]
        - -91.4 dBc
        - -85.9 dBc
      * - tt, model, present block runs
        - 68.7 dB [65.7, 71.8]
        - -74.8 dBFS [-78.0, -71.7]
        - -92.3 dBc
        - -88.5 dBc
      * - fast_hot, present design, 3 runs
        - 68.7 dB [67.8, 69.7]
        - -74.9 dBFS [-75.8, -74.1]
        - -91.4 dBc
        - -81.9 dBc
      * - fast_hot, model, present block runs
        - 68.8 dB [67.7, 71.1]
        - -75.0 dBFS [-77.2, -73.8]
        - -92.1 dBc
        - -84.6 dBc

   At fast_hot the transistors and the model agree to 0.1 dB. At tt the present design's mean lies 2.2 dB under the release logic's and 2.9 dB under the model's, with the loss at the band edge (bins 28 to 32, 4.8 to 7.5 dB above the other five tt runs in the 10.0 ns run), but the difference lies inside the 3.7 dB spread of its three runs, so it is no finding yet. Open: whether the smaller DAC logic moves the tt loop's limit cycles, which more phases at tt (or a noise source in the transistor run) would show. The runs took 63 to 81 minutes each, one core a run.

Input noise over its limit at the fast_hot_wcs crossing after the centring
   With C1 at 1.25 times, the crossings (``signoff sim runs/crossings.toml BENCH --corner CORNER``, doc/crossings.rst) held every row except the input-referred noise at fast_hot_wcs (ff, 1.32 V, 105 C, wcs passives): 40.3 uVrms against 40, where the release's run read 39.8. OTA1's input noise reaches the modulator's input through 1 + R1/Rdac1 + s R1 C1, and the last term, 0.98 at 50 kHz with 31.25 pF, grew by a quarter with C1; the sign-off corners rose by 0.2 to 0.3 uVrms to 29.8, 32.7 and 35.9 uVrms. Taking C1 back towards its derived value would not clear it (39.8 uVrms at 25 pF leaves 0.2 uVrms), so the fix is a lower input noise of OTA1, a change of the drawn OTA1. No attempt has been made yet; the figure stands in ``signoff/pending``.

Replay without the output resistance
   model_swing replays the transistor run's bits through the model's first integrator open loop at +0.5 FS. With OTA1's output resistance from the ota1_step bench the model reads peak x1 within 3.9 to 6.1% of the transistors. Replays of the same runs with the output resistance set to zero (``python3 -m jessdm.modelbench replay --dir RUN --rout-zero``) read 25 to 28 mV lower, 17.2 to 22.9% off, because the DAC-edge step at each summing node is then missing. Replays with the design R1, Rdac1, C1 and R2 in place of the corner values (``--design-rc``) read 0.160 V instead of 0.139 V at slow_cold and 0.176 V instead of 0.202 V at fast_hot, 8.5% and 16.2% off. At tt the design and corner values agree to 0.2%, and so do the replays.

Element deck without bias
   The first element deck of the block runs left OTA1's bias block unsupplied, so OTA1 sat far from its operating point and the summing-node capacitance came out wrong. The deck now prints the differential and common-mode output of each OTA at its operating point, and the block runs stop when either is off (10 mV and 50 mV).

Peak search took 218 of model_sndr's 321 CPU seconds
   ``signoff sim signoff/jessdm.toml model_sndr --corner tt`` took 321 CPU seconds with the model of the release, 95 s of them in the block decks (loop_delay 51 s, comparator_delay 25 s, the other nine 19 s) and 218 s in the peak search, 418 model runs of 33,024 cycles. A step cost about 1140 instructions. Verilator's fixed cost of two evaluations a step took about a third of the time, and the DAC edge shares, several divisions by constants and the input noise were worked out again at every step. Every change below keeps each operation of the equations and its order, and no compiler flag may reorder or contract floating-point arithmetic, so the bits stay those of the release. The machine was shared and one run moved by up to 30% between two consecutive timings, so builds were compared by the median ratio over 12 to 16 adjacent pairs of timings, or by instruction counts under callgrind. The attempts, each timed on one run of the test parameters (1 and 2) or of the release's tt parameters (3 to 7):

   1. One evaluation a step (the model steps on both clk edges), the DAC edge shares tabulated for the period, the constant conductances computed once, sine and cosine of one noise pair taken together: 0.53 to 0.36 s a run.
   2. Eight runs side by side as lanes of one model: 0.27 s a run. The evaluation cost fell to 3% of the time, but the larger function spilled registers.
   3. One noise source for all lanes of a group, whose runs share their input seed, and each DAC's current tabulated with its division by the path resistance: 0.16 to 0.18 s a run, 70 to 81 CPU seconds a search.
   4. m, k and the divisor of vs_next tabulated by curve segment: 365 instead of 371 instructions a lane and step, and no faster. Dropped.
   5. The curve segment guessed from the place of vs on the curve's near-equal grid: 411 instructions a lane and step, and slower. Dropped, because the search from the previous segment moves in only 4 to 7% of the steps.
   6. Lanes and code layout: six lanes with the model functions split at 1000 statements were best, 5% faster than one function. Twelve lanes were 10 to 16% slower, because their code no longer fits the instruction cache. Six lanes also divide the 126 runs of a search and the 12 of the no-curve search, so no lane idles.
   7. Curve arrays of 1000 points in place of 1024: 14% faster. With a power of two every lane's arrays sat a multiple of 4 kB apart, so the lanes' curve lookups evicted each other from the same cache sets.

   On the release's tt parameters the search then took 55.5 CPU seconds (214.1 s with the release's model), and all 707 figures of its tables (mean, least and largest SNDR, HD2, HD3, noise and signal of every point and variant) agreed exactly, as they did on the release's fast_hot parameters (61.2 against 223.0 CPU seconds). In one session model_sndr at tt took 155 CPU seconds (53.8 s of search) against 331 s (226 s) for the release, 0.47 of it. At slow_cold and fast_hot it took 174 and 159 CPU seconds and read the release's figures (70.0 and 67.1 dB peak, 68.4 and 63.5 dB at 0.6 times GBW).

Planted Rh fault reran the whole peak search
   The planted fault rcdac2_rh_half_length was caught by sndr_peak, so the fault run repeated model_sndr, over 300 CPU seconds, at every corner. It is now aimed at ``model_tone``, which runs the decks of both OTAs and of the loop elements only (ota1_loop, ota2_loop, ota1_linear, ota2_linear, ota1_step, ota2_step and loop_elements, 14 CPU seconds at tt) and then one noiseless tone at -6 dBFS in bin 75 of 2^15 cycles, the mean of four settling lengths. The loop delay, the HRZ start and width, the DAC edges, the comparator and both noise sources take their design values (td = 4 ns, the HRZ half period after it, ideal edges, no noise). Rh is read by loop_elements and loads OTA2 in its loop, linear and step decks. OTA1's decks stay in, because the compensation holds only while each OTA's GBW follows its own integrator's RC product, which the corners' passives move by up to 20%. loop_delay and comparator_delay, 76 s together, see Rh only as a load of the HRZ switches. The bench reads 67.8 dB at tt, 68.7 dB at slow_cold and 66.7 dB at fast_hot (its four settlings spread by 2.9, 1.8 and 2.1 dB) in 20 to 27 CPU seconds, against 213 s of ngspice analysis time (elapsed time, on a core of its own) for the release's modulator_dc run at tt and +0.5 FS on the same machine. With Rh at half length it reads -4.7, -4.5 and 17.7 dB, because the HRZ path then feeds back twice the charge that the compensation needs and the loop overloads.

Decimator
---------

Signed output port refused by the timing reader
   OpenSTA failed to read the synthesised netlist while the word output was declared ``output signed``. The port is now declared without the keyword and still carries two's complement, as the datasheet says.

Testbenches
-----------

Output current read with the wrong PMOS sign
   modulator_dc first gave second-stage sink margins of 0.4 at tt, because the output current was formed as minus the PMOS drain current, and the PSP model gives both drain currents as magnitudes. The output current is now the PMOS current less the NMOS current, and the margins read 2.4 (OTA1) and 1.7 (OTA2).

Noise spectrum not found
   integrator1_noise asked for the plot noise1, but ngspice numbers noise plots together with the others, so after two AC runs the spectrum is noise2. The deck now steps back from the integrated plot with setplot previous.

Planted fault that voided its bench
   A first planted fault swapped clkd and its complement at the HRZ gates. loop_delay then found no HRZ pulse where its width measure looks, the run gave no figure, and a run with no figure catches nothing. The planted fault is now a slip in OTA1's degeneration resistor, which moves ota1_gbw to 6.2 to 9.6 MHz and fails it with a measured figure.

SNDR of a cut or malformed bit record read as a figure
   ``python3 -m jessdm.spectrum`` took the length of a record from the file and guessed its tone bin, so a coherent 4096-bit record cut to 4000 lines read 26.7 dB instead of 66.1 dB with exit 0, a line split into "1 0" or a dropped line read 43.9 and 50.8 dB, a "+1" in a 0/1 record ended in a traceback, a tone on bin 32 of 4096 was read as bin 31, and HD2 and HD3 were printed for harmonics above the band (the cases of finding V4 in the design review). A record now carries a header line "# bits N tone_bin K", written by modulator_sine's post-processing and by the model, or needs --length and --tone-bin; a record that disagrees, mixes alphabets or puts the tone outside bins 3 to N/128 - 1 fails with a message, and a harmonic above the band has no figure. ``tests/test_spectrum.py`` holds one case for each.

Comparator static current read at a metastable latch
   The datasheet gave 29 uA of comparator current with the clock held low, from an operating point at which the NAND SR latch sat at its balance (q = qb = 0.585 V at tt). A transient from that point leaves the balance within 100 ns. With the latch set by .ic in each state the comparator draws 0.55 nA (clk low) and 0.68 nA (clk high) at tt (``signoff sim runs/comparator_static.toml comparator_static``), and the datasheet now gives those figures.

Comparator and logic benches
   The HRZ width measure first caught the previous pulse's fall when two ones came in a row, and now starts half a period after the clock edge. In ngspice control lines, > in a let is read as output redirection, so gt is used, and PWL times given as parameters need braces.

Planted fault aimed at a drawn leaf
   The circuit fault patched OTA1's degeneration resistor in ``spice/ota1.sp``. Once OTA1 is drawn, its benches simulate the extracted layout and the patch changes nothing. The fault now patches the same slip into OTA2, which stays schematic, and ``ota2_gbw`` catches it (``signoff run signoff/jessdm.toml --only faults``, 476 s).

CPU time read from ngspice's analysis time, which counts elapsed time
   The whole-loop runs printed as their CPU time ngspice's "Total analysis time" from ``rusage all``, as the release's deck did. In this ngspice build that figure is elapsed time: a 30 ms transient of an RC ladder pinned to one core beside a busy loop on the same core printed 170.1 s of analysis time against 53.9 s of user time from ``/usr/bin/time``. On a core of its own the two agree (the present deck at tt and +0.5 FS: 192.4 s of analysis time, 191.7 s of CPU), so the side-by-side figures of one core a run hold, but on a loaded machine the figure grows with the load: the same deck inside a clean-clone CI of eight jobs printed 326.9 s. The decks modulator_dc and modulator_sine now end with ``shell python3 $ROOT/jessdm/cputime.py``, which reads the user and system time of the ngspice process above it from /proc and prints ``ngspice_cpu_s``; the post-processing prints that as ``cpu_s`` and the elapsed figure as ``analysis_s``, and fails on a log without either. ``make yardstick`` and ``make runtime`` time each whole command with ``/usr/bin/time``, because the release's deck prints no CPU time of its own. ``tests/test_cputime.py`` runs the script under ngspice and alone. The ngspice run times in the notes above this one, in the README's spectrum table and in the datasheet were that analysis time, written as CPU time; they stand as printed, and where the machine was loaded they overstate the CPU.

Bias layout
-----------

Mirror output 4% low after the first split into halves
   For the common centroid the PMOS mirror devices were first split into 4 um halves beside the unchanged 8 um single-finger outputs, and the output fell from 0.999 to 0.961 uA at tt (``signoff sim signoff/jessdm.toml bias_startup --corner tt``, schematic). The PSP model scales its parameters with the finger width, so 4 um and 8 um fingers do not carry the same current per um. Every PMOS of the mirror is now made of 4 um fingers (the outputs at ng = 2) and every core NMOS of 5 um fingers (the K, unit and sense devices at ng = 2, the cascode halves at ng = 1), in the schematic as in the layout. The output then read 0.997 uA, and the three rb units were trimmed from 57.48 to 57.33 um for 1.000 uA at tt.

Wire estimates refused by LVS
   spice/bias.sp held six ideal wire capacitors (2 to 5 fF) on its inner nets, which LVS refuses. They were removed, and the extracted netlist now carries 229 fF of wiring capacitance.

Bias vdd tap off the 5 nm grid
   The first DRC run of the drawn bias failed the off-grid rules of Metal1, Metal2 and Via1, because the vdd tap was placed at the midpoint of the n-well ring (41.5775 um). The point is now rounded to 10 nm.

Start-up time read at the tail of the kick
   The kick device lifts both outputs to about twice their final current about 0.2 us after the supply ramp ends, and they then settle slowly from above or below. start_us is the last exit from a 2% band, so it follows that slow tail and moves with small changes of the netlist. At tt it read 1.71 us on the schematic, 2.28 us extracted with every finger apart (``signoff run signoff/bias.toml``) and 1.47 us extracted with the fingers merged (``signoff sim signoff/jessdm.toml bias_startup --corner tt``), while the final current agreed to 0.01%. Every reading stays below 2.7 us against the 20 us limit.

First integrator symmetry
-------------------------

The pair test (``make pairs``, ``python3 -m jessdm.pairs build/extracted/integrator1.spice``) reads the extracted integrator1 and compares, for every net that has a mirror, its wire capacitance to each other net with its mirror's capacitance to that net's mirror, and both totals. Nodes inside a resistor chain are named by the chain's ends and their place along it, and every floating net counts as one. The limit is 2 fF. On 47af1db, before the notes below, 21 of 558 comparisons were over it, the worst sum1p to x1n at 59.73 fF against 36.05 fF for sum1n to x1p.

C1's two halves linked on different layers
   The vgp top-plate links ran on TopMetal1 over the Metal5 voutn links, and the vgn links on TopMetal2 over Metal4, so sum1p to x1n read 23.7 fF above its mirror and sum1p to vss 7.4 fF below. Both halves' links now run on TopMetal1 over their own bottom plates on Metal5. The a units are joined under the array, across the gap of the upper middle units and through the gap between the rows at the east end, and the b units by the same straps turned half a turn about the array's centre, so the two never cross. The summing nodes come from the resistor row on wires of equal length, vgp into a's link under the array and vgn past it into a lower b unit, which needs 12 um more under the array. Summing nodes and outputs leave the east corner units mirrored about the gap between the rows, at the spacing of OTA1's tracks, and cross the channel straight. rcdac1 alone then reads its worst pair at 1.33 fF (vgp and vgn in total, 180.05 and 181.37 fF).

DAC wire beside an input
   dac1p ran one level (0.6 um apart) beside vinp for 20 um, 1.61 fF against 0.05 fF on the other side. The inputs now take the two levels above the DAC wires, which they pass over, and the pair reads 0.61 and 0.05 fF.

Track band gave each half of a pair other neighbours
   OTA1's band held one track a net in an order chosen to keep quiet nets between the high-impedance ones, so voutn lay beside zero_p (10.96 fF) and voutp beside nothing of the kind (0.19 fF to zero_n). A first attempt mirrored the order about the band's middle. Because every pin of a pair comes from the same side of the band, the half in the far half of the band had the longer verticals, and source_n read 11.65 fF more to vss than source_p. Each pair now takes neighbouring tracks between vss shields, the outputs lie on either side of the inputs (the order of rcdac1's ports), and both tracks of a pair span both halves' pins. The vss tracks are joined across the band near both ends.

Verticals of the two halves beside different nets
   Pins reach the band on Metal3 verticals, allocated one pin at a time near each pin's own place, 0.3 um apart. The second stage's gate and drain verticals of one half ran side by side for 53 um, so drain_p read 13.61 fF to voutp against 3.08 fF for drain_n to voutn. Verticals of different nets are now kept 0.8 um apart. Wider gaps were tried on the same design, each read by the pair test on the extracted integrator1:

   ================================================  ==========================================
   Gap between verticals of different nets           Worst comparison
   ================================================  ==========================================
   0.8 um                                            3.21 fF, 5 comparisons over 2 fF (adopted)
   1.0 um                                            4.41 fF, 5 over
   1.2 um                                            5.82 fF, 4 over
   1.6 um                                            no free vertical for cm_ctrl
   0.8 um, 1.2 um where either net has a mirror      6.32 fF, 5 over
   1.6 um where either net has a mirror              no free vertical for cm_sense
   ================================================  ==========================================

   Wider gaps send verticals on longer jogs, which moves the totals more than it saves beside a neighbour.

Degeneration resistor joined the halves at one side
   Rs ran from source_p at its left head to source_n at its right head, so source_p's vertical left the bank among the voutp and zero_p verticals and source_n's among the cm_sense ones (9.17 against 0.41 fF to voutp). Rs is now two halves of 37.36 um in series (38.2 kOhm at tt, as the single 75 um unit), joined at rs_mid, and each half's resistor bank and capacitors are drawn as the mirror image of the other's about OTA1's axis.

Loads with three units a side and tails in ABAB rows
   Three load units a side cannot share one centroid (finding W5 of the design review), and tail rows of five units in the order ABAB put the tails' centroids 1.6 um apart. The loads are two units a side of 6.75/24 um in five fingers, in two rows ABBA, and the tail rows run ABABA, BABAB, BABAB, ABABA. The 13.5 um of a side does not split into an even number of the load bias's 1.5 um fingers; a PMOS mirror at 1.2 uA from the 4.5/24 um diode (ngspice operating point) gives 1.0% more current with 1.35 um fingers (0.9% at ss, 1.2% at ff) and 3.3% less with 2.25 um fingers. The output sinks are each drawn as two parallel parts of 53 and 52 fingers in a checkerboard next to the band, so every vertical from below crosses a part of each output.

Rows after the symmetry work
   Each figure is from one ``signoff sim signoff/jessdm.toml BENCH --corner CORNER -j 1`` on a copy of the project at the commit named, with ``--schematic`` for the schematic column; the earlier column is 47af1db, extracted. The corners are slow_cold, tt and fast_hot.

   ================================================  ==========================  ==========================  ==========================
   Figure (bench)                                    47af1db, extracted          0ee45a7, schematic          0ee45a7, extracted
   ================================================  ==========================  ==========================  ==========================
   OTA1 GBW (ota1_loop)                              2.599, 3.183, 3.837 MHz     2.614, 3.202, 3.861 MHz     2.587, 3.165, 3.812 MHz
   OTA1 phase margin (ota1_loop)                     88.8, 86.8, 83.3 deg        87.6, 85.4, 81.7 deg        88.3, 86.2, 82.7 deg
   OTA1 CM phase margin (ota1_loop)                  62.0, 64.4, 67.9 deg        60.3, 62.3, 65.7 deg        61.1, 63.1, 66.4 deg
   5% compression input (ota1_linear)                118.2, 179.5, 263.7 mV      118.1, 179.5, 263.7 mV      118.1, 179.5, 263.7 mV
   Input-referred noise (integrator1_noise)          29.85, 32.68, 35.87 uVrms   29.83, 32.67, 35.87 uVrms   29.84, 32.69, 35.88 uVrms
   Offset sigma, 30 samples (integrator1_offset)     0.92 mV at tt               0.92 mV at tt               0.62, 0.63, 0.66 mV
   ================================================  ==========================  ==========================  ==========================

   Noise gain at 10 kHz reads 2.012, 2.008 and 2.004, the known 3 mV offset 3.000 mV at every corner and x1 at every operating point below 1 uV (extracted, 0ee45a7). The extracted offset sigma fell from 0.92 to 0.63 mV at tt while the schematic of the same design reads 0.92 mV. Magic lists the devices in another order once the layout changes, so the extracted netlist may draw other mismatch samples; the difference is 2.4 standard errors of a 30-sample sigma, and its cause was not run down. At the crossing fast_hot_wcs (``signoff sim runs/crossings.toml integrator1_noise --corner fast_hot_wcs``) the noise reads 40.27 uVrms, as before. modulator_dc at tt, one run each, extracted: density error 0 to 0.0052 (0 to 0.0052 on 47af1db), power 165.3 to 165.8 uW (166.0 to 166.5), peak v_sum1 41.34 mV at +0.75 FS (40.40), peak x1 0.170 V (0.170), OTA1 sink margin 3.66 (3.67) and HRZ charge error 5.22% (5.20%); a noiseless loop's peak moves from run to run, and no spread was read here. loop_delay reads td 5.90, 4.01 and 3.05 ns and the DAC1 skew +3.64, +1.79 and +1.49 ps.

Pairs left over 2 fF
   After the notes above (0ee45a7) the pair test reads 5 of 576 comparisons over 2 fF, all inside OTA1: drain_p to cm_ctrl 5.74 against 2.54 fF, source_p and source_n in total 113.54 and 116.08 fF, source to vss 38.85 and 41.25 fF, x1 in total 437.87 and 440.09 fF, and x1n to drain_n 4.35 against x1p to drain_p 2.27 fF. OTA1's matched groups are checkerboards rather than mirror images, and its verticals are allocated one pin at a time, so no vertical of one half has a mirrored twin. An attempt placed every row about OTA1's axis, with the n part of each pair of blocks drawn as the p part's mirror image (input units, dummies, sinks, loads, control loads and second stage), and kept the allocation. It read 4 comparisons over with the worst at 6.26 fF (drain_p in total 128.73 against 122.47 fF, gap 0.8 um), 4 over at 7.26 fF (1.0 um), 3 over at 5.89 fF (1.2 um) and 5 over at 3.13 fF (0.6 um), spread over many small differences, so it was not adopted. The fix is an OTA1 drawn as two mirrored halves whose verticals are placed as mirror images (next note).

OTA1 drawn as two mirrored halves
   The left half of OTA1 is drawn once, and the right half is the same drawing under a mirror about the axis with every p net and n net exchanged. The common-centroid groups survive the mirror because in the left half each group's p and n units share one x centroid: the input quad is D p | n D over D n | p D, the loads and control loads are p over n on the left and n over p on the right, and the tails fill two columns a half over six rows, in which each column holds as many units of one side as of the other. One unit of the tails' diode (the schematic's 8/28 um device as two units of 4/28 um) and one dummy fill the outer column's ends. The shared devices lie on the axis (the CM tail source, the centre pbias diode) or in mirrored pairs (the CM pair, the CM diodes, the ibias diode beside the pbias sink, and the load and tail bias sources as three pbias units, one on the axis and one at each end, with a tbias unit on either side of the axis). Only the left half's pins get verticals, and each is drawn again as its mirror image, so every vertical has a twin. A pair whose halves meet across the axis (inputs, drains, sources, and the outputs, which reach rcdac1 on the west) swaps tracks there on a short Metal3 jog with a Metal2 crossing. Supply sources tie to the tap strip under their row, and each diode ties its drain bus to its gate bus, so only buses that span a device evenly are tapped. The pair test then reads 0 of 576 comparisons over 2 fF, the worst sum1n and sum1p in total at 285.64 and 283.95 fF, and inside OTA1 drain_p and drain_n to cm_ref at 0.86 and 0.22 fF (``make pairs`` at 887d423). The summing nodes carry about 28 fF more than before, because the input tracks now run the band's width. OTA1 grew from 300.5 x 220.2 um (66,170 um2) to 302.0 x 237.3 um (71,665 um2), and integrator1 from 177,386 to 177,847 um2 (the cells' boxes, which ``signoff run signoff/integrator1.toml`` reports as their areas).

Shared pins without a twin
   A first drawing of the bias sources placed five single-finger units about the axis, each unmirrored. A single finger has its drain strip at one end, so the twins of the left units' drain taps landed on the right units' sources and LVS found the pbias diodes open. The units off the axis are now drawn as mirrored twins, and the centre unit, a diode, is tapped on its gate bus. The tails' diode units then read open as well, because the drain-to-gate link was drawn at the end of the gate strap while the drain bus of a two-finger unit stops near its middle strip. The link now sits at the last drain strip.

No free vertical near the axis
   The track swaps block the axis between their tracks, so pins near the axis had no vertical: first a cm_sense head of the resistor bank with the vdd port verticals 8 um off the axis, then the CM tail source's pins, then the supply sources of the bias row. The supply and bias port verticals now run just inside the tap columns, where no row holds a device, the two halves' passives are 32 um apart, and supply sources no longer need verticals.

Centroids read from the GDS
   ``python3 -m jessdm.centroids build/gds/ota1.gds``, run by ``make pairs``, finds every transistor of OTA1 by its gate length, finger width and finger count, takes each unit's side from its nets (the input units by vinp and vinn, the tails by the input units' sources, the loads by their drains) and fails unless each group has an equal, even number of units a side whose centroids lie within 5 nm. The input pair (2 units a side), the tails (10) and the loads (2) all read 0.000 um apart at 887d423.

Rows after the mirrored halves
   Each figure is from one ``signoff sim signoff/jessdm.toml BENCH --corner CORNER -j 1`` at 887d423 on this design, with ``--schematic`` for the schematic column, at slow_cold, tt and fast_hot. The bias block is simulated extracted in the extracted column and from its schematic in the other, and its schematic has changed since the rows above were read.

   ================================================  ==========================  ==========================
   Figure (bench)                                    Schematic                   Extracted
   ================================================  ==========================  ==========================
   OTA1 GBW (ota1_loop)                              2.615, 3.203, 3.853 MHz     2.591, 3.170, 3.810 MHz
   OTA1 phase margin (ota1_loop)                     87.6, 85.4, 81.7 deg        87.7, 85.6, 82.0 deg
   OTA1 CM phase margin (ota1_loop)                  60.3, 62.3, 65.8 deg        60.8, 62.9, 66.3 deg
   5% compression input (ota1_linear)                118.3, 179.7, 261.6 mV      118.3, 179.7, 261.6 mV
   Input-referred noise (integrator1_noise)          29.83, 32.68, 35.84 uVrms   29.85, 32.69, 35.85 uVrms
   Noise gain at 10 kHz (integrator1_noise)          2.012, 2.008, 2.004         2.012, 2.008, 2.004
   Offset sigma, 30 samples (integrator1_offset)     0.65 mV at tt               0.76, 0.77, 0.78 mV
   ================================================  ==========================  ==========================

   The known 3 mV offset reads 3.000 mV and x1 at every operating point stays below 1 uV. modulator_dc at tt, one run, extracted: density error 0 to 0.0052, power 165.83 uW, peak v_sum1 40.69 mV at +0.75 FS (41.34 mV before), peak x1 0.170 V, OTA1 sink margin 3.66 and HRZ charge error 5.21%. The peak is a noiseless loop's and no spread was read, so the change is no finding. loop_delay at tt reads td 4.01 ns, the HRZ width 78.07 ns and the DAC1 skew +1.79 ps. ``signoff run signoff/integrator1.toml -j 2`` passed DRC, LVS, the noise row (29.85 to 35.85 uVrms) and the planted fault integrator1_outputs_crossed, which LVS refuses with x1p and x1n shorted.

Second integrator drawn
-----------------------

OTA2, rcdac2 and their parent integrator2 are drawn by ``layout/integrator2.py``. Figures named extracted come from the finger-merged netlists of ``make extract`` in the models configuration, or from integrator2 extracted whole in ``signoff/integrator2.toml``.

OTA2's linear range lost to narrow tail fingers
   The tails were first split into two units a side of 1.5 um fingers (w=3u, ng=2) for the ABBA row. Against the 2 um fingers of the bias diode the kit's narrow-width effect lowered the tail current, and ota2_linear read 108.1 mV at slow_cold on the schematic against 119.3 mV with the undivided tails, and ota2_loop 3.15 MHz at tt against 3.20 MHz. With one 3 um finger a unit the same bench reads 141.0 mV (``signoff sim signoff/jessdm.toml ota2_linear --corner slow_cold --schematic``). The tails now carry about 10% more current than the mirror ratio.

OTA2's GBW below its centre once extracted
   With the 1.5 um tails and Cc at 19.06 um, ota2_loop read 3.149 MHz at tt on the schematic and 3.105 MHz with ota2 and rcdac2 extracted. Cc at 18.78 um gave 3.194 MHz extracted. With the 3 um tails Cc is 19.2 um a side, and ota2_loop reads 3.200 MHz at tt extracted.

Input ports shorted in the first extraction
   LVS of rcdac2 reported vinp and vinn shorted, because their 1 um port pads sat on levels 1 um apart. The pads are now as tall as the level wires.

Off-grid capacitor row and an untapped input quad
   KLayout's DRC found the C2 row off the 5 nm grid, because it is centred on the resistor row's height, and the tab positions at fractions of the 45.59 um side. Both are snapped to the grid. DRC also found the input quad more than 20 um from any tap (LU.b), so a ptap1 bar now crosses the middle of the NMOS region.

Stale extracted netlist refused
   After Cc changed in the schematic alone, ``signoff sim`` refused ``build/extracted/ota2_merged.spice`` as no extraction of the cell (xccp area 368.64 against 352.69 um2). The layout constant and the schematic change together, and ``make extract`` is run before every simulation.

OTA2 sink margin read at its ports
   The drawn OTA2 has no named devices. modulator_dc first read its output current through 0 V sources at its output ports and its sink as 10 times the current into its ibias port, as for OTA1, and the margin read 0.32 to 0.35 at tt against 1.2 (``signoff sim signoff/jessdm.toml modulator_dc --corner tt``, ota2 and rcdac2 extracted). The output port current carries the comparator's kickback at x2, 26 to 31 uA peaks within 0.4 ns after each clock rise and about 21 uA after each fall, nearly all of it common-mode, which the output node's capacitance supplies and the output devices never see. On the schematic at tt and +0.75 FS (one run) the device probes read a peak output current of 8.85 uA (p side) and 7.71 uA (n side) and a mean sink current of 11.91 uA, a margin of 1.35, while the port reading gave 0.28. First-order low-pass filters of the port current gave 1.51 to 3.20 for 0.5 to 5 ns, so no filter stands for the device current. Read where it enters rcdac2 (0 V sources between x2 and rcdac2's output ports, a one-off copy of the deck, tt, +0.75 FS, one run each), the current peaked at 40.2 and 43.3 uA on the schematic and 56.4 and 62.1 uA extracted, because C2 carries a share of the kick from the summing-node side, so that reading was not adopted either.

   The output stage now has supply ports of its own. The sources of xmop and xmon are on vdd_outp and vdd_outn and those of the sinks xmsp and xmsn on vss_outp and vss_outn, while their bulks stay on vdd and vss. In the layout the sinks' sources rise to two tracks of their own instead of the tap ring, the PMOS sources take two new tracks under the second-stage row, which moves up 2 um inside the same cell box, and each of the four nets reaches a port at OTA2's south edge on a Metal4 spine. integrator2 joins them to its vdd and vss straps, so its ports are unchanged. In ``benches/integrator2_sensed.sp`` a 0 V source sits between vdd or vss and each of the four ports. The output current of a side is its PMOS source current less its sink's source current, and the sink bias is the p side's sink source current.

   This reading no longer counts the output node's capacitance, but it does count the output devices' gate-source capacitances. The kickback moves the sinks' shared gate (ibias) and the PMOS gates (the Miller nodes), and each gate-source capacitance returns that displacement current through the device's source. The two errors have the same sign in the output current. On the schematic at tt and +0.75 FS (a copy of modulator_dc that also saved the device probes, ``--schematic --at vin_fs=0.75``, one run) the means agree to 1 nA (PMOS p 12.003 uA, sink p 11.868 uA), but the source currents differ from the device currents by up to 5.2 uA, only within 0.1 to 0.3 ns after each clock rise and 0.2 to 0.5 ns after each fall. The port reading peaks at 11.33 uA (p) and 12.56 uA (n) against 8.85 and 7.72 uA from the probes, a margin of 0.95 against 1.34. Read with the PMOS at its port and the sink from its probe the margin is 1.22, and the other way round 1.42. In the extracted leaf the wiring at the outputs and on ibias takes up part of the kick. The same comparison on the extracted netlist (the copy probing the extracted devices by their numbers, tt, +0.75 FS, one run) reads 1.40 at the ports against 2.08 from the devices (peaks 7.14 and 8.45 uA at the ports, 5.71 and 4.63 uA in the devices, sink 11.86 uA), so there the port reading understates the margin.

   Each figure below is from one ``signoff sim signoff/jessdm.toml modulator_dc --corner CORNER -j 1``, which runs every input of the bench, with ota2 and rcdac2 extracted. Every port reading peaks 0.14 to 0.24 ns after a clock rise or about 0.5 ns after a fall.

   ================  ===============  ===============  ===============  ================================
   Corner            -0.5 FS          +0.5 FS          +0.75 FS         Sink bias, peak output current
   ================  ===============  ===============  ===============  ================================
   slow_cold         1.82             1.83             1.79             7.9 to 8.1 uA, 4.4 to 4.5 uA
   tt                1.41             1.42             1.40             11.7 to 11.9 uA, 8.3 to 8.5 uA
   fast_hot          1.07             1.06             1.07             17.2 to 17.5 uA, 16.0 to 16.4 uA
   ================  ===============  ===============  ===============  ================================

   At -0.75 and 0 FS the margin reads 1.73 and 1.97 at slow_cold, 1.37 and 1.51 at tt and 1.04 and 1.10 at fast_hot. The row is met at slow_cold and tt and missed at fast_hot, where the port current peaks at 16.0 to 16.4 uA about 0.14 ns after a clock rise, so it stays open in ``signoff/pending``. The copy that probes the extracted devices reads 2.23 from the devices against 1.06 at the ports at fast_hot and +0.5 FS (peaks 7.79 and 6.86 uA in the devices, 15.37 and 16.40 uA at the ports, sink 17.39 uA, one run), so the output devices keep their margin and the reading misses. With an ideal 2 pF from ibias to vss added to that copy's sensed parent (a one-off test, not part of the design) the ports read 1.42 and the devices 2.30, which supports the cause above. The next step is such a bypass capacitor drawn inside OTA2, which takes the sinks' share of the kick to vss instead of through their sources, with its area and its effect on the bias line's settling checked.

   With the new ports, ota2_loop reads a GBW of 2.665, 3.202 and 3.879 MHz, a phase margin of 100.4, 100.1 and 99.8 deg and a CM phase margin of 77.3, 75.3 and 73.7 deg, and ota2_linear 141.2, 198.0 and 280.2 mV, at slow_cold, tt and fast_hot extracted (``signoff sim signoff/jessdm.toml ota2_loop ota2_linear --corner CORNER -j 1``). The schematic reads 2.699, 3.247 and 3.940 MHz, 101.0, 100.7 and 100.4 deg, 80.5, 79.4 and 78.5 deg, and 141.2, 198.0 and 280.3 mV. ``signoff run signoff/integrator2.toml -j 1`` passes DRC, LVS, pex and the row ota2_gbw (2.61 to 3.77 MHz, integrator2 extracted whole), and OTA2's cell box is unchanged at 151.8 by 102.1 um.

Summing and Miller nodes not yet balanced
   integrator2 extracted whole carries 72.0 fF on sum2p against 78.2 fF on sum2n, and 38.0 fF on OTA2's drain_p against 42.6 fF on drain_n. The x2 outputs agree within 0.6 fF (117.1 and 116.5 fF). The C2 straps are mirrored about the capacitor row, but vgn reaches its strap down a 60 um TopMetal1 riser where vgp rises 5 um, and OTA2's spines are mirrored about its axis while its channel tracks are not.

Loop-elements operating point lost at slow_cold with series units
   With R2, Rdac2 and Rh split into 2, 10 and 12 series units a side, the operating point of ``benches/loop_elements.sp`` at slow_cold no longer converges: ngspice reports a singular matrix at an internal node of an Rdac2 chain, the r3_cmc units warn of iterates beyond vmax, gmin stepping fails, and the run had not finished after 30 minutes inside model_tone (planted Rh fault) and after 5 minutes alone. The same deck with the earlier single bent resistors converges in 13 s, and with ``.options rshunt=1e12`` (as modulator_dc carries) the split design converges in 7 s with r2_ohm at 65,524.5 against 65,528.8 Ohm. The schematic with the units hangs too, so the layout is not the cause. At tt model_tone completes (69.4 dB). ``benches/loop_elements.sp`` now carries the 1 TOhm shunt, and model_tone at slow_cold completes in 50 CPU s (68.4 dB, four runs from 67.5 to 69.6 dB; ``signoff sim signoff/jessdm.toml model_tone --corner slow_cold``).

Configurations side by side
---------------------------

Decimator flow broken by the caller's make flags
   ``make check`` first ran its two lanes (``signoff/jessdm.toml`` on all cores but two, the drawn blocks' configurations on the other two) as ``$(MAKE) -k -j2 check-models check-blocks``. In a clean-clone ``.ci/run`` of f5086d8 the decimator flow then failed at once with "No rule to make target .../2_1_floorplan.sdc", and decimator_drc, decimator_setup and decimator_hold gave no value: the flow's own make inherited -j and -k through MAKEFLAGS and raced its stages. The lanes are now shell jobs, and ``flow/run.sh`` clears MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow. In that run every other row was met except the open OTA2 sink margin, and the three planted faults of ``signoff/jessdm.toml`` were caught.
