* ota1 two-stage miller ota of the first integrator

.subckt ota1 vinp vinn voutp voutn vcm ibias vdd vss

* bias mirror
* 1 uA from the bias block, 2 um fingers like every nmos mirror device here
* because the kit's narrow-width effect skews ratios between unequal fingers
xmbias ibias ibias vss vss sg13_lv_nmos w=6u l=2u ng=3
* 1 uA for the load bias
xmpsink pbias ibias vss vss sg13_lv_nmos w=6u l=2u ng=3
* 1 uA, 1 um fingers like the fixed loads
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=4.5u l=24u ng=3
xmtsrc tbias pbias vdd vdd sg13_lv_pmos w=4.5u l=24u ng=3
xmtbias tbias tbias vss vss sg13_lv_nmos w=12u l=28u ng=6

* input pair
* 2.7 uA per side, moderate inversion, wide and long for noise and offset
xmip drain_p vinp source_p vss sg13_lv_nmos w=84u l=8.4u ng=6
xmin drain_n vinn source_n vss sg13_lv_nmos w=84u l=8.4u ng=6
* split tails, 2.7 uA each, 32 um2 for current matching
xmtp source_p tbias vss vss sg13_lv_nmos w=28u l=28u ng=14
xmtn source_n tbias vss vss sg13_lv_nmos w=28u l=28u ng=14
* 54 kohm degeneration, gm Rs about 2 for the linear range
xrs source_p source_n vss rppd w=0.5u l=104.82u b=0

* first-stage loads
* 1.3 uA fixed part, long for low noise
xmlp drain_p pbias vdd vdd sg13_lv_pmos w=9u l=24u ng=6
xmln drain_n pbias vdd vdd sg13_lv_pmos w=9u l=24u ng=6
* 1.3 uA set by the cm loop, small to keep the mirror pole far out
xmcp drain_p cm_ctrl vdd vdd sg13_lv_pmos w=1.5u l=12u ng=1
xmcn drain_n cm_ctrl vdd vdd sg13_lv_pmos w=1.5u l=12u ng=1

* second stage
* 18 uA per side, Vsg near 0.45 V
xmop voutp drain_p vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmon voutn drain_n vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
* 18 uA sinks, 1.2 times the 10.6 uA peak load at slow_cold
xmsp voutp ibias vss vss sg13_lv_nmos w=108u l=2u ng=54
xmsn voutn ibias vss vss sg13_lv_nmos w=108u l=2u ng=54

* miller compensation
* 1.0 pF, sets 3.2 MHz with the degenerated gm
xccp drain_p zero_p cap_cmim w=25.9u l=25.9u
xccn drain_n zero_n cap_cmim w=25.9u l=25.9u
* 6 kohm nulling resistor, above 1/gm2 so the zero is in the left half plane
xrzp zero_p voutp vss rppd w=0.5u l=11.4u b=0
xrzn zero_n voutn vss rppd w=0.5u l=11.4u b=0

* output cm sensing
* 150 kohm per side, light against r2
xrsp voutp cm_sense vss rppd w=0.5u l=291.65u b=0
xrsn voutn cm_sense vss rppd w=0.5u l=291.65u b=0
* 38 fF bypass across each sense resistor
xcsp voutp cm_sense cap_cmim w=5u l=5u
xcsn voutn cm_sense cap_cmim w=5u l=5u

* cm error amplifier
* 2.7 uA tail, half of it per side into the load mirror
xmet cm_tail ibias vss vss sg13_lv_nmos w=16u l=2u ng=8
* small pair, its offset only moves the output cm
xmer cm_ref vcm cm_tail vss sg13_lv_nmos w=2u l=1u ng=1
xmes cm_ctrl cm_sense cm_tail vss sg13_lv_nmos w=2u l=1u ng=1
* diodes the same size as the controlled loads
xmdr cm_ref cm_ref vdd vdd sg13_lv_pmos w=6u l=12u ng=4
xmdc cm_ctrl cm_ctrl vdd vdd sg13_lv_pmos w=6u l=12u ng=4

* wire estimate
cwdp drain_p vss 5f
cwdn drain_n vss 5f
cwsp source_p vss 5f
cwsn source_n vss 5f
cwzp zero_p vss 3f
cwzn zero_n vss 3f
cwop voutp vss 10f
cwon voutn vss 10f
cwcs cm_sense vss 3f
cwcc cm_ctrl vss 3f
cwcr cm_ref vss 2f
cwct cm_tail vss 2f
cwpb pbias vss 3f
cwib ibias vss 5f

.ends ota1
