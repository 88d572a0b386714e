loop elements at the corner: path resistances, dac levels and capacitors
.include spice/rcdac1.sp
.include spice/rcdac2.sp
.include spice/integrator1.sp
.include spice/integrator2.sp
.include spice/bias.sp
.include spice/ota1.sp
.include spice/ota2.sp
.include spice/comparator.sp
.include benches/dc_servo.sp

* rdac2 and rh as chains of series units leave their inner nodes with a near-singular operating point
* at slow_cold; 1 TOhm to ground at every node makes it converge and moves r2 by 0.007%
.options rshunt=1e12

* rcdac1 with every port held by its own sources
* the ac parameters give the differential drive of the input, references, summing nodes or outputs
.subckt held1 vdd params: bit=1 ac_in=0 ac_ref=0 ac_sum=0 ac_out=0
vinp_source inp_source 0 dc {vcm} ac {ac_in/2}
rinp inp_source inp 50
vinn_source inn_source 0 dc {vcm} ac {ac_in/2} 180
rinn inn_source inn 50
vrefp_source refp_source 0 dc {vrefp} ac {ac_ref/2}
rrefp refp_source refp 10
vrefn_source refn_source 0 dc {vrefn} ac {ac_ref/2} 180
rrefn refn_source refn 10
vsump sump 0 dc {vcm} ac {ac_sum/2}
vsumn sumn 0 dc {vcm} ac {ac_sum/2} 180
voutp outp 0 dc {vcm} ac {ac_out/2}
voutn outn 0 dc {vcm} ac {ac_out/2} 180
vd d_source 0 {vdd*bit}
rd d_source d 100
vdb db_source 0 {vdd*(1-bit)}
rdb db_source db 100
xrcdac1 inp inn sump sumn outp outn refp refn d db vdd 0 rcdac1
.ends held1

* rcdac2 held the same way, with the hrz path active for the bit when hrz = 1
.subckt held2 vdd params: bit=1 hrz=0 ac_in=0 ac_ref=0 ac_sum=0 ac_out=0
vinp_source inp_source 0 dc {vcm} ac {ac_in/2}
rinp inp_source inp 50
vinn_source inn_source 0 dc {vcm} ac {ac_in/2} 180
rinn inn_source inn 50
vrefp_source refp_source 0 dc {vrefp} ac {ac_ref/2}
rrefp refp_source refp 10
vrefn_source refn_source 0 dc {vrefn} ac {ac_ref/2} 180
rrefn refn_source refn 10
vsump sump 0 dc {vcm} ac {ac_sum/2}
vsumn sumn 0 dc {vcm} ac {ac_sum/2} 180
voutp outp 0 dc {vcm} ac {ac_out/2}
voutn outn 0 dc {vcm} ac {ac_out/2} 180
vd d_source 0 {vdd*bit}
rd d_source d 100
vdb db_source 0 {vdd*(1-bit)}
rdb db_source db 100
vhp hp_source 0 {vdd*bit*hrz}
rhp hp_source hp 100
vhpb hpb_source 0 {vdd*(1-bit*hrz)}
rhpb hpb_source hpb 100
vhn hn_source 0 {vdd*(1-bit)*hrz}
rhn hn_source hn 100
vhnb hnb_source 0 {vdd*(1-(1-bit)*hrz)}
rhnb hnb_source hnb 100
vhz hz_source 0 {vdd*(1-hrz)}
rhz hz_source hz 100
vhzb hzb_source 0 {vdd*hrz}
rhzb hzb_source hzb 100
xrcdac2 inp inn sump sumn outp outn refp refn d db hp hpb hn hnb hz hzb vdd 0 rcdac2
.ends held2

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* held paths
xr1 vdd held1 bit=1 ac_in=1
xdac1one vdd held1 bit=1 ac_ref=1
xdac1zero vdd held1 bit=0 ac_ref=1
xc1 vdd held1 bit=1 ac_out=1
xr2 vdd held2 bit=1 ac_in=1
xdac2one vdd held2 bit=1 ac_ref=1
xdac2zero vdd held2 bit=0 ac_ref=1
xhrzone vdd held2 bit=1 hrz=1 ac_ref=1
xhrzzero vdd held2 bit=0 hrz=1 ac_ref=1
xrestone vdd held2 bit=1 ac_sum=1
xrestzero vdd held2 bit=0 ac_sum=1
xc2 vdd held2 bit=1 ac_out=1

