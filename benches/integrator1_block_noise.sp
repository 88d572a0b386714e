integrator1 input-referred noise, drawn block whole
.include spice/integrator1.sp
.include spice/bias.sp
.include spice/rcdac2.sp
.include benches/dc_servo.sp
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

xbias ibias1 ibias2 vdd 0 bias
xint1 inp inn x1p x1n vrefp vrefn d db vcm ibias1 vdd 0 integrator1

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

noise v(x1p,x1n) vdiff dec 20 10 1meg
print inoise_total
setplot previous
let inoise = inoise_spectrum
wrdata noise.txt inoise
.endc
.end
