bias start-up from a discharged supply
.include spice/bias.sp

* supply ramp from 0 V
vsup supply 0 pwl(0 0 1u {vdd})
rsup supply vdd 1
vprobedd vdd vddbias 0

xbias ibias1 ibias2 vddbias 0 bias

* ota input diodes as loads
vprobe1 ibias1 load1 0
vprobe2 ibias2 load2 0
xload1 load1 load1 0 0 sg13_lv_nmos w=4u l=4u
xload2 load2 load2 0 0 sg13_lv_nmos w=4u l=4u

* replicas of one k device at its own gate, source and drain voltages, gate offset by +-0.5 mV
egate gate 0 xbias.nbias 0 1
esource source 0 xbias.src 0 1
edrain drain 0 xbias.kd 0 1
vup gateup gate 0.5m
vdown gate gatedown 0.5m
vdrainup drain drainup 0
vdraindown drain draindown 0
xreplicaup drainup gateup source 0 sg13_lv_nmos w=10u l=4u ng=2
xreplicadown draindown gatedown source 0 sg13_lv_nmos w=10u l=4u ng=2

.control
set num_threads=1
save time i(vprobe1) i(vprobe2) i(vprobedd) i(vdrainup) i(vdraindown) v(xbias.src)
tran 10n 40u 0 10n uic

meas tran ibias1 avg i(vprobe1) from=35u to=40u
meas tran ibias2 avg i(vprobe2) from=35u to=40u
meas tran isupply avg i(vprobedd) from=35u to=40u
meas tran iup avg i(vdrainup) from=35u to=40u
meas tran idown avg i(vdraindown) from=35u to=40u
meas tran vrb avg v(xbias.src) from=35u to=40u

* last sample outside 2% of the final current, either output
let outside = (abs(i(vprobe1)/ibias1 - 1) gt 0.02) + (abs(i(vprobe2)/ibias2 - 1) gt 0.02)
let late = time * (outside gt 0)
let start_us = vecmax(late) * 1e6

let ibias1_ua = ibias1 * 1e6
let ibias2_ua = ibias2 * 1e6
let gmrb = (iup - idown) / 1m * vrb / ((iup + idown) / 2)
let idd_ua = isupply * 1e6

echo "start_us = $&start_us"
echo "ibias1_ua = $&ibias1_ua"
echo "ibias2_ua = $&ibias2_ua"
echo "gmrb = $&gmrb"
echo "idd_ua = $&idd_ua"
.endc
.end
