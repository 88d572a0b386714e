ota1 loop gain and gbw in the first integrator

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 10
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 10
vcm_source cm_source 0 {vcm}
rcm cm_source vcm 10

* dac held at d = 1, balanced by an input near +FS
vd d_source 0 {vdd}
rd d_source d 100
vdb db_source 0 0
rdb db_source db 100

* differential input, 50 ohm per side, trimmed by the servo
vdiff diff 0 {vrefp-vrefn}
xservo x1p x1n vcm diff inp_source inn_source dc_servo
rinp inp_source inp 50
rinn inn_source inn 50
.nodeset v(xservo.trim)=0 v(x1p)=0.5 v(x1n)=0.5
.include benches/dc_servo.sp

* first integrator with the loop probe between ota1 and c1
xbias ibias1 ibias2 vdd 0 bias
xota1 sum1p sum1n x1p x1n ota1_cm ibias1 vdd 0 ota1
xrcdac1 inp inn sum1p sum1n feedbackp feedbackn vrefp vrefn d db vdd 0 rcdac1
vprobep x1p feedbackp dc 0 ac 0
vproben x1n feedbackn dc 0 ac 0
iprobep 0 feedbackp dc 0 ac 0
iproben 0 feedbackn dc 0 ac 0
csum1p sum1p 0 10f
csum1n sum1n 0 10f

* cm loop test source at ota1's vcm pin
* vout_cm/vcm is T/(1+T) of the cm loop, which has no wire outside the ota to
* break. It reads a few degrees high, because vcm also reaches the error
* amplifier's sense side through its tail node.
vcmtest vcm ota1_cm dc 0 ac 0

* loads: r2 into the second summing node, ota2's bias input
xrcdac2 x1p x1n vcm vcm vcm vcm vrefp vrefn d db 0 vdd 0 vdd vdd 0 vdd 0 rcdac2
xload2 ibias2 ibias2 0 0 sg13_lv_nmos w=4u l=2u ng=2
cx1p x1p 0 20f
cx1n x1n 0 20f

.control
set num_threads=1
op
let xop = 1e3*abs(v(x1p)-v(x1n))
echo "xop_mv = $&xop"

* differential voltage injection into the c1 wire
alter vprobep ac = 1
alter vproben acphase = 180
alter vproben ac = 1
ac dec 20 10 1g
let gain = (v(x1p)-v(x1n))/(v(sum1p)-v(sum1n))
let tv = -(v(x1p)-v(x1n))/(v(feedbackp)-v(feedbackn))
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
let closed = 0.5*(v(x1p)+v(x1n))/v(ota1_cm)
let cmloop = closed/(1-closed)
let cmloopdb = db(cmloop)
let cmphase = 180/pi*ph(cmloop)
meas ac fcm when cmloopdb=0 cross=last
meas ac cmphaseunity find cmphase at=fcm
let cmpm = (cmphaseunity le 0)*(180+cmphaseunity) + (cmphaseunity gt 0)*(cmphaseunity-180)
echo "cm_pm_deg = $&cmpm"
.endc
.end
