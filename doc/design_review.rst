Design review
=============

The architecture plan was reviewed before design work by reading and arithmetic, and one reviewer also ran a single-pole loop model. No circuit was simulated for the review. A second reading of the plan added case C1, and a review of the plan for the drawn first integrator, the model and the decimator added S1 to S5. Each finding below names the check in this project that covers it. Rows are those of ``signoff/jessdm.toml``; tests are under ``tests/``.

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
