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
* two halves a side, drawn as a common-centroid quad
xmip1 drain_p vinp source_p vss sg13_lv_nmos w=30u l=6u ng=3
xmip2 drain_p vinp source_p vss sg13_lv_nmos w=30u l=6u ng=3
xmin1 drain_n vinn source_n vss sg13_lv_nmos w=30u l=6u ng=3
xmin2 drain_n vinn source_n vss sg13_lv_nmos w=30u l=6u ng=3
* split tails, 4 uA each, moderate inversion, 1120 um2 each for current matching
* ten two-finger units a side, in common centroid over four rows
xmtp1 source_p tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
xmtp2 source_p tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
xmtp3 source_p tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
xmtp4 source_p tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
xmtp5 source_p tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
xmtp6 source_p tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
xmtp7 source_p tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
xmtp8 source_p tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
xmtp9 source_p tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
xmtp10 source_p tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
xmtn1 source_n tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
xmtn2 source_n tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
xmtn3 source_n tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
xmtn4 source_n tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
xmtn5 source_n tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
xmtn6 source_n tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
xmtn7 source_n tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
xmtn8 source_n tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
xmtn9 source_n tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
xmtn10 source_n tbias vss vss sg13_lv_nmos w=4u l=28u ng=2
* 38.7 kohm degeneration, gm Rs about 2 at 4 uA for the linear range
* two halves, one a side, so the resistor banks mirror; 37.36 um each, so that the two with
* their second pair of contacts match the single 75 um unit (507.8 ohm/um and 140 ohm of contacts)
xrsp source_p rs_mid vss rppd w=0.5u l=37.36u b=0
xrsn source_n rs_mid vss rppd w=0.5u l=37.36u b=0

* first-stage loads
* 3.6 uA fixed part, strong inversion and 324 um2 for low noise and mismatch
* two units a side, so that the four sit in common centroid; 13.5 um a side does not split
* into an even number of 1.5 um fingers, and 1.35 um fingers mirror 1.0% above pbias's
* 1.5 um ones where 2.25 um fingers mirror 3.3% below
xmlp1 drain_p pbias vdd vdd sg13_lv_pmos w=6.75u l=24u ng=5
xmlp2 drain_p pbias vdd vdd sg13_lv_pmos w=6.75u l=24u ng=5
xmln1 drain_n pbias vdd vdd sg13_lv_pmos w=6.75u l=24u ng=5
xmln2 drain_n pbias vdd vdd sg13_lv_pmos w=6.75u l=24u ng=5
* 0.4 uA set by the cm loop, a small share to keep its noise down
* one finger a unit, in common centroid
xmcp1 drain_p cm_ctrl vdd vdd sg13_lv_pmos w=2u l=16u ng=1
xmcp2 drain_p cm_ctrl vdd vdd sg13_lv_pmos w=2u l=16u ng=1
xmcn1 drain_n cm_ctrl vdd vdd sg13_lv_pmos w=2u l=16u ng=1
xmcn2 drain_n cm_ctrl vdd vdd sg13_lv_pmos w=2u l=16u ng=1

* second stage
* current set by the sinks below; its 1/gm2 sets the summing-node step at each
* dac edge, and vsg stays high enough to leave the long loads in saturation at fast_hot
xmop voutp drain_p vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmon voutn drain_n vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
* sinks at 35 times ibias; the low 1/gm2 keeps the dac-edge step at the
* summing node small, and the margin over the 10.6 uA peak load at slow_cold is wide
xmsp voutp ibias vss vss sg13_lv_nmos w=210u l=2u ng=105
xmsn voutn ibias vss vss sg13_lv_nmos w=210u l=2u ng=105

* miller compensation
* 1.37 pF, sets 3.2 MHz with the degenerated gm
xccp drain_p zero_p cap_cmim w=30.2u l=30.2u
xccn drain_n zero_n cap_cmim w=30.2u l=30.2u
* 6 kohm nulling resistor, above 1/gm2 so the zero is in the left half plane
xrzp zero_p voutp vss rppd w=0.5u l=11.4u b=0
xrzn zero_n voutn vss rppd w=0.5u l=11.4u b=0

* output cm sensing
* 150 kohm per side, light against r2, five equal units in series
xrsp1 voutp sense_p1 vss rppd w=0.5u l=58.33u b=0
xrsp2 sense_p1 sense_p2 vss rppd w=0.5u l=58.33u b=0
xrsp3 sense_p2 sense_p3 vss rppd w=0.5u l=58.33u b=0
xrsp4 sense_p3 sense_p4 vss rppd w=0.5u l=58.33u b=0
xrsp5 sense_p4 cm_sense vss rppd w=0.5u l=58.33u b=0
xrsn1 voutn sense_n1 vss rppd w=0.5u l=58.33u b=0
xrsn2 sense_n1 sense_n2 vss rppd w=0.5u l=58.33u b=0
xrsn3 sense_n2 sense_n3 vss rppd w=0.5u l=58.33u b=0
xrsn4 sense_n3 sense_n4 vss rppd w=0.5u l=58.33u b=0
xrsn5 sense_n4 cm_sense vss rppd w=0.5u l=58.33u b=0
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

.ends ota1
