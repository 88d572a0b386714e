ota1 output step at a dac1 edge

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 10
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 10
vcm_source cm_source 0 {vcm}
rcm cm_source vcm 10

* dac at d = 1, balanced by an input near +FS, flipped to d = 0 at the edge
.param edge=200n slope=0.2n
vd d_source 0 pwl(0 {vdd} {edge} {vdd} {edge+slope} 0)
rd d_source d 100
vdb db_source 0 pwl(0 0 {edge} 0 {edge+slope} {vdd})
rdb db_source db 100

* differential input, 50 ohm per side, trimmed by the servo
vdiff diff 0 {vrefp-vrefn}
xservo x1p x1n vcm diff inp_source inn_source dc_servo
rinp inp_source inp 50
rinn inn_source inn 50
.nodeset v(xservo.trim)=0 v(x1p)=0.5 v(x1n)=0.5
.include benches/dc_servo.sp

* first integrator, c1 current sensed at the ota1 outputs
xbias ibias1 ibias2 vdd 0 bias
xota1 sum1p sum1n x1p x1n vcm ibias1 vdd 0 ota1
xrcdac1 inp inn sum1p sum1n capp capn vrefp vrefn d db vdd 0 rcdac1
vcapp x1p capp 0
vcapn x1n capn 0

* loads: r2 into the second summing node, ota2's bias input
xrcdac2 x1p x1n vcm vcm vcm vcm vrefp vrefn d db 0 vdd 0 vdd vdd 0 vdd 0 rcdac2
xload2 ibias2 ibias2 0 0 sg13_lv_nmos w=4u l=2u ng=2
cx1p x1p 0 20f
cx1n x1n 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let xop = 1e3*abs(v(x1p)-v(x1n))
echo "xop_mv = $&xop"

tran 0.01n 240n 0 0.05n
let drive = v(d)
let x = v(x1p)-v(x1n)
let icap = i(vcapp)-i(vcapn)

* rout is read outside: x and the c1 current are each fitted by a line before
* the edge and another from 10 to 30 ns after it, once the summing node has
* settled, and both lines are extrapolated to the edge
wrdata step.txt drive x icap
.endc
.end