* first integrator with its summing nodes forced through probes
* the servo trims the forced voltage until x1 is zero, so ota1 sits at its loop operating point
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 10
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 10
vcm_source cm_source 0 {vcm}
rcm cm_source vcm 10
vd d_source 0 {vdd}
rd d_source d 100
vdb db_source 0 0
rdb db_source db 100
vin1p in1p_source 0 {vcm}
rin1p in1p_source in1p 50
vin1n in1n_source 0 {vcm}
rin1n in1n_source in1n 50

vdrive1 drive1 0 dc 0 ac 1
xservo1 x1p x1n vcm drive1 force1p force1n dc_servo
vforce1p force1p xint1.sum1p 0
vforce1n force1n xint1.sum1n 0
xbias1 ibias1 ibias2_load vdd 0 bias
xint1 in1p in1n x1p x1n vrefp vrefn d db vcm ibias1 vdd 0 integrator1
xrcdac2_load x1p x1n vcm vcm vcm vcm vrefp vrefn d db 0 vdd 0 vdd vdd 0 vdd 0 rcdac2
xload2 ibias2_load ibias2_load 0 0 sg13_lv_nmos w=4u l=2u ng=2
cx1p x1p 0 20f
cx1n x1n 0 20f

* second integrator the same way, hrz path in its zero state
vhp hp_source 0 0
rhp hp_source hp 100
vhpb hpb_source 0 {vdd}
rhpb hpb_source hpb 100
vhn hn_source 0 0
rhn hn_source hn 100
vhnb hnb_source 0 {vdd}
rhnb hnb_source hnb 100
vhz hz_source 0 {vdd}
rhz hz_source hz 100
vhzb hzb_source 0 0
rhzb hzb_source hzb 100
vin2p in2p_source 0 {vcm}
rin2p in2p_source in2p 50
vin2n in2n_source 0 {vcm}
rin2n in2n_source in2n 50

vdrive2 drive2 0 dc 0 ac 1
xservo2 x2p x2n vcm drive2 force2p force2n dc_servo
vforce2p force2p xint2.sum2p 0
vforce2n force2n xint2.sum2n 0
xbias2 ibias1_load ibias2 vdd 0 bias
xint2 in2p in2n x2p x2n vrefp vrefn d db hp hpb hn hnb hz hzb vcm ibias2 vdd 0 integrator2
vclk clk_source 0 0
rclk clk_source clk 50
xcomparator x2p x2n clk q qb vdd 0 comparator
cq q 0 5f
cqb qb 0 5f
xload1 ibias1_load ibias1_load 0 0 sg13_lv_nmos w=6u l=2u ng=3
cx2p x2p 0 20f
cx2n x2n 0 20f

.nodeset v(xservo1.trim)=0 v(x1p)=0.5 v(x1n)=0.5 v(xservo2.trim)=0 v(x2p)=0.5 v(x2n)=0.5 v(q)=0 v(qb)=1

.control
set num_threads=1
op
let xop = 1e3*max(abs(v(x1p)-v(x1n)), abs(v(x2p)-v(x2n)))
let xcm = 1e3*max(abs(v(x1p)+v(x1n)-2*v(vcm)), abs(v(x2p)+v(x2n)-2*v(vcm)))/2
echo "xop_mv = $&xop"
echo "xcm_mv = $&xcm"

* short-circuit dac currents with the summing nodes at vcm, differential-equivalent
let idac1one = i(v.xdac1one.vsump) - i(v.xdac1one.vsumn)
let idac1zero = i(v.xdac1zero.vsump) - i(v.xdac1zero.vsumn)
let idac2one = i(v.xdac2one.vsump) - i(v.xdac2one.vsumn)
let idac2zero = i(v.xdac2zero.vsump) - i(v.xdac2zero.vsumn)
let ihrzone = i(v.xhrzone.vsump) - i(v.xhrzone.vsumn) - idac2one
let ihrzzero = i(v.xhrzzero.vsump) - i(v.xhrzzero.vsumn) - idac2zero

