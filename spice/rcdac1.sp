* rcdac1 first integrator passives and nrz dac1

.subckt rcdac1 vinp vinn vgp vgn voutp voutn vrefp vrefn d db vdd vss

* r1 and rdac1, from the coefficient derivation at td = 4 ns
* 100 kohm each as four 25 kohm units in one common-centroid row
* unit l fitted to 507.8 ohm/um plus 140 ohm of contacts at tt
xr1p_1 vinp r1p_1 vss rppd w=0.5u l=48.955u
xr1p_2 r1p_1 r1p_2 vss rppd w=0.5u l=48.955u
xr1p_3 r1p_2 r1p_3 vss rppd w=0.5u l=48.955u
xr1p_4 r1p_3 vgp vss rppd w=0.5u l=48.955u
xr1n_1 vinn r1n_1 vss rppd w=0.5u l=48.955u
xr1n_2 r1n_1 r1n_2 vss rppd w=0.5u l=48.955u
xr1n_3 r1n_2 r1n_3 vss rppd w=0.5u l=48.955u
xr1n_4 r1n_3 vgn vss rppd w=0.5u l=48.955u
xrdacp_1 dac1p rdacp_1 vss rppd w=0.5u l=48.955u
xrdacp_2 rdacp_1 rdacp_2 vss rppd w=0.5u l=48.955u
xrdacp_3 rdacp_2 rdacp_3 vss rppd w=0.5u l=48.955u
xrdacp_4 rdacp_3 vgp vss rppd w=0.5u l=48.955u
xrdacn_1 dac1n rdacn_1 vss rppd w=0.5u l=48.955u
xrdacn_2 rdacn_1 rdacn_2 vss rppd w=0.5u l=48.955u
xrdacn_3 rdacn_2 rdacn_3 vss rppd w=0.5u l=48.955u
xrdacn_4 rdacn_3 vgn vss rppd w=0.5u l=48.955u

* c1 = 31.25 pF, 1.25 times the derived 25 pF to centre the loop on the passives' spread
* four 7.81 pF units, top plate on the summing node
xc1p1 vgp voutn cap_cmim w=72.12u l=72.12u
xc1p2 vgp voutn cap_cmim w=72.12u l=72.12u
xc1p3 vgp voutn cap_cmim w=72.12u l=72.12u
xc1p4 vgp voutn cap_cmim w=72.12u l=72.12u
xc1n1 vgn voutp cap_cmim w=72.12u l=72.12u
xc1n2 vgn voutp cap_cmim w=72.12u l=72.12u
xc1n3 vgn voutp cap_cmim w=72.12u l=72.12u
xc1n4 vgn voutp cap_cmim w=72.12u l=72.12u

* nrz switches, d = 1 pulls dac1p to vrefn and dac1n to vrefp
* about 285 ohm (nmos) and 295 ohm (pmos) at slow_cold, below 0.5% of rdac1
xmp1p dac1p d vrefp vdd sg13_lv_pmos w=10u l=0.13u ng=5
xmn1p dac1p d vrefn vss sg13_lv_nmos w=3u l=0.13u ng=3
xmp1n dac1n db vrefp vdd sg13_lv_pmos w=10u l=0.13u ng=5
xmn1n dac1n db vrefn vss sg13_lv_nmos w=3u l=0.13u ng=3

.ends rcdac1
