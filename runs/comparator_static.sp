comparator static supply current, latch set in each state
.include spice/comparator.sp

* inputs at vcm, clock held low or high
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vlow clklow 0 0
vhigh clkhigh 0 {vdd}

* one copy per case, each on its own supply
vlow1 vddlow1 0 {vdd}
xlow1 inp inn clklow qlow1 qblow1 vddlow1 0 comparator
vlow0 vddlow0 0 {vdd}
xlow0 inp inn clklow qlow0 qblow0 vddlow0 0 comparator
vhigh1 vddhigh1 0 {vdd}
xhigh1 inp inn clkhigh qhigh1 qbhigh1 vddhigh1 0 comparator
vhigh0 vddhigh0 0 {vdd}
xhigh0 inp inn clkhigh qhigh0 qbhigh0 vddhigh0 0 comparator

* references: latch left at its dc solution, and the same latch given
* 10 aC on q at 100 ns, about 1 mV
vmeta vddmeta 0 {vdd}
xmeta inp inn clklow qmeta qbmeta vddmeta 0 comparator
vnudge vddnudge 0 {vdd}
xnudge inp inn clklow qnudge qbnudge vddnudge 0 comparator

inudge 0 qnudge pulse(0 10n 100n 0.1n 0.1n 0.9n 1)
bsplit split 0 v = abs(v(qnudge)-v(qbnudge))

cq1 qlow1 0 5f
cqb1 qblow1 0 5f
cq0 qlow0 0 5f
cqb0 qblow0 0 5f
cq2 qhigh1 0 5f
cqb2 qbhigh1 0 5f
cq3 qhigh0 0 5f
cqb3 qbhigh0 0 5f
cq4 qmeta 0 5f
cqb4 qbmeta 0 5f
cq5 qnudge 0 5f
cqb5 qbnudge 0 5f

* with clk high the strongarm is also set, because at equal inputs it otherwise
* rests at its own symmetric point, which is no more a state than the latch's
.ic v(qlow1)={vdd} v(qblow1)=0 v(qlow0)=0 v(qblow0)={vdd}
.ic v(qhigh1)={vdd} v(qbhigh1)=0 v(xhigh1.outp)={vdd} v(xhigh1.outn)=0
.ic v(qhigh0)=0 v(qbhigh0)={vdd} v(xhigh0.outp)=0 v(xhigh0.outn)={vdd}

.control
set num_threads=1
op
let imeta_op = -1e6*i(vmeta)
echo "meta_op_q_v = $&v(qmeta)"
echo "meta_op_qb_v = $&v(qbmeta)"
echo "meta_op_ua = $&imeta_op"

tran 1n 2u 0 20p
meas tran ilow1 avg i(vlow1) from=1u to=2u
meas tran ilow0 avg i(vlow0) from=1u to=2u
meas tran ihigh1 avg i(vhigh1) from=1u to=2u
meas tran ihigh0 avg i(vhigh0) from=1u to=2u
meas tran imeta avg i(vmeta) from=1u to=2u
meas tran inudge avg i(vnudge) from=1u to=2u
meas tran qlow1_v find v(qlow1) at=2u
meas tran qlow0_v find v(qlow0) at=2u
meas tran qhigh1_v find v(qhigh1) at=2u
meas tran qhigh0_v find v(qhigh0) at=2u
meas tran qmeta_v find v(qmeta) at=2u
meas tran qbmeta_v find v(qbmeta) at=2u
meas tran qnudge_v find v(qnudge) at=2u
meas tran qnudge_start find v(qnudge) at=99n
meas tran qnudge_kick find v(qnudge) at=101.5n
meas tran qbnudge_kick find v(qbnudge) at=101.5n
meas tran nudge_split when v(split)=0.5 cross=1
let low_q1_na = -1e9*ilow1
let low_q0_na = -1e9*ilow0
let high_q1_na = -1e9*ihigh1
let high_q0_na = -1e9*ihigh0
let meta_ua = -1e6*imeta
let nudge_na = -1e9*inudge
echo "low_q1_na = $&low_q1_na"
echo "low_q0_na = $&low_q0_na"
echo "high_q1_na = $&high_q1_na"
echo "high_q0_na = $&high_q0_na"
echo "meta_ua = $&meta_ua"
echo "nudge_na = $&nudge_na"
let nudge_resolve_ns = 1e9*(nudge_split-100n)
echo "nudge_resolve_ns = $&nudge_resolve_ns"
rusage time
.endc
.end