* resistances from the in-phase current at 1 khz, where every capacitor is negligible
ac lin 1 1k 1k
let gr1 = real(i(v.xr1.vsump) - i(v.xr1.vsumn))
let gdac1one = -real(i(v.xdac1one.vsump) - i(v.xdac1one.vsumn))
let gdac1zero = real(i(v.xdac1zero.vsump) - i(v.xdac1zero.vsumn))
let gr2 = real(i(v.xr2.vsump) - i(v.xr2.vsumn))
let gdac2one = -real(i(v.xdac2one.vsump) - i(v.xdac2one.vsumn))
let gdac2zero = real(i(v.xdac2zero.vsump) - i(v.xdac2zero.vsumn))
let ghone = real(i(v.xhrzone.vsump) - i(v.xhrzone.vsumn)) + gdac2one
let ghzero = gdac2zero - real(i(v.xhrzzero.vsump) - i(v.xhrzzero.vsumn))

* rh in its zero state from the driving-point conductance of the summing nodes
let grestone = -real(i(v.xrestone.vsump) - i(v.xrestone.vsumn)) - gr2 - gdac2one
let grestzero = -real(i(v.xrestzero.vsump) - i(v.xrestzero.vsumn)) - gr2 - gdac2zero

let r1_ohm = 1/gr1
let rdac1_one_ohm = 1/gdac1one
let rdac1_zero_ohm = 1/gdac1zero
let r2_ohm = 1/gr2
let rdac2_one_ohm = 1/gdac2one
let rdac2_zero_ohm = 1/gdac2zero
let rh_active_one_ohm = 1/ghone
let rh_active_zero_ohm = 1/ghzero
let rh_rest_one_ohm = 1/grestone
let rh_rest_zero_ohm = 1/grestzero
let vdac1_one_v = op1.idac1one/gdac1one
let vdac1_zero_v = op1.idac1zero/gdac1zero
let vdac2_one_v = op1.idac2one/gdac2one
let vdac2_zero_v = op1.idac2zero/gdac2zero
let vh_one_v = op1.ihrzone*rh_active_one_ohm
let vh_zero_v = op1.ihrzzero*rh_active_zero_ohm
echo "r1_ohm = $&r1_ohm"
echo "rdac1_one_ohm = $&rdac1_one_ohm"
echo "rdac1_zero_ohm = $&rdac1_zero_ohm"
echo "r2_ohm = $&r2_ohm"
echo "rdac2_one_ohm = $&rdac2_one_ohm"
echo "rdac2_zero_ohm = $&rdac2_zero_ohm"
echo "rh_active_one_ohm = $&rh_active_one_ohm"
echo "rh_active_zero_ohm = $&rh_active_zero_ohm"
echo "rh_rest_one_ohm = $&rh_rest_one_ohm"
echo "rh_rest_zero_ohm = $&rh_rest_zero_ohm"
echo "vdac1_one_v = $&vdac1_one_v"
echo "vdac1_zero_v = $&vdac1_zero_v"
echo "vdac2_one_v = $&vdac2_one_v"
echo "vdac2_zero_v = $&vdac2_zero_v"
echo "vh_one_v = $&vh_one_v"
echo "vh_zero_v = $&vh_zero_v"

* capacitors at the clock frequency, where csum1 at tt is within 10% of its values from 1 to 60 mhz
* c1 also reaches a moving x1 from the forced node, so c1 (1 + re(x1/vs)) is taken off the
* quadrature current and the rest is csum
ac lin 1 6.4meg 6.4meg
let omega = 2*pi*real(frequency)
let c1_f = -imag(i(v.xc1.vsump) - i(v.xc1.vsumn))/omega
let c2_f = -imag(i(v.xc2.vsump) - i(v.xc2.vsumn))/omega
let gain1 = real((v(x1p)-v(x1n))/(v(force1p)-v(force1n)))
let gain2 = real((v(x2p)-v(x2n))/(v(force2p)-v(force2n)))
let csum1_f = imag(i(vforce1p) - i(vforce1n))/omega - c1_f*(1 + gain1)
let csum2_f = imag(i(vforce2p) - i(vforce2n))/omega - c2_f*(1 + gain2)
echo "c1_f = $&c1_f"
echo "c2_f = $&c2_f"
echo "csum1_f = $&csum1_f"
echo "csum2_f = $&csum2_f"
echo "x1_gain = $&gain1"
echo "x2_gain = $&gain2"
.endc
.end
