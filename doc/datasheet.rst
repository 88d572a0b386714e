jessdm datasheet
================

jessdm is a second-order continuous-time delta-sigma modulator with a single-bit quantizer for the sensor ADC of a microcontroller on IHP SG13G2, built from sg13_lv devices. It samples at 6.4 MHz with an oversampling ratio of 64, so the signal band is 50 kHz, and a sinc3 decimator by 64 turns its bit stream into 20-bit words at 100 kHz. Both active-RC integrators use two-stage Miller OTAs with a gain-bandwidth product of only 3.2 MHz, half the sampling rate. The loop error that such slow OTAs cause is cancelled by a half-return-to-zero (HRZ) DAC path into the second integrator, with coefficients derived for the design GBW and a loop delay of 4 ns. A constant-gm bias ties every OTA's transconductance to an rppd resistor, so GBW follows the same resistors and cap_cmim capacitors that set the integrator time constants.

Unless a row says otherwise, figures are from the run of ``signoff run signoff/jessdm.toml`` inside a clean-clone ``.ci/run`` of 33c8113 (46 of 47 rows met, the three stretch rows met, 3 of 3 planted faults caught). The row left open is the project's own check of OTA2's sink margin at fast_hot, listed in ``signoff/pending`` (design notes, OTA2 sink margin read at its ports). The release's figures, from its run of ``signoff run --release signoff/jessdm.toml``, stand beside them in the section Against the release. In that run ota1, rcdac1, ota2, rcdac2 and bias are simulated from their extracted layouts (capacitance only, fingers merged), and the comparator and the DAC logic from their schematics; at the release only OTA1 and rcdac1 were extracted. Each figure says whether it comes from the behavioural model, a schematic or the extracted layout. Noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply vdd
     - 1.08 to 1.32 V (1.20 V typical)
   * - Temperature
     - -40 to 105 C
   * - Clock clk
     - 6.4 MHz, 50% duty
   * - References vrefp, vrefn
     - 1.0 V and 0 V, giving a full scale (FS) of 1.0 V differential peak
   * - Common mode vcm
     - 0.5 V, for the input, the DACs and both OTA outputs
   * - Input
     - Differential about vcm, at most 0.75 FS for the rows below

