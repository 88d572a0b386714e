Crossings
=========

The corners of the sign-off move process, supply, temperature and passives together. The crossings below pair them the other way, as the specification's ranges allow, and each block's shortest testbench runs once at each of them with ``make crossings``. Its configuration, ``runs/crossings.toml``, includes ``signoff/jessdm.toml`` and adds three corners, and it lies outside ``signoff/`` so that CI does not run it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 105 C
     - typical
   * - slow_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - fast_hot_wcs
     - ff
     - 1.32 V
     - 105 C
     - wcs

The testbenches are ota1_loop, ota1_linear, ota2_loop, ota2_linear, integrator1_noise, comparator_delay, loop_delay and bias_startup. The whole modulator is not part of the crossings.

Results
-------

Figures are from one run of each testbench at each crossing on the present design (C1 at 31.25 pF a side, the DAC logic of 60 transistors), ``signoff sim runs/crossings.toml BENCH --corner CORNER``, with OTA1 and rcdac1 simulated from their extracted layout (fingers merged) and every other block from its schematic. Every row held at every crossing except the input-referred noise at fast_hot_wcs, 40.3 uVrms against 40 uVrms, which stands in ``signoff/pending`` (below).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - OTA1 GBW (MHz)
     - 2.24 to 4.16
     - 2.60
     - 3.06
     - 3.75
     - 2.68
   * - OTA1 PM (deg)
     - at least 60
     - 88.8
     - 85.1
     - 85.1
     - 87.8
   * - OTA1 CM PM (deg)
     - at least 45
     - 62.0
     - 68.6
     - 56.1
     - 72.9
   * - OTA1 5% compression input (mV)
     - at least 100
     - 118
     - 237
     - 119
     - 267
   * - OTA2 GBW (MHz)
     - 2.24 to 4.16
     - 2.59
     - 3.20
     - 3.79
     - 2.72
   * - OTA2 PM (deg)
     - at least 60
     - 101.5
     - 101.0
     - 100.8
     - 101.2
   * - OTA2 CM PM (deg)
     - at least 45
     - 79.1
     - 79.4
     - 77.0
     - 79.9
   * - OTA2 5% compression input (mV)
     - at least 100
     - 119
     - 265
     - 123
     - 265
   * - Input-referred noise (uVrms)
     - at most 40
     - 29.8
     - 37.8
     - 26.6
     - 40.3, missed
   * - Noise gain at 10 kHz
     - 1.9 to 2.1
     - 2.012
     - 2.008
     - 2.004
     - 2.013
   * - Comparator decision, 1 mV (ns)
     - at most 2
     - 1.62
     - 0.64
     - 1.62
     - 0.44
   * - Wrong comparator decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Loop delay td (ns)
     - at most 7
     - 5.90
     - 4.01
     - 4.67
     - 3.94
   * - HRZ width (ns)
     - 76.6 to 79.6
     - 78.01
     - 78.12
     - 77.98
     - 78.14
   * - DAC1 edge skew (ps)
     - -30 to 30
     - 3.77
     - 3.12
     - 1.06
     - 2.15
   * - DAC logic errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Bias start-up (us)
     - at most 20
     - 2.49
     - 2.48
     - 2.22
     - 2.34

The release's run of the crossings, with C1 at its derived 25 pF and the DAC logic of 92 transistors, held every row; its noise at fast_hot_wcs read 39.8 uVrms, its OTA1 PM and CM PM within 0.7 degrees of those above, its td 5.78, 4.01, 4.68 and 4.03 ns and its DAC1 skew 1.31, 0.48, 1.32 and 0.55 ps.

An earlier ``make crossings`` run on the schematic netlists of every block, before the first integrator was drawn and with OTA1's sinks at 27 times the bias, also held every row. Its OTA1 figures were within 0.02 MHz of GBW and 2.3 degrees of both phase margins of those above, its noise within 0.1 uVrms, and every other figure agreed to the digits shown, except the comparator and DAC logic rows, which were read again on the present DAC logic.

The input-referred noise at fast_hot_wcs, 40.3 uVrms against 40 uVrms, misses its row. High resistors and high temperature both raise the thermal noise of R1 and Rdac1 there, and the larger C1 raises OTA1's share: OTA1's input noise reaches the modulator's input through 1 + R1/Rdac1 + s R1 C1, whose last term at 50 kHz (0.98 with 31.25 pF) grows with C1 by a quarter. C1 is the only element of the first integrator changed since the release's run (39.8 uVrms), and its noise at the three sign-off corners rose from 29.5, 32.4 and 35.7 to 29.8, 32.7 and 35.9 uVrms (slow_cold, tt, fast_hot). OTA1's CM loop phase margin is lowest at slow_cold_bcs, at 56.6 degrees against 45.

The GBW spread follows the passives more than the transistors. With bcs passives at slow_cold, both OTAs read 3.75 to 3.79 MHz, and with wcs passives at fast_hot 2.68 to 2.72 MHz, inside 2.24 to 4.16 MHz.
