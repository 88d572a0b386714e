ota2 loop gain and gbw in the second integrator

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 10
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 10
vcm_source cm_source 0 {vcm}
rcm cm_source vcm 10

* nrz dac held at d = 1, hrz path in its zero state
vd d_source 0 {vdd}
rd d_source d 100
vdb db_source 0 0
rdb db_source db 100
vhz hz_source 0 {vdd}
rhz hz_source hz 100
vhzb hzb_source 0 0
rhzb hzb_source hzb 100
vhp hp_source 0 0
rhp hp_source hp 100
vhpb hpb_source 0 {vdd}
rhpb hpb_source hpb 100
vhn hn_source 0 0
rhn hn_source hn 100
vhnb hnb_source 0 {vdd}
rhnb hnb_source hnb 100

* differential input in place of x1, 50 ohm per side, balancing rdac2
* against r2 and trimmed by the servo
.param vbalance={(vrefp-vrefn)*60.1/279.8}
vdiff diff 0 {vbalance}
xservo x2p x2n vcm diff inp_source inn_source dc_servo
rinp inp_source inp 50
rinn inn_source inn 50
.nodeset v(xservo.trim)=0 v(x2p)=0.5 v(x2n)=0.5 v(q)=0 v(qb)=1
.include benches/dc_servo.sp

* second integrator with the loop probe between ota2 and c2
xbias ibias1 ibias2 vdd 0 bias
xota2 sum2p sum2n x2p x2n ota2_cm ibias2 vdd 0 vdd vdd 0 0 ota2
xrcdac2 inp inn sum2p sum2n feedbackp feedbackn vrefp vrefn d db hp hpb hn hnb hz hzb vdd 0 rcdac2
vprobep x2p feedbackp dc 0 ac 0
vproben x2n feedbackn dc 0 ac 0
iprobep 0 feedbackp dc 0 ac 0
iproben 0 feedbackn dc 0 ac 0
csum2p sum2p 0 10f
csum2n sum2n 0 10f

* cm loop test source at ota2's vcm pin
* vout_cm/vcm is T/(1+T) of the cm loop, which has no wire outside the ota to
* break. It reads a few degrees high, because vcm also reaches the error
* amplifier's sense side through its tail node.
vcmtest vcm ota2_cm dc 0 ac 0

* loads: the comparator with its clock held low, ota1's bias input
vclk clk_source 0 0
rclk clk_source clk 50
xcomparator x2p x2n clk q qb vdd 0 comparator
cq q 0 5f
cqb qb 0 5f
xload1 ibias1 ibias1 0 0 sg13_lv_nmos w=6u l=2u ng=3
cx2p x2p 0 20f
cx2n x2n 0 20f

.control
set num_threads=1
op
let xop = 1e3*abs(v(x2p)-v(x2n))
echo "xop_mv = $&xop"

* differential voltage injection into the c2 wire
alter vprobep ac = 1
alter vproben acphase = 180
alter vproben ac = 1
ac dec 20 10 1g
let gain = (v(x2p)-v(x2n))/(v(sum2p)-v(sum2n))
let tv = -(v(x2p)-v(x2n))/(v(feedbackp)-v(feedbackn))
let gainmag = mag(gain)
meas ac gain320k find gainmag at=320k
let gbw = gain320k*0.32
echo "gbw_mhz = $&gbw"
let dcgain = db(gain[0])
echo "dc_gain_db = $&dcgain"

* differential current injection
alter vprobep ac = 0
alter vproben ac = 0
alter iprobep ac = 1
alter iproben acphase = 180
alter iproben ac = 1
ac dec 20 10 1g
let idiff = i(vprobep)-i(vproben)
let ti = -idiff/(2+idiff)
let loop = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let loopdb = db(loop)
let loopphase = 180/pi*ph(loop)
* the servo adds a low crossing, so the last one is used
meas ac funity when loopdb=0 cross=last
meas ac phaseunity find loopphase at=funity
let pm = (phaseunity le 0)*(180+phaseunity) + (phaseunity gt 0)*(phaseunity-180)
echo "pm_deg = $&pm"

* cm loop
alter iprobep ac = 0
alter iproben ac = 0
alter vcmtest ac = 1
ac dec 20 10 1g
let closed = 0.5*(v(x2p)+v(x2n))/v(ota2_cm)
let cmloop = closed/(1-closed)
let cmloopdb = db(cmloop)
let cmphase = 180/pi*ph(cmloop)
meas ac fcm when cmloopdb=0 cross=last
meas ac cmphaseunity find cmphase at=fcm
let cmpm = (cmphaseunity le 0)*(180+cmphaseunity) + (cmphaseunity gt 0)*(cmphaseunity-180)
echo "cm_pm_deg = $&cmpm"
.endc
.end