The corners of every row are tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, res and cap wcs) and fast_hot (ff, 1.32 V, 105 C, res and cap bcs). The crossings of these ranges (slow and cold, fast and hot at 1.08 V, each process with the other corner's passives) are recorded in ``doc/crossings.rst``: every row held there except the input-referred noise at fast_hot_wcs (ff, 1.32 V, 105 C, wcs passives), 40.3 uVrms against 40 uVrms since C1 was centred, which stands open in ``signoff/pending``.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 12 16

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - Peak SNDR, tones in 0 to 50 kHz, input and comparator noise injected
     - at least 62 dB
     - 69.9 dB
     - 69.6 dB
     - 69.3 dB
     - model
   * - Input-referred noise, 20 Hz to 50 kHz
     - at most 40 uVrms
     - 32.7 uVrms
     - 29.8 uVrms
     - 35.9 uVrms
     - extracted, .noise estimate
   * - OTA1 loaded GBW
     - 2.24 to 4.16 MHz
     - 3.17 MHz
     - 2.59 MHz
     - 3.81 MHz
     - extracted
   * - OTA1 phase margin
     - at least 60 deg
     - 85.5 deg
     - 87.7 deg
     - 82.0 deg
     - extracted
   * - OTA2 loaded GBW
     - 2.24 to 4.16 MHz
     - 3.20 MHz
     - 2.66 MHz
     - 3.88 MHz
     - extracted
   * - OTA2 phase margin
     - at least 60 deg
     - 100.1 deg
     - 100.4 deg
     - 99.8 deg
     - extracted
   * - Density error at +/-0.5 FS, 192 cycles after 32
     - at most 0.02
     - 0.0052
     - 0
     - 0.0052
     - transistors, drawn blocks extracted
   * - First-integrator offset sigma, 30 mismatch samples
     - at most 2 mV
     - 0.77 mV
     -
     -
     - schematic mismatch on the merged extracted OTA1
   * - Power, every supply and reference
     - at most 240 uW
     - 166.6 uW
     -
     -
     - transistors, drawn blocks extracted
   * - Model peak x1 against the transistors' (+0.5 FS)
     - at most 15%
     - 5.6%
     - 4.7%
     - 3.3%
     - model against extracted
   * - Peak SNDR at the worst corner (stretch)
     - at least 68 dB
     - 69.9 dB
     - 69.6 dB
     - 69.3 dB
     - model
   * - Peak SNDR, both GBWs at 0.6 times (stretch)
     - at least 62 dB
     - 69.3 dB
     - 69.6 dB
     - 68.1 dB
     - model
   * - Peak SNDR, both GBWs at 1.4 times (stretch)
     - at least 62 dB
     - 69.8 dB
     - 68.2 dB
     - 70.4 dB
     - model

The density rows are read by ``modulator_dc`` from a defined start (the latches set, both summing nodes at vcm), with the DC input applied from the first cycle, 32 settling cycles and 192 counted. The time from power-up to a valid bit stream is not specified. After a fast supply ramp both OTAs' outputs first fall to vss, and the stream stays wrong for longer than 32 cycles.

The peak SNDR is the lowest, over three tones (bins 13, 41 and 75 of 2^15 cycles, 2.5, 8.0 and 14.6 kHz, whose HD2 and HD3 fall in the band), of each tone's best point on a 1 dB grid from -12 to -1 dBFS with -40 and -20 dBFS below, each point the mean of three noise seeds. The seeds of one point spread by up to 1.0 dB at tt, 1.5 dB at slow_cold and 1.6 dB at fast_hot. The stretch row of 68 dB at the worst corner is met since C1 is drawn at 1.25 times its derived value, which centres the loop on the passives' spread (design notes, section Behavioural model).

The short model bench ``model_tone``, which runs only the integrators' decks and one noiseless tone at -6 dBFS with the loop timing at its design values, reads 68.9, 68.7 and 68.8 dB at tt, slow_cold and fast_hot (row ``model_tone``, at least 62 dB). It is the bench that the planted fault with Rh at half its length must fail.

Against the release
-------------------

Since the release the DAC logic holds 60 transistors instead of 92 (design notes, section Comparator and DAC logic), C1 is drawn at 31.25 pF a side, 1.25 times its derived value, so that the loop's worst corner over the passives' spread is as good as the search could make it (design notes, section Behavioural model), and OTA2, rcdac2 and the bias are drawn and simulated extracted. The release's figures are from its run of ``signoff run --release signoff/jessdm.toml`` and the present ones from the run named at the top of this datasheet, unless the row names another run. Each cell lists slow_cold, tt and fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Release
     - Present
   * - Peak SNDR (model_sndr, model)
     - 70.0, 68.0, 67.1 dB
     - 69.6, 69.9, 69.3 dB
   * - Peak SNDR with both GBWs at 0.6 times (model)
     - 68.4, 68.0, 63.5 dB
     - 69.6, 69.3, 68.1 dB
   * - Peak SNDR with both GBWs at 1.4 times (model)
     - 70.2, 68.6, 67.9 dB
     - 68.2, 69.8, 70.4 dB
   * - Input-referred noise (integrator1_noise, extracted)
     - 29.5, 32.4, 35.7 uVrms
     - 29.8, 32.7, 35.9 uVrms
   * - OTA1 phase margin (ota1_loop, extracted)
     - 89.4, 87.4, 84.0 deg
     - 87.7, 85.5, 82.0 deg
   * - Peak x1, +0.75 FS (modulator_dc)
     - 0.163, 0.201, 0.260 V
     - 0.154, 0.170, 0.180 V
   * - Peak x2, +0.75 FS (modulator_dc)
     - 0.080, 0.151, 0.325 V
     - 0.074, 0.091, 0.107 V
   * - Peak v_sum1, +0.75 FS (modulator_dc)
     - 40.3, 40.4, 44.0 mV
     - 40.7, 40.8, 44.3 mV
   * - Loop delay td (loop_delay)
     - 5.78, 4.02, 3.13 ns
     - 5.90, 4.01, 3.05 ns
   * - DAC1 edge skew (loop_delay)
     - +1.31, +0.63, +0.46 ps
     - +3.02, +1.31, +0.95 ps
   * - Model peak x1 against the transistors (model_swing)
     - 6.7, 5.3, 3.9%
     - 4.7, 5.6, 3.3%
   * - Transistor SNDR at -6 dBFS (make spectrum; release one run a corner, present power mean of three clock phases [lowest, highest])
     - 69.0, 68.0, 63.5 dB
     - not rerun, 65.8 [64.1, 67.8], 68.7 [67.8, 69.7] dB (section Model against the transistors)
   * - integrator1 area (make layout)
     - 162,400 um2
     - 177,847 um2
   * - Whole-loop transient at tt, +0.5 FS (make runtime)
     - 1 yardstick
     - 0.835 yardstick
   * - CPU of ``signoff run signoff/jessdm.toml`` on one machine, six jobs at a time
     - 6166 s
     - 3695 s before the second integrator and the bias were drawn; 5521 s with every drawn leaf extracted (clean clone, beside the drawn blocks' configurations on two cores)
   * - CPU of a clean-clone ``.ci/run`` on one machine (8 cores)
     - 6842 s, 28.9 yardsticks
     - 4512 s, 19.0 yardsticks; 3963 s, 16.7 yardsticks alone on the machine; 5710 s, 24.1 yardsticks and 1130 s wall with every drawn leaf extracted (f5086d8)

The CPU figures of the last three rows were taken on one machine: ``make runtime`` timed the release's deck (237.0 CPU s) and the present one (197.9 CPU s) side by side, one core each; the two ``signoff run`` totals (user and system time of the command and everything it ran) came from runs with ``-j 5`` and ``-j 6`` beside two transistor spectra; and the two clean clones of ``.ci/run`` ran one after the other beside the same two spectra, and a clean clone of c81316c later alone. The budgets of half a yardstick for the whole-loop transient and of 13 yardsticks for CI are not met and stand in ``signoff/pending`` with their attempts in the design notes (section Whole modulator).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - in
     - Differential input, common mode at vcm. Each side sees R1 = 100 kOhm to a summing node near vcm
   * - vrefp, vrefn
     - in
     - DAC references. vrefp delivers about 8 uA on average (see the power budget)
   * - vcm
     - in
     - Common mode of input, DAC and both OTA outputs. It carries almost no current
   * - clk
     - in
     - 6.4 MHz clock. The comparator decides on its rising edge
   * - dout
     - out
     - Retimed bit, stable from td after each clk rising edge to td after the next (td is 3.1 to 5.8 ns). A 1 feeds back +FS, so the density of ones is (1 + vin/FS)/2
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

The bench drives the modulator through 50 Ohm per input side, 10 Ohm references and a 50 Ohm clock with 0.5 ns edges, and loads dout with 10 fF. With the clock stopped the comparator draws leakage only, once its SR latch holds a state. With the latch set by .ic to each state, inputs at the common mode and 5 fF on each output, it draws 0.55 nA with clk held low and 0.68 nA with clk held high at tt, 0.016 and 0.050 nA at slow_cold, and 81 and 54 nA at fast_hot, the same in both states (``signoff sim runs/comparator_static.toml comparator_static``, schematic, mean over 1 to 2 us of a 2 us transient). An operating point alone finds the latch at its metastable balance (q = qb = 0.585 V at tt), where it draws 29 uA (2.3 uA at slow_cold, 101 uA at fast_hot). That is no state of a running part: in the transient of the same run the latch has left that balance before 100 ns with no input to push it, and then draws the leakage above.

Decimator
---------

``rtl/sinc3_decimator.sv`` holds three integrators at the bit rate on the bit mapped to +1 and -1, three combs at fs/64 and 20-bit two's-complement registers that wrap. The 190 taps of a sinc3 filter by 64 sum to 2^18, so a stream of ones reads +262144 and a stream of zeros -262144, and the input in FS is the word divided by 262144.

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Description
   * - clock
     - 1
     - The modulator clock, 6.4 MHz
   * - reset_n
     - 1
     - Active low. Asserted asynchronously, it must be released in step with clock, because the block does not synchronise its release
   * - modulator_bit
     - 1
     - dout of the modulator
   * - word
     - 20
     - Two's complement, declared without the signed keyword
   * - valid
     - 1
     - High for one clock when word is new, at 100 kHz

Word m is taken at clock edge 64 m + 63 after the release of reset and lags its newest bit by three edges. The first three words after reset hold the filter's start-up, and the fourth and later words are settled, counted from a reset released once the modulator's stream is valid.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - decimator_bench (Verilator, every word against the bit-exact reference of ``jessdm/sinc3.py``, seven streams including one of the behavioural model)
     - 387 words, 0 failures
   * - decimator_reset (Icarus, every register x before reset)
     - 0 unknown output bits in 321 samples after reset
   * - decimator_flow (stock OpenROAD flow on ihp-sg13g2, routing check of the final layout)
     - 0 violations
   * - Worst setup slack, slow and fast Liberty, 5% derate
     - 123.05 ns
   * - Worst hold slack, slow and fast Liberty, 5% derate
     - 0.173 ns

The synthesised cells take 18,762 um2 on a die 251.6 um square. The worst setup paths are the reset recovery checks and the outputs, at 20% of the period input and output delay.

SNDR budget
-----------

The budget is built from the behavioural model (``model/``), whose parameters come from block runs at each corner, one group of parameters at a time. Each step below adds its group to the one above it, and the last step is the model as ``model_sndr`` runs it. Every step is a coherent tone at -6 dBFS in bin 75 of 2^15 cycles. A step with a noise source is the mean of seeds 1 to 8, and a step without one, which repeats exactly, the mean of four runs with 256, 259, 262 and 265 settling cycles, whose tone keeps its phase at the first counted cycle, so that each run leads the loop through another limit cycle. Noise and distortion are averaged as powers. Each cell gives the step's mean, its change from the step above and the spread (largest less smallest) of its runs.

.. include:: sndr_budget.rst

The ideal loop reads 69.7 dB with a spread of 2.0 dB over its four settling lengths, 1.0 dB above a single-pole loop model with the same coefficients (68.7 dB). Every change between steps now lies inside the spreads of the two steps it joins. The largest is the corner elements at slow_cold (-1.5 dB, against spreads of 2.0 and 0.9 dB), where the wcs passives and the drawn C1 set the first integrator's RC product at 1.5 times its derived value. The corner elements no longer cost anything at fast_hot (+0.3 dB), where the bcs passives bring the drawn C1 back to 1.03 times the derived RC product; at the release they cost 1.6 dB there. The OTA step holds their GBW, DC gain (176 to 407) and the output resistance that sets the step at each DAC edge. The DAC edge skew is 1.5 to 3.8 ps (row ``dac1_skew``) and its step lies inside the spread at every corner. The large-signal input curves, the comparator noise (0.30 to 0.56 mV rms, an estimate from .noise at the latch's evaluation operating point) and the input-referred thermal noise (29.8 to 35.9 uVrms) each change the SNDR by less than the spread, because the thermal noise alone would allow 86 dB at -6 dBFS.

The compensation holds while GBW stays near its design value. With both GBWs scaled in the model, the peak SNDR of the same search reads 68.0 dB at 0.6 times and 69.9 dB at 1.4 times at fast_hot, 70.0 and 68.0 dB at slow_cold, and 69.3 and 69.2 dB at tt (``model_sndr``). The HRZ path is essential: the transistor loop at tt with the HRZ path tied off read 60.8 dB (``make spectrum-nohrz``, schematic of an earlier state of the design).

.. image:: figures/sndr_amplitude.png

.. image:: figures/model_spectrum.png

Model against the transistors
-----------------------------

``make spectrum`` runs the whole modulator (OTA1 and rcdac1 extracted, the rest schematic) for 4352 cycles with a coherent sine of -6.0 dBFS at 7.8125 kHz (bin 5 of 4096 counted cycles, after 256 settling cycles), one run a corner. The transistor runs are noiseless, because ngspice devices are silent in transient, so a run repeats exactly and each leads the loop through one limit cycle of many. The present design was therefore run three times at tt and at fast_hot, with the clock's first edge at 10.0, 10.3 and 10.6 ns (the ``make spectrum`` run, then two copies of its deck with the clock and breakpoint sources shifted, run by ngspice in folders under ``build/spectrum``). The model runs the same tone with the parameters of the present ``model_sndr`` block runs at the corner and its noise sources off (``python3 -m jessdm.model compare --params PARAMS``), eight times with 256 to 263 settling cycles, the tone keeping its phase at the first counted cycle. Each cell gives the mean (powers averaged) and, in brackets, the lowest and highest run. In-band noise is the power from bin 2 to the band edge less the lobes of the tone, HD2 and HD3, in dBFS.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Figure
     - tt, transistors (3 runs)
     - tt, model (8 runs)
     - fast_hot, transistors (3 runs)
     - fast_hot, model (8 runs)
   * - SNDR
     - 65.8 dB [64.1, 67.8]
     - 68.7 dB [65.7, 71.8]
     - 68.7 dB [67.8, 69.7]
     - 68.8 dB [67.7, 71.1]
   * - In-band noise
     - -71.9 dBFS [-74.0, -70.2]
     - -74.8 dBFS [-78.0, -71.7]
     - -74.9 dBFS [-75.8, -74.1]
     - -75.0 dBFS [-77.2, -73.8]
   * - HD2
     - -91.4 dBc [-94.6, -90.4]
     - -92.3 dBc [-97.6, -89.7]
     - -91.4 dBc [-92.9, -90.6]
     - -92.1 dBc [-99.4, -89.0]
   * - HD3
     - -85.9 dBc [-92.8, -84.3]
     - -88.5 dBc [-89.6, -86.5]
     - -81.9 dBc [-86.5, -79.7]
     - -84.6 dBc [-89.6, -81.4]
   * - Peak x1, x2
     - 0.149 to 0.162, 0.083 to 0.091 V
     -
     - 0.185 to 0.186, 0.124 to 0.127 V
     -
   * - Run time a run
     - 64.0 to 73.3 min (ngspice analysis time, elapsed)
     -
     - 61.3 min (analysis time), 63.1 and 63.3 min (CPU)
     -

At fast_hot the transistors and the model agree: the transistors' mean SNDR lies 0.1 dB under the model's, and every transistor run's SNDR, in-band noise and HD2 inside the model's spread; the HD3 of the 10.0 ns run, -79.7 dBc, lies 1.7 dB over the model's highest. At tt the transistors' mean lies 2.9 dB under the model's and their in-band noise 2.9 dB over it; one run (64.1 dB, the clock's first edge at 10.0 ns) lies 1.6 dB under the model's lowest run and the other two inside its spread. The extra noise sits at the band edge: in a Hann-windowed periodogram of the bit records (a one-off script, not committed), the power in bins 28 to 32 of that run lies 4.8 to 7.5 dB above the same bins of the other five tt runs of both designs, a cluster of limit-cycle tones that moves with the clock phase. The design with C1 centred and the DAC logic of the release, run the same three times at tt, read 68.1 dB [67.0, 68.7] with in-band noise -74.1 dBFS (design notes, section Loop centred on the passives' spread). The 2.2 dB between the two designs' tt means lies inside the 3.7 dB spread of the present runs, so three runs do not show whether the smaller DAC logic costs SNDR at tt; every transistor run of the present design lies at least 2.1 dB above the specification's 62 dB, and the sign-off reads the peak from the model's search. slow_cold was not run again on the present design: the release's run there read 69.0 dB, HD2 -94.9 dBc and HD3 -90.7 dBc, and the present model reads 68.1 dB [66.3, 70.0] at slow_cold. Both harmonics lie more than 10 dB under the in-band noise at every corner read.

