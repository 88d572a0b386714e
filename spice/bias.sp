* bias beta multiplier with start-up

.subckt bias ibias1 ibias2 vdd vss

* unit branch, diode plus stacked cascode diode
* 10u/4u runs in weak inversion at 0.5 uA
xmn1 nbias nbias vss vss sg13_lv_nmos w=10u l=4u
xmd1 ncas ncas nbias vss sg13_lv_nmos w=10u l=4u

* k = 4 branch, bulk at vss
xmk1 kd nbias src vss sg13_lv_nmos w=10u l=4u
xmk2 kd nbias src vss sg13_lv_nmos w=10u l=4u
xmk3 kd nbias src vss sg13_lv_nmos w=10u l=4u
xmk4 kd nbias src vss sg13_lv_nmos w=10u l=4u

* the cascodes hold kd one i*rb above nbias, so the k devices see the same vds as xmn1
* three of them and not four, because the kit's weak-inversion source slope leaves kd high otherwise
xmc1 pbias ncas kd vss sg13_lv_nmos w=10u l=4u
xmc2 pbias ncas kd vss sg13_lv_nmos w=10u l=4u
xmc3 pbias ncas kd vss sg13_lv_nmos w=10u l=4u

* rb about 86 kohm, trimmed for 1.0 uA out at tt
xrb src vss vss rppd w=0.5u l=173u

* pmos mirror, 0.5 uA per unit
xmp1 ncas pbias vdd vdd sg13_lv_pmos w=8u l=4u
xmp2 pbias pbias vdd vdd sg13_lv_pmos w=8u l=4u

* outputs, two units each for 1.0 uA
xmo1a ibias1 pbias vdd vdd sg13_lv_pmos w=8u l=4u
xmo1b ibias1 pbias vdd vdd sg13_lv_pmos w=8u l=4u
xmo2a ibias2 pbias vdd vdd sg13_lv_pmos w=8u l=4u
xmo2b ibias2 pbias vdd vdd sg13_lv_pmos w=8u l=4u

* start-up
* about 0.1 uA pull-up, weak against the sense device
xms1 start vss vdd vdd sg13_lv_pmos w=0.15u l=50u
* unit size, sinks several times the pull-up once ncas rises
xms2 start ncas vss vss sg13_lv_nmos w=10u l=4u
* source on nbias, so its gate sits below its source once the loop runs
xms3 pbias start nbias vss sg13_lv_nmos w=0.5u l=2u

* wire estimate
cw1 nbias vss 5f
cw2 ncas vss 5f
cw3 kd vss 5f
cw4 src vss 5f
cw5 pbias vss 5f
cw6 start vss 2f

.ends bias
