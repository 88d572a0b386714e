* rcdac2 second integrator passives, nrz dac2 and hrz dac

.subckt rcdac2 vinp vinn vgp vgn voutp voutn vrefp vrefn d db hp hpb hn hnb hz hzb vdd vss

* r2, rdac2 and rh, from the coefficient derivation at td = 4 ns
* equal series units a resistor, interleaved in one common-centroid row
* unit l fitted to 507.8 ohm/um plus 140 ohm of contacts at tt
* 60.1 kohm as two 30.05 kohm units
xr2p_1 vinp r2p_1 vss rppd w=0.5u l=58.905u b=0
xr2p_2 r2p_1 vgp vss rppd w=0.5u l=58.905u b=0
xr2n_1 vinn r2n_1 vss rppd w=0.5u l=58.905u b=0
xr2n_2 r2n_1 vgn vss rppd w=0.5u l=58.905u b=0
* 279.8 kohm as ten 27.98 kohm units
xrdacp_1 dac2p rdacp_1 vss rppd w=0.5u l=54.82u b=0
xrdacp_2 rdacp_1 rdacp_2 vss rppd w=0.5u l=54.82u b=0
xrdacp_3 rdacp_2 rdacp_3 vss rppd w=0.5u l=54.82u b=0
xrdacp_4 rdacp_3 rdacp_4 vss rppd w=0.5u l=54.82u b=0
xrdacp_5 rdacp_4 rdacp_5 vss rppd w=0.5u l=54.82u b=0
xrdacp_6 rdacp_5 rdacp_6 vss rppd w=0.5u l=54.82u b=0
xrdacp_7 rdacp_6 rdacp_7 vss rppd w=0.5u l=54.82u b=0
xrdacp_8 rdacp_7 rdacp_8 vss rppd w=0.5u l=54.82u b=0
xrdacp_9 rdacp_8 rdacp_9 vss rppd w=0.5u l=54.82u b=0
xrdacp_10 rdacp_9 vgp vss rppd w=0.5u l=54.82u b=0
xrdacn_1 dac2n rdacn_1 vss rppd w=0.5u l=54.82u b=0
xrdacn_2 rdacn_1 rdacn_2 vss rppd w=0.5u l=54.82u b=0
xrdacn_3 rdacn_2 rdacn_3 vss rppd w=0.5u l=54.82u b=0
xrdacn_4 rdacn_3 rdacn_4 vss rppd w=0.5u l=54.82u b=0
xrdacn_5 rdacn_4 rdacn_5 vss rppd w=0.5u l=54.82u b=0
xrdacn_6 rdacn_5 rdacn_6 vss rppd w=0.5u l=54.82u b=0
xrdacn_7 rdacn_6 rdacn_7 vss rppd w=0.5u l=54.82u b=0
xrdacn_8 rdacn_7 rdacn_8 vss rppd w=0.5u l=54.82u b=0
xrdacn_9 rdacn_8 rdacn_9 vss rppd w=0.5u l=54.82u b=0
xrdacn_10 rdacn_9 vgn vss rppd w=0.5u l=54.82u b=0
* 328.3 kohm as twelve 27.36 kohm units
xrhp_1 hrzp rhp_1 vss rppd w=0.5u l=53.6u b=0
xrhp_2 rhp_1 rhp_2 vss rppd w=0.5u l=53.6u b=0
xrhp_3 rhp_2 rhp_3 vss rppd w=0.5u l=53.6u b=0
xrhp_4 rhp_3 rhp_4 vss rppd w=0.5u l=53.6u b=0
xrhp_5 rhp_4 rhp_5 vss rppd w=0.5u l=53.6u b=0
xrhp_6 rhp_5 rhp_6 vss rppd w=0.5u l=53.6u b=0
xrhp_7 rhp_6 rhp_7 vss rppd w=0.5u l=53.6u b=0
xrhp_8 rhp_7 rhp_8 vss rppd w=0.5u l=53.6u b=0
xrhp_9 rhp_8 rhp_9 vss rppd w=0.5u l=53.6u b=0
xrhp_10 rhp_9 rhp_10 vss rppd w=0.5u l=53.6u b=0
xrhp_11 rhp_10 rhp_11 vss rppd w=0.5u l=53.6u b=0
xrhp_12 rhp_11 vgp vss rppd w=0.5u l=53.6u b=0
xrhn_1 hrzn rhn_1 vss rppd w=0.5u l=53.6u b=0
xrhn_2 rhn_1 rhn_2 vss rppd w=0.5u l=53.6u b=0
xrhn_3 rhn_2 rhn_3 vss rppd w=0.5u l=53.6u b=0
xrhn_4 rhn_3 rhn_4 vss rppd w=0.5u l=53.6u b=0
xrhn_5 rhn_4 rhn_5 vss rppd w=0.5u l=53.6u b=0
xrhn_6 rhn_5 rhn_6 vss rppd w=0.5u l=53.6u b=0
xrhn_7 rhn_6 rhn_7 vss rppd w=0.5u l=53.6u b=0
xrhn_8 rhn_7 rhn_8 vss rppd w=0.5u l=53.6u b=0
xrhn_9 rhn_8 rhn_9 vss rppd w=0.5u l=53.6u b=0
xrhn_10 rhn_9 rhn_10 vss rppd w=0.5u l=53.6u b=0
xrhn_11 rhn_10 rhn_11 vss rppd w=0.5u l=53.6u b=0
xrhn_12 rhn_11 vgn vss rppd w=0.5u l=53.6u b=0

* c2 = 6.25 pF as two 3.125 pF units a side in an abba row, top plate on the summing node
xc2p1 vgp voutn cap_cmim w=45.59u l=45.59u
xc2p2 vgp voutn cap_cmim w=45.59u l=45.59u
xc2n1 vgn voutp cap_cmim w=45.59u l=45.59u
xc2n2 vgn voutp cap_cmim w=45.59u l=45.59u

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

.ends rcdac2
