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

Figures are from one ``make crossings`` run with OTA1 and rcdac1 simulated from their extracted layout (fingers merged) and every other block from its schematic. The comparator and DAC logic rows (comparator_delay and loop_delay) are from a rerun of those two testbenches after the DAC logic's retiming flip-flop was made differential, each with ``signoff sim runs/crossings.toml BENCH --corner CORNER``. Every row held at every crossing, so no block needed mending and no row was added.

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
     - 89.4
     - 85.7
     - 85.7
     - 88.4
   * - OTA1 CM PM (deg)
     - at least 45
     - 62.5
     - 68.8
     - 56.6
     - 73.3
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
     - 29.5
     - 37.5
     - 26.4
     - 39.8
   * - Noise gain at 10 kHz
     - 1.9 to 2.1
     - 2.007
     - 2.004
     - 2.001
     - 2.008
   * - Comparator decision, 1 mV (ns)
     - at most 2
     - 1.61
     - 0.64
     - 1.61
     - 0.44
   * - Wrong comparator decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Loop delay td (ns)
     - at most 7
     - 5.78
     - 4.01
     - 4.68
     - 4.03
   * - HRZ width (ns)
     - 76.6 to 79.6
     - 78.16
     - 78.14
     - 78.15
     - 78.14
   * - DAC1 edge skew (ps)
     - -30 to 30
     - 1.31
     - 0.48
     - 1.32
     - 0.55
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

An earlier ``make crossings`` run on the schematic netlists of every block, before the first integrator was drawn and with OTA1's sinks at 27 times the bias, also held every row. Its OTA1 figures were within 0.02 MHz of GBW and 2.3 degrees of both phase margins of those above, its noise within 0.1 uVrms, and every other figure agreed to the digits shown, except the comparator and DAC logic rows, which were read again on the present DAC logic.

The tightest figure is the input-referred noise at fast_hot_wcs, 39.8 uVrms against 40 uVrms. High resistors and high temperature both raise the thermal noise of R1 and Rdac1 there. OTA1's CM loop phase margin is lowest at slow_cold_bcs, at 56.6 degrees against 45.

The GBW spread follows the passives more than the transistors. With bcs passives at slow_cold, both OTAs read 3.75 to 3.79 MHz, and with wcs passives at fast_hot 2.68 to 2.72 MHz, inside 2.24 to 4.16 MHz.