The transistor loop's own peak at tt, on the release's design: the same run at -3.0 dBFS (``make spectrum-peak``) read 68.9 dB, HD2 -92.7 dBc, HD3 -79.8 dBc, in-band noise -72.2 dBFS and peak x1 and x2 of 0.212 and 0.167 V, against 68.0 dB at -6.0 dBFS. It was not run again. The model's peak search at tt finds the peaks of its three tones at -6 to -1 dBFS (``model_sndr``).

.. image:: figures/spectrum_tt.png

Noise budget
------------

.. list-table::
   :header-rows: 1

   * - Source
     - Allocation at 27 C
   * - R1 pair (2 x 100 kOhm)
     - 12.9 uVrms
   * - Rdac1 pair
     - 12.9 uVrms
   * - OTA1 with degeneration, noise gain 2, 1/f corner 2 kHz
     - 23 uVrms
   * - Switches, second integrator and comparator referred to the input
     - 5 uVrms
   * - Total
     - 30 uVrms

integrator1_noise reads 32.4 uVrms at tt (11.1 uVrms from 20 Hz to 2 kHz and 30.5 uVrms from 2 to 50 kHz), 29.5 uVrms at slow_cold and 35.7 uVrms at fast_hot, with the first integrator extracted. The noise gain of OTA1 referred to the input reads 2.00 to 2.01 at 10 kHz. The drawn block alone, in ``signoff/integrator1.toml``, gives the same figures.

