ota2 linear-range bench, rppd voltages at each solution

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
* against r2, plus the sweep
.param vbalance={(vrefp-vrefn)*60.1/279.8}
.param hold=0
vsweep sweep 0 0
bdiff diff 0 v = {vbalance} + v(sweep)
xservo x2p x2n vcm diff inp_source inn_source dc_servo gain={1-hold}
rinp inp_source inp 50
rinn inn_source inn 50

* bench-only hold for the sweep: a differential current into ota2's first-stage
* drains keeps x2 at zero, so every device stays at its operating point while the
* summing nodes move by hundreds of mV, and this current is the stage's output
ghold 0 holding value = {hold*1e-6*(v(x2p)-v(x2n))}
chold holding 0 1
rhold holding 0 1e12
binjectp 0 xota2.drain_p i = 1e-6*v(holding)
binjectn xota2.drain_n 0 i = 1e-6*v(holding)
.nodeset v(xservo.trim)=0 v(holding)=0 v(x2p)=0.5 v(x2n)=0.5 v(q)=0 v(qb)=1
.include benches/dc_servo.sp

* second integrator
xbias ibias1 ibias2 vdd 0 bias
xota2 sum2p sum2n x2p x2n vcm ibias2 vdd 0 vdd vdd 0 0 ota2
xrcdac2 inp inn sum2p sum2n x2p x2n vrefp vrefn d db hp hpb hn hnb hz hzb vdd 0 rcdac2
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
op
let xop = 1e3*abs(v(x2p)-v(x2n))
echo "xop_mv = $&xop"
set filetype=ascii
write rppd_op.raw

* the sweep's first point is where the vmax warnings are printed
alterparam hold=1
reset
dc vsweep -0.42 0.42 0.0035
write rppd_sweep.raw
.endc
.end
