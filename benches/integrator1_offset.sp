integrator1 input-referred offset
.param vin_fs=1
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

* dac held at d = 1, balanced by an input near +FS
vd d_source 0 {vdd}
rd d_source d 100
vdb db_source 0 0
rdb db_source db 100

* differential input, 50 ohm per side, trimmed by the servo; known adds a
* differential offset at the input to check the reading
vdiff diff 0 dc {vin_fs*(vrefp-vrefn) + known}
bp inp_source 0 v = v(vcm) + 0.5*(v(diff) + v(correction))
bn inn_source 0 v = v(vcm) - 0.5*(v(diff) + v(correction))
rinp inp_source inp 50
rinn inn_source inn 50

* bench-only dc servo, inert above 1 Hz
gservo correction 0 value = {1e-6*(v(x1p)-v(x1n))}
cservo correction 0 1

xbias ibias1 ibias2 vdd 0 bias
xint1 inp inn x1p x1n vrefp vrefn d db vcm ibias1 vdd 0 integrator1
xrcdac2 x1p x1n vcm vcm vcm vcm vrefp vrefn d db 0 vdd 0 vdd vdd 0 vdd 0 rcdac2
xload2 ibias2 ibias2 0 0 sg13_lv_nmos w=4u l=4u

.include spice/integrator1.sp

.control
set num_threads=1
op
let xop = 1e3*abs(v(x1p)-v(x1n))
let offset = 1e3*v(correction)
echo "xop_mv = $&xop"
echo "offset_mv = $&offset"
set first = "$&offset"

* the servo must take back exactly a known 3 mV
alterparam known = 3m
reset
op
let known_offset = $first - 1e3*v(correction)
echo "known_offset_mv = $&known_offset"
.endc
.end