Power budget
------------

The total is the mean over 192 cycles of modulator_dc at tt, from every supply and reference source. The block currents are one-off operating points at tt, made outside CI: the OTA1 and OTA2 loop benches and the bias block with two diode loads, each less the bias block's own current, and the comparator and logic from loop_delay with the clock running (schematic, OTA1 extracted). The references are the remainder.

.. list-table::
   :header-rows: 1

   * - Block
     - Current from vdd
     - Power at 1.20 V
   * - OTA1, with its 1 uA bias input
     - 98.6 uA
     - 118.3 uW
   * - OTA2, with its 1 uA bias input
     - 30.0 uA
     - 36.0 uW
   * - Bias block, own branches
     - 1.1 uA
     - 1.3 uW
   * - Comparator and DAC logic
     - 2.2 uA
     - 2.6 uW
   * - References (remainder)
     -
     - 8.2 uW
   * - Total (modulator_dc, +/-0.5 FS)
     -
     - 166.3 to 166.4 uW

OTA1's second stage sinks 35 times its bias current (2 x 35 uA), because the DAC-edge step at its summing node falls as 1/gm2 and the peak summing-node voltage must stay under half the input pair's compression input (44.0 mV at fast_hot and +0.75 FS, against 50 mV).

OTAs over the corners
---------------------

