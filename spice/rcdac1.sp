* rcdac1 first integrator passives and nrz dac1

.subckt rcdac1 vinp vinn vgp vgn voutp voutn vrefp vrefn d db vdd vss

* r1 and rdac1, from the coefficient derivation at td = 4 ns
* 100 kohm each, l fitted to 507.8 ohm/um plus 140 ohm of contacts at tt
xr1p vinp vgp vss rppd w=0.5u l=196.65u
xr1n vinn vgn vss rppd w=0.5u l=196.65u
xrdacp dac1p vgp vss rppd w=0.5u l=196.65u
xrdacn dac1n vgn vss rppd w=0.5u l=196.65u

* c1 = 25 pF as four 6.25 pF units, top plate on the summing node
xc1p1 vgp voutn cap_cmim w=64.5u l=64.5u
xc1p2 vgp voutn cap_cmim w=64.5u l=64.5u
xc1p3 vgp voutn cap_cmim w=64.5u l=64.5u
xc1p4 vgp voutn cap_cmim w=64.5u l=64.5u
xc1n1 vgn voutp cap_cmim w=64.5u l=64.5u
xc1n2 vgn voutp cap_cmim w=64.5u l=64.5u
xc1n3 vgn voutp cap_cmim w=64.5u l=64.5u
xc1n4 vgn voutp cap_cmim w=64.5u l=64.5u

* nrz switches, d = 1 pulls dac1p to vrefn and dac1n to vrefp
* about 285 ohm (nmos) and 295 ohm (pmos) at slow_cold, below 0.5% of rdac1
xmp1p dac1p d vrefp vdd sg13_lv_pmos w=10u l=0.13u ng=5
xmn1p dac1p d vrefn vss sg13_lv_nmos w=3u l=0.13u ng=3
xmp1n dac1n db vrefp vdd sg13_lv_pmos w=10u l=0.13u ng=5
xmn1n dac1n db vrefn vss sg13_lv_nmos w=3u l=0.13u ng=3

* wire estimate
cw1 vgp vss 10f
cw2 vgn vss 10f
cw3 dac1p vss 5f
cw4 dac1n vss 5f

.ends rcdac1
