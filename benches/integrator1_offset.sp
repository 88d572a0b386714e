integrator1 input-referred offset
.param side=1
.param known=0

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 10
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 10
vcm_source cm_source 0 {vcm}
rcm cm_source vcm 10

* dac held at d = 1 (side = 1) or d = 0 (side = -1), balanced by an input near +FS or -FS
vd d_source 0 {vdd*(1+side)/2}
rd d_source d 100
vdb db_source 0 {vdd*(1-side)/2}
rdb db_source db 100

* differential input, 50 ohm per side, trimmed by the servo; known is a
* differential offset added at the input to check the reading
vdiff diff 0 {side*(vrefp-vrefn) + known}
xservo x1p x1n vcm diff inp_source inn_source dc_servo
rinp inp_source inp 50
rinn inn_source inn 50
.nodeset v(xservo.trim)=0 v(x1p)=0.5 v(x1n)=0.5
.include benches/dc_servo.sp

xbias ibias1 ibias2 vdd 0 bias
xint1 inp inn x1p x1n vrefp vrefn d db vcm ibias1 vdd 0 integrator1
xrcdac2 x1p x1n vcm vcm vcm vcm vrefp vrefn d db 0 vdd 0 vdd vdd 0 vdd 0 rcdac2
xload2 ibias2 ibias2 0 0 sg13_lv_nmos w=4u l=2u ng=2

.include spice/integrator1.sp

.control
set num_threads=1

* the trims at +FS and -FS differ by the resistor-ratio gain error, and their
* mean is the offset at mid-scale
op
let trim = 0.1*tanh(10*v(xservo.trim))
set plus = "$&trim"
let worst = abs(v(x1p)-v(x1n))
set xop = "$&worst"
alterparam side = -1
reset
op
let trim = 0.1*tanh(10*v(xservo.trim))
let offset = -0.5e3*($plus + trim)
let worst = 1e3*max($xop, abs(v(x1p)-v(x1n)))
echo "xop_mv = $&worst"
echo "offset_mv = $&offset"
set first = "$&offset"

* a known 3 mV at the input must read back exactly
alterparam known = 3m
alterparam side = 1
reset
op
let trim = 0.1*tanh(10*v(xservo.trim))
set plus = "$&trim"
alterparam side = -1
reset
op
let trim = 0.1*tanh(10*v(xservo.trim))
let known_offset = -0.5e3*($plus + trim) - $first
echo "known_offset_mv = $&known_offset"
.endc
.end
