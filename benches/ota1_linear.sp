ota1 first-stage large-signal transconductance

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

* differential input, 50 ohm per side, near +FS plus the sweep
.param hold=0
vsweep sweep 0 0
bdiff diff 0 v = {vrefp-vrefn} + 2*v(sweep)
xservo x1p x1n vcm diff inp_source inn_source dc_servo gain={1-hold}
rinp inp_source inp 50
rinn inn_source inn 50

* bench-only hold for the sweep: a differential current into ota1's first-stage
* drains keeps x1 at zero, so every device stays at its operating point while the
* summing nodes move by hundreds of mV, and this current is the stage's output
ghold 0 holding value = {hold*1e-6*(v(x1p)-v(x1n))}
chold holding 0 1
rhold holding 0 1e12
binjectp 0 xota1.drain_p i = 1e-6*v(holding)
binjectn xota1.drain_n 0 i = 1e-6*v(holding)
.nodeset v(xservo.trim)=0 v(holding)=0 v(x1p)=0.5 v(x1n)=0.5
.include benches/dc_servo.sp

* first integrator
xbias ibias1 ibias2 vdd 0 bias
xota1 sum1p sum1n x1p x1n vcm ibias1 vdd 0 ota1
xrcdac1 inp inn sum1p sum1n x1p x1n vrefp vrefn d db vdd 0 rcdac1
csum1p sum1p 0 10f
csum1n sum1n 0 10f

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

* compress_mv is the differential summing-node voltage at which the chord
* transconductance i(v)/v of the first stage, taken symmetrically about the
* centre of the sweep, has fallen to 0.95 of its small-signal value
alterparam hold=1
reset
dc vsweep -0.3 0.3 0.0025
let vsum = v(sum1p)-v(sum1n)
let iout = v(holding)
set wr_singlescale
set wr_vecnames
wrdata sweep.txt vsum iout
let centre = floor(length(vsum)/2)
let k = 1
let ratio = 1
let previous = 1
let vprevious = 0
let found = 0
while k < centre
  let vchord = 0.5*(vsum[centre+k]-vsum[centre-k])
  let gchord = (iout[centre+k]-iout[centre-k])/(vsum[centre+k]-vsum[centre-k])
  if k = 1
    let gsmall = gchord
  end
  let ratio = gchord/gsmall
  if found = 0
    if ratio < 0.95
      let compress = 1e3*(vprevious + (vchord-vprevious)*(previous-0.95)/(previous-ratio))
      let found = 1
    end
  end
  let previous = ratio
  let vprevious = vchord
  let k = k + 1
end
if found = 1
  echo "compress_mv = $&compress"
else
  echo "no 5% compression within the sweep"
end
.endc
.end