GBW is read as the magnitude of A(f) times f of each OTA's loaded open-loop differential gain at 320 kHz, and the phase margin at the highest unity crossing of the integrator's differential loop gain with every load attached (``ota1_loop``, ``ota2_loop``). GBW tracks the rppd and cap_cmim corners, from 2.59 MHz at slow_cold to 3.95 MHz at fast_hot, and both typical values lie within 1% of 3.2 MHz.

.. image:: figures/ota_corners.png

Drawn blocks
------------

The first integrator, the second integrator and the bias are drawn by ``layout/integrator1.py``, ``layout/integrator2.py`` and ``layout/bias.py`` and pass DRC and LVS in their own configurations (``signoff/integrator1.toml``, ``signoff/integrator2.toml``, ``signoff/bias.toml``). integrator1 takes 177,847 um2, integrator2 57,643 um2 and the bias 3,762 um2 (cell boxes). R1 and Rdac1 are split into four units each in one common-centroid row with dummies, C1 is a 2 x 4 common-centroid array, and OTA1 is drawn as two mirrored halves with its input pair, tails and loads in common centroid, so every mirrored pair of nets of the extracted integrator1 agrees within 2 fF (``make pairs``). R2, Rdac2 and Rh are equal series units centred in one row, C2 is an ABBA row, and OTA2's input pair is a common-centroid quad. The comparator and the DAC logic are not drawn yet.

