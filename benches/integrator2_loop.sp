ota2 gbw in the drawn second integrator, block whole
.include spice/integrator2.sp
.include spice/bias.sp
.include spice/comparator.sp
.include benches/dc_servo.sp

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
* against r2, trimmed by the servo and carrying the ac drive
.param vbalance={(vrefp-vrefn)*60.1/279.8}
vdiff diff 0 dc {vbalance} ac 1
xservo x2p x2n vcm diff inp_source inn_source dc_servo
rinp inp_source inp 50
rinn inn_source inn 50
.nodeset v(xservo.trim)=0 v(x2p)=0.5 v(x2n)=0.5 v(q)=0 v(qb)=1

xbias ibias1 ibias2 vdd 0 bias
xint2 inp inn x2p x2n vrefp vrefn d db hp hpb hn hnb hz hzb vcm ibias2 vdd 0 integrator2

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

* ota2's own gain, output over summing-node voltage, with the loop closed through c2
ac dec 20 10 1g
let gain = (v(x2p)-v(x2n))/(v(xint2.sum2p)-v(xint2.sum2n))
let gainmag = mag(gain)
meas ac gain320k find gainmag at=320k
let gbw = gain320k*0.32
echo "gbw_mhz = $&gbw"
let dcgain = db(gain[0])
echo "dc_gain_db = $&dcgain"
.endc
.end
