Design notes
============

Each note records a design failure met while the blocks were built, with its cause and the fix. Figures are from schematic runs of ``signoff sim`` at the corner named.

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

Whole modulator
---------------

Start-up transient inside the counted cycles
   With only the integrator outputs set by .ic, the operating point left a 0.75 V differential input on OTA1, and x2 reached 0.9 V by cycle 32 at +0.5 FS (tt). The summing nodes are now also started at vcm.
