* rcdac2 second integrator passives, nrz dac2 and hrz dac

.subckt rcdac2 vinp vinn vgp vgn voutp voutn vrefp vrefn d db hp hpb hn hnb hz hzb vdd vss

* r2, rdac2 and rh, from the coefficient derivation at td = 4 ns
* lengths fitted at tt, bends as in a folded layout
* 60.1 kohm, one bend
xr2p vinp vgp vss rppd w=0.5u l=58.68u b=1
xr2n vinn vgn vss rppd w=0.5u l=58.68u b=1
* 279.8 kohm, three bends
xrdacp dac2p vgp vss rppd w=0.5u l=137.13u b=3
xrdacn dac2n vgn vss rppd w=0.5u l=137.13u b=3
* 328.3 kohm, three bends
xrhp hrzp vgp vss rppd w=0.5u l=161.01u b=3
xrhn hrzn vgn vss rppd w=0.5u l=161.01u b=3

* c2 = 6.25 pF, top plate on the summing node
xc2p vgp voutn cap_cmim w=64.5u l=64.5u
xc2n vgn voutp cap_cmim w=64.5u l=64.5u

* nrz switches, d = 1 pulls dac2p to vrefn and dac2n to vrefp
* about 850 ohm (nmos) and 735 ohm (pmos) at slow_cold, below 0.5% of rdac2
xmp2p dac2p d vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn2p dac2p d vrefn vss sg13_lv_nmos w=1u l=0.13u
xmp2n dac2n db vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn2n dac2n db vrefn vss sg13_lv_nmos w=1u l=0.13u

* hrz switches, hp pulls hrzp to vrefp and hrzn to vrefn, hn the reverse
* same devices as the nrz path, below 0.5% of rh at slow_cold
xmhpp hrzp hpb vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmhpn hrzp hn vrefn vss sg13_lv_nmos w=1u l=0.13u
xmhnp hrzn hnb vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmhnn hrzn hp vrefn vss sg13_lv_nmos w=1u l=0.13u

* hz joins both rh ends so the summing nodes keep the same load
* 4u each because near vcm both gates have little overdrive, about 11 kohm at slow_cold
* against 657 kohm of rh in series
xmhzn hrzp hz hrzn vss sg13_lv_nmos w=4u l=0.13u ng=2
xmhzp hrzp hzb hrzn vdd sg13_lv_pmos w=4u l=0.13u ng=2

* wire estimate
cw1 vgp vss 10f
cw2 vgn vss 10f
cw3 dac2p vss 5f
cw4 dac2n vss 5f
cw5 hrzp vss 5f
cw6 hrzn vss 5f

.ends rcdac2
