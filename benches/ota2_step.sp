ota2 output step at a dac2 edge

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 10
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 10
vcm_source cm_source 0 {vcm}
rcm cm_source vcm 10

* nrz dac at d = 1, flipped to d = 0 at the edge, hrz path in its zero state
.param edge=200n slope=0.2n
vd d_source 0 pwl(0 {vdd} {edge} {vdd} {edge+slope} 0)
rd d_source d 100
vdb db_source 0 pwl(0 0 {edge} 0 {edge+slope} {vdd})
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

* second integrator, c2 current sensed at the ota2 outputs
xbias ibias1 ibias2 vdd 0 bias
xota2 sum2p sum2n x2p x2n vcm ibias2 vdd 0 vdd vdd 0 0 ota2
xrcdac2 inp inn sum2p sum2n capp capn vrefp vrefn d db hp hpb hn hnb hz hzb vdd 0 rcdac2
vcapp x2p capp 0
vcapn x2n capn 0
csum2p sum2p 0 10f
csum2n sum2n 0 10f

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
set wr_singlescale
set wr_vecnames
op
let xop = 1e3*abs(v(x2p)-v(x2n))
echo "xop_mv = $&xop"

tran 0.01n 240n 0 0.05n
let drive = v(d)
let x = v(x2p)-v(x2n)
let icap = i(vcapp)-i(vcapn)

* rout is read outside: x and the c2 current are each fitted by a line before
* the edge and another from 10 to 30 ns after it, once the summing node has
* settled, and both lines are extrapolated to the edge
wrdata step.txt drive x icap
.endc
.end
