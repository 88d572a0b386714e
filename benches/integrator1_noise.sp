integrator1 input-referred noise
.param vin_fs=1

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
vdiff diff 0 dc {vin_fs*(vrefp-vrefn)} ac 1
xservo x1p x1n vcm diff inp_source inn_source dc_servo
rinp inp_source inp 50
rinn inn_source inn 50
.nodeset v(xservo.trim)=0 v(x1p)=0.5 v(x1n)=0.5
.include benches/dc_servo.sp

* first integrator, with a test source at the ota input for the noise gain
xbias ibias1 ibias2 vdd 0 bias
xrcdac1 inp inn sum1p sum1n x1p x1n vrefp vrefn d db vdd 0 rcdac1
vtest sum1p ota1p dc 0 ac 0
xota1 ota1p sum1n x1p x1n vcm ibias1 vdd 0 ota1
csum1p sum1p 0 10f
csum1n sum1n 0 10f

* loads: r2 into the second summing node, ota2's bias input
xrcdac2 x1p x1n vcm vcm vcm vcm vrefp vrefn d db 0 vdd 0 vdd vdd 0 vdd 0 rcdac2
xload2 ibias2 ibias2 0 0 sg13_lv_nmos w=4u l=4u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let xop = 1e3*abs(v(x1p)-v(x1n))
echo "xop_mv = $&xop"

* gains from the input and from the ota input
ac dec 20 10 1meg
let signal = mag(v(x1p)-v(x1n))
alter vdiff ac = 0
alter vtest ac = 1
ac dec 20 10 1meg
let amplifier = mag(v(x1p)-v(x1n))
let signal = ac1.signal
wrdata gain.txt signal amplifier

alter vtest ac = 0
alter vdiff ac = 1
noise v(x1p,x1n) vdiff dec 20 10 1meg
print inoise_total
setplot previous
let inoise = inoise_spectrum
wrdata noise.txt inoise
.endc
.end
