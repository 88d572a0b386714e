* ota2 two-stage miller ota of the second integrator

.subckt ota2 vinp vinn voutp voutn vcm ibias vdd vss

* bias mirror
* 1 uA from the bias block, 2 um fingers like every nmos mirror device here
* because the kit's narrow-width effect skews ratios between unequal fingers
xmbias ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=2
* 1 uA for the load bias
xmpsink pbias ibias vss vss sg13_lv_nmos w=4u l=2u ng=2
* 1 uA, 1 um fingers like the fixed loads
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u ng=4

* input pair
* 1.5 uA per side, moderate inversion
xmip drain_p vinp source_p vss sg13_lv_nmos w=10u l=2u ng=2
xmin drain_n vinn source_n vss sg13_lv_nmos w=10u l=2u ng=2
* split tails, 1.5 uA each
xmtp source_p ibias vss vss sg13_lv_nmos w=6u l=2u ng=3
xmtn source_n ibias vss vss sg13_lv_nmos w=6u l=2u ng=3
* 105 kohm degeneration, gm Rs about 2 for the linear range
xrs source_p source_n vss rppd w=0.5u l=204.07u b=0

* first-stage loads
* 0.75 uA fixed part
xmlp drain_p pbias vdd vdd sg13_lv_pmos w=3u l=4u ng=3
xmln drain_n pbias vdd vdd sg13_lv_pmos w=3u l=4u ng=3
* 0.75 uA set by the cm loop, small to keep the mirror pole far out
xmcp drain_p cm_ctrl vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xmcn drain_n cm_ctrl vdd vdd sg13_lv_pmos w=1u l=2u ng=1

* second stage
* 10 uA per side, Vsg near 0.45 V
xmop voutp drain_p vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
xmon voutn drain_n vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
* 10 uA sinks, 1.2 times the 5.5 uA peak load at slow_cold
xmsp voutp ibias vss vss sg13_lv_nmos w=40u l=2u ng=20
xmsn voutn ibias vss vss sg13_lv_nmos w=40u l=2u ng=20

* miller compensation
* 0.55 pF, sets 3.2 MHz with the degenerated gm
xccp drain_p zero_p cap_cmim w=19.06u l=19.06u
xccn drain_n zero_n cap_cmim w=19.06u l=19.06u
* 10 kohm nulling resistor, above 1/gm2 so the zero is in the left half plane
xrzp zero_p voutp vss rppd w=0.5u l=19.19u b=0
xrzn zero_n voutn vss rppd w=0.5u l=19.19u b=0

* output cm sensing
* 150 kohm per side
xrsp voutp cm_sense vss rppd w=0.5u l=291.65u b=0
xrsn voutn cm_sense vss rppd w=0.5u l=291.65u b=0
* 38 fF bypass across each sense resistor
xcsp voutp cm_sense cap_cmim w=5u l=5u
xcsn voutn cm_sense cap_cmim w=5u l=5u

* cm error amplifier
* 1.5 uA tail, half of it per side into the load mirror
xmet cm_tail ibias vss vss sg13_lv_nmos w=6u l=2u ng=3
* small pair, its offset only moves the output cm
xmer cm_ref vcm cm_tail vss sg13_lv_nmos w=2u l=1u ng=1
xmes cm_ctrl cm_sense cm_tail vss sg13_lv_nmos w=2u l=1u ng=1
* diodes the same size as the controlled loads
xmdr cm_ref cm_ref vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xmdc cm_ctrl cm_ctrl vdd vdd sg13_lv_pmos w=1u l=2u ng=1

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

.ends ota2
