comparator input-referred noise estimate

.param edge=10n
.csparam tenth={vdd/10}
.csparam quarter={vdd/4}

* supply and clock
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock clocksource 0 pulse(0 {vdd} {edge} 0.5n 0.5n 20n 40n)
rclock clocksource clk 50
vclockhigh clockhigh_source 0 {vdd}
rclockhigh clockhigh_source clockhigh 50

* comparator deciding a 1 mV input, for the integration time
einp sourcep 0 vol='vcm+0.5m'
einn sourcen 0 vol='vcm-0.5m'
rinp sourcep inp 50
rinn sourcen inn 50
xtiming inp inn clk q qb vdd 0 comparator
cq q 0 5f
cqb qb 0 5f

* comparator frozen in evaluation, inputs at vcm
* sp, sn, outp and outn are held, and the output is the differential current into sp and sn
vnoise noise 0 dc 0 ac 1
enoisep noisep_source 0 vol='vcm+v(noise)/2'
enoisen noisen_source 0 vol='vcm-v(noise)/2'
rnoisep noisep_source noisep 50
rnoisen noisen_source noisen 50
xfrozen noisep noisen clockhigh frozen_q frozen_qb vdd 0 comparator
cfrozenq frozen_q 0 5f
cfrozenqb frozen_qb 0 5f
vdrains drains 0 0
vsensep drains xfrozen.sp 0
vsensen drains xfrozen.sn 0
voutputs outputs 0 0
vholdp outputs xfrozen.outp 0
vholdn outputs xfrozen.outn 0
bsense sense 0 v = 1e4*(i(vsensep)-i(vsensen))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 12n 0 1p
let spn = (v(xtiming.sp)+v(xtiming.sn))/2
let outs = (v(xtiming.outp)+v(xtiming.outn))/2
meas tran tstart when spn=$&tenth rise=1
meas tran tstop when outs=$&quarter rise=1
let tint = tstop-tstart
let middle = (tstart+tstop)/2
meas tran drains_mid find spn at=$&middle
meas tran outputs_mid find outs at=$&middle
let bandwidth = 1/(2*tint)
let tint_ps = tint*1e12
echo "tint_ps = $&tint_ps"

* ngspice has no periodic noise analysis, so this is an estimate. The frozen
* comparator holds the operating point halfway through the integration, and its
* input-referred density is integrated from 1 mhz up to 1/(2 tint), the noise
* bandwidth of a boxcar over the integration time. tint runs from the tail turning
* on (sp and sn at vdd/10) until the outputs reach vdd/4, about where the
* cross-coupled pairs take over. Noise below 1 mhz acts as a slowly drifting offset,
* and flicker noise above it adds under 2% at tt.
alter vdrains dc = $&drains_mid
alter voutputs dc = $&outputs_mid
noise v(sense) vnoise dec 20 1meg $&bandwidth
let comp_noise_v = inoise_total
echo "comp_noise_v = $&comp_noise_v"
setplot previous
let inoise = inoise_spectrum
wrdata noise.txt inoise
.endc
.end
