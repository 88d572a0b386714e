* ota1 two-stage miller ota of the first integrator

.subckt ota1 vinp vinn voutp voutn vcm ibias vdd vss

* bias mirrors
* 1 uA from the bias block, 2 um fingers like every nmos mirror device on ibias
* because the kit's narrow-width effect skews ratios between unequal fingers
xmbias ibias ibias vss vss sg13_lv_nmos w=6u l=2u ng=3
* 1.2 uA for the load bias
xmpsink pbias ibias vss vss sg13_lv_nmos w=6u l=2u ng=3
* 1.5 um by 24 um fingers like the fixed loads
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=4.5u l=24u ng=3
* the tails get their own diode instead of ibias, so they can run in moderate
* inversion at long l, because their noise and mismatch reach the input through rs
* 0.8 uA, same fingers as the load bias
xmtsrc tbias pbias vdd vdd sg13_lv_pmos w=3u l=24u ng=2
* same fingers as the tails
xmtbias tbias tbias vss vss sg13_lv_nmos w=8u l=28u ng=4

* input pair
* 4 uA per side, weak inversion, 360 um2 each for offset and 1/f noise
xmip drain_p vinp source_p vss sg13_lv_nmos w=60u l=6u ng=6
xmin drain_n vinn source_n vss sg13_lv_nmos w=60u l=6u ng=6
* split tails, 4 uA each, moderate inversion, 1120 um2 each for current matching
xmtp source_p tbias vss vss sg13_lv_nmos w=40u l=28u ng=20
xmtn source_n tbias vss vss sg13_lv_nmos w=40u l=28u ng=20
* 38.7 kohm degeneration, gm Rs about 2 at 4 uA for the linear range
xrs source_p source_n vss rppd w=0.5u l=75u b=0

* first-stage loads
* 3.6 uA fixed part, strong inversion and 324 um2 for low noise and mismatch
xmlp drain_p pbias vdd vdd sg13_lv_pmos w=13.5u l=24u ng=9
xmln drain_n pbias vdd vdd sg13_lv_pmos w=13.5u l=24u ng=9
* 0.4 uA set by the cm loop, a small share to keep its noise down
xmcp drain_p cm_ctrl vdd vdd sg13_lv_pmos w=4u l=16u ng=2
xmcn drain_n cm_ctrl vdd vdd sg13_lv_pmos w=4u l=16u ng=2

* second stage
* about 33 uA per side at tt; its 1/gm2 sets the summing-node step at each
* dac edge, and vsg stays high enough to leave the long loads in saturation at fast_hot
xmop voutp drain_p vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmon voutn drain_n vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
* sinks at 27 times ibias, well above 1.2 times the 10.6 uA peak load at slow_cold
xmsp voutp ibias vss vss sg13_lv_nmos w=162u l=2u ng=81
xmsn voutn ibias vss vss sg13_lv_nmos w=162u l=2u ng=81

* miller compensation
* 1.37 pF, sets 3.2 MHz with the degenerated gm
xccp drain_p zero_p cap_cmim w=30.2u l=30.2u
xccn drain_n zero_n cap_cmim w=30.2u l=30.2u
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
* diodes 3.5 times the controlled loads, which centres the pair at tt and fast_hot
xmdr cm_ref cm_ref vdd vdd sg13_lv_pmos w=14u l=16u ng=7
xmdc cm_ctrl cm_ctrl vdd vdd sg13_lv_pmos w=14u l=16u ng=7

* wire estimate
* tbias gets none, because its 16 pF of tail gate swamps one and the 3 fF
* estimate tipped the noise bench's slow_cold operating point onto a railed solution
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
