* bias beta multiplier with start-up

.subckt bias ibias1 ibias2 vdd vss

* unit branch, diode plus stacked cascode diode
* 10u/4u runs in weak inversion at 0.5 uA
xmn1 nbias nbias vss vss sg13_lv_nmos w=10u l=4u ng=2
* the cascode diode is two 5u halves, so that it shares a centroid with the six cascode halves
xmd1a ncas ncas nbias vss sg13_lv_nmos w=5u l=4u
xmd1b ncas ncas nbias vss sg13_lv_nmos w=5u l=4u

* k = 4 branch, bulk at vss
xmk1 kd nbias src vss sg13_lv_nmos w=10u l=4u ng=2
xmk2 kd nbias src vss sg13_lv_nmos w=10u l=4u ng=2
xmk3 kd nbias src vss sg13_lv_nmos w=10u l=4u ng=2
xmk4 kd nbias src vss sg13_lv_nmos w=10u l=4u ng=2

* the cascodes hold kd one i*rb above nbias, so the k devices see the same vds as xmn1
* three 10u devices and not four, because the kit's weak-inversion source slope leaves kd high otherwise
* each drawn as two 5u halves for the common centroid
xmc1a pbias ncas kd vss sg13_lv_nmos w=5u l=4u
xmc1b pbias ncas kd vss sg13_lv_nmos w=5u l=4u
xmc2a pbias ncas kd vss sg13_lv_nmos w=5u l=4u
xmc2b pbias ncas kd vss sg13_lv_nmos w=5u l=4u
xmc3a pbias ncas kd vss sg13_lv_nmos w=5u l=4u
xmc3b pbias ncas kd vss sg13_lv_nmos w=5u l=4u

* rb about 88 kohm as three series units, trimmed for 1.0 uA out at tt
xrb1 src rb1 vss rppd w=0.5u l=57.33u b=0
xrb2 rb1 rb2 vss rppd w=0.5u l=57.33u b=0
xrb3 rb2 vss vss rppd w=0.5u l=57.33u b=0

* pmos mirror, 0.5 uA per branch, each as two 4u halves so that both share the outputs' centroid
xmp1a ncas pbias vdd vdd sg13_lv_pmos w=4u l=4u
xmp1b ncas pbias vdd vdd sg13_lv_pmos w=4u l=4u
xmp2a pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u
xmp2b pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u

* outputs, two units each for 1.0 uA
xmo1a ibias1 pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xmo1b ibias1 pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xmo2a ibias2 pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xmo2b ibias2 pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=2

* start-up
* about 0.1 uA pull-up, weak against the sense device
xms1 start vss vdd vdd sg13_lv_pmos w=0.15u l=50u
* unit size, sinks several times the pull-up once ncas rises
xms2 start ncas vss vss sg13_lv_nmos w=10u l=4u ng=2
* source on nbias, so its gate sits below its source once the loop runs
xms3 pbias start nbias vss sg13_lv_nmos w=0.5u l=2u

.ends bias