.. image:: figures/integrator1_layout.png

.. image:: figures/integrator2_layout.png

Behavioural model parameters
----------------------------

``model_sndr`` and ``model_swing`` run these block decks at their corner through the configuration's netlists, and write the parameters to ``params.txt`` in their run folder (``python3 -m jessdm.blockruns``). The model reads every voltage differentially, and each path into a summing node as a per-side resistance fed from a differential Thevenin voltage.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Parameter
     - Deck
     - tt
     - slow_cold
     - fast_hot
   * - ota1_gbw_hz, ota2_gbw_hz
     - ota1_loop, ota2_loop
     - 3.18, 3.20 MHz
     - 2.60, 2.59 MHz
     - 3.84, 3.95 MHz
   * - ota1_dc_gain, ota2_dc_gain
     - ota1_loop, ota2_loop
     - 360, 345
     - 407, 393
     - 176, 296
   * - ota1_rout_ohm, ota2_rout_ohm
     - ota1_step, ota2_step
     - 2.48, 6.13 kOhm
     - 2.69, 6.72 kOhm
     - 2.50, 5.53 kOhm
   * - r1_ohm, rdac1_ohm
     - loop_elements
     - 100.0, 100.0 kOhm
     - 109.0, 108.9 kOhm
     - 91.5, 91.5 kOhm
   * - r2_ohm, rdac2_ohm, rh_ohm
     - loop_elements
     - 60.2, 279.9, 328.4 kOhm
     - 65.5, 304.6, 357.4 kOhm
     - 55.0, 256.0, 300.4 kOhm
   * - c1_f, c2_f
     - loop_elements
     - 25.05, 6.251 pF
     - 27.54, 6.873 pF
     - 22.56, 5.628 pF
   * - csum1_f, csum2_f
     - loop_elements
     - 0.942, 0.131 pF
     - 0.891, 0.129 pF
     - 1.020, 0.135 pF
   * - vdac1_one_v, vdac2_one_v, vh_one_v
     - loop_elements
     - -0.9977, -0.9978, 0.9981 V
     - -0.9966, -0.9967, 0.9971 V
     - -0.9983, -0.9984, 0.9988 V
   * - td_s, dac_skew_s
     - loop_delay
     - 4.02 ns, +0.63 ps
     - 5.78 ns, +1.32 ps
     - 3.13 ns, +0.46 ps
   * - hrz_start_s, hrz_width_s
     - loop_delay
     - 82.00, 78.16 ns
     - 83.65, 78.16 ns
     - 81.17, 78.13 ns
   * - dac_edge_s
     - loop_delay
     - 123 ps
     - 184 ps
     - 97 ps
   * - comp_delay_s
     - comparator_delay
     - 0.67 ns
     - 1.61 ns
     - 0.44 ns
   * - comp_noise_v
     - comparator_noise
     - 0.48 mV rms
     - 0.30 mV rms
     - 0.56 mV rms
   * - noise_in_vrms
     - integrator1_noise
     - 32.7 uVrms
     - 29.8 uVrms
     - 35.9 uVrms

The bit-0 levels equal the bit-1 levels with the opposite sign to the printed precision, because both switch sides mirror each other. The input curves (``ota1_linear``, ``ota2_linear``) are written beside ``params.txt`` as ota1_curve.txt and ota2_curve.txt.
