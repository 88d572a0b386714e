* ota2 two-stage miller ota of the second integrator

.subckt ota2 vinp vinn voutp voutn vcm ibias vdd vss vdd_outp vdd_outn vss_outp vss_outn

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
* two halves a side, drawn as a common-centroid quad
xmip1 drain_p vinp source_p vss sg13_lv_nmos w=5u l=2u ng=1
xmip2 drain_p vinp source_p vss sg13_lv_nmos w=5u l=2u ng=1
xmin1 drain_n vinn source_n vss sg13_lv_nmos w=5u l=2u ng=1
xmin2 drain_n vinn source_n vss sg13_lv_nmos w=5u l=2u ng=1
* split tails, 1.5 uA each
* two one-finger units a side for the abba row; 3 um fingers carry about 10% more
* than the 2 um of xmbias, which widens the linear range
xmtp1 source_p ibias vss vss sg13_lv_nmos w=3u l=2u ng=1
xmtp2 source_p ibias vss vss sg13_lv_nmos w=3u l=2u ng=1
xmtn1 source_n ibias vss vss sg13_lv_nmos w=3u l=2u ng=1
xmtn2 source_n ibias vss vss sg13_lv_nmos w=3u l=2u ng=1
* 103.8 kohm degeneration, gm Rs about 2 for the linear range
* four equal units in the resistor row, unit l fitted to 507.8 ohm/um plus 140 ohm at tt
xrs1 source_p rs_1 vss rppd w=0.5u l=50.81u b=0
xrs2 rs_1 rs_2 vss rppd w=0.5u l=50.81u b=0
xrs3 rs_2 rs_3 vss rppd w=0.5u l=50.81u b=0
xrs4 rs_3 source_n vss rppd w=0.5u l=50.81u b=0

* first-stage loads
* 0.75 uA fixed part
* two units a side for the abba row, so 1.5 um fingers against the 1 um of xmpbias
xmlp1 drain_p pbias vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1
xmlp2 drain_p pbias vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1
xmln1 drain_n pbias vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1
xmln2 drain_n pbias vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1
* 0.75 uA set by the cm loop, small to keep the mirror pole far out
* two half-width units a side; the cm loop takes up their ratio to the diodes
xmcp1 drain_p cm_ctrl vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xmcp2 drain_p cm_ctrl vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xmcn1 drain_n cm_ctrl vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xmcn2 drain_n cm_ctrl vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1

* second stage
* sources on supply ports of their own, which the parent joins to vdd and vss, so that a
* bench can read the output stage's currents at the ports; bulks stay on vdd and vss
* 10 uA per side, Vsg near 0.45 V
xmop voutp drain_p vdd_outp vdd sg13_lv_pmos w=12u l=0.5u ng=2
xmon voutn drain_n vdd_outn vdd sg13_lv_pmos w=12u l=0.5u ng=2
* 10 uA sinks, 1.2 times the 5.5 uA peak load at slow_cold
xmsp voutp ibias vss_outp vss sg13_lv_nmos w=40u l=2u ng=20
xmsn voutn ibias vss_outn vss sg13_lv_nmos w=40u l=2u ng=20

* miller compensation
* 0.56 pF, sets 3.2 MHz with the degenerated gm and the drawn block's wiring
xccp drain_p zero_p cap_cmim w=19.2u l=19.2u
xccn drain_n zero_n cap_cmim w=19.2u l=19.2u
* 10 kohm nulling resistor, above 1/gm2 so the zero is in the left half plane
* two units a side, so both ends land below the resistor row
xrzp1 zero_p zero_p1 vss rppd w=0.5u l=9.455u b=0
xrzp2 zero_p1 voutp vss rppd w=0.5u l=9.455u b=0
xrzn1 zero_n zero_n1 vss rppd w=0.5u l=9.455u b=0
xrzn2 zero_n1 voutn vss rppd w=0.5u l=9.455u b=0

* output cm sensing
* 148 kohm per side as six equal units in the resistor row
xrsp1 voutp sense_p1 vss rppd w=0.5u l=48.38u b=0
xrsp2 sense_p1 sense_p2 vss rppd w=0.5u l=48.38u b=0
xrsp3 sense_p2 sense_p3 vss rppd w=0.5u l=48.38u b=0
xrsp4 sense_p3 sense_p4 vss rppd w=0.5u l=48.38u b=0
xrsp5 sense_p4 sense_p5 vss rppd w=0.5u l=48.38u b=0
xrsp6 sense_p5 cm_sense vss rppd w=0.5u l=48.38u b=0
xrsn1 voutn sense_n1 vss rppd w=0.5u l=48.38u b=0
xrsn2 sense_n1 sense_n2 vss rppd w=0.5u l=48.38u b=0
xrsn3 sense_n2 sense_n3 vss rppd w=0.5u l=48.38u b=0
xrsn4 sense_n3 sense_n4 vss rppd w=0.5u l=48.38u b=0
xrsn5 sense_n4 sense_n5 vss rppd w=0.5u l=48.38u b=0
xrsn6 sense_n5 cm_sense vss rppd w=0.5u l=48.38u b=0
* 38 fF bypass across each sense resistor
xcsp voutp cm_sense cap_cmim w=5u l=5u
xcsn voutn cm_sense cap_cmim w=5u l=5u

* cm error amplifier
* 1.5 uA tail, half of it per side into the load mirror
xmet cm_tail ibias vss vss sg13_lv_nmos w=6u l=2u ng=3
* small pair, its offset only moves the output cm
xmer cm_ref vcm cm_tail vss sg13_lv_nmos w=2u l=1u ng=1
xmes cm_ctrl cm_sense cm_tail vss sg13_lv_nmos w=2u l=1u ng=1
* diodes the size of the two controlled units of a side together
xmdr cm_ref cm_ref vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xmdc cm_ctrl cm_ctrl vdd vdd sg13_lv_pmos w=1u l=2u ng=1

.ends ota2
