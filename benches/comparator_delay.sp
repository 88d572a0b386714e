comparator decision time and decisions at +/-1 mV

.include spice/comparator.sp
.include spice/dac_logic.sp

.param period=156.25n start=40n
.csparam half={vdd/2}
.csparam period={period}
.csparam start={start}

* supply and clock
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock clocksource 0 pulse(0 {vdd} {start} 0.5n 0.5n {period/2-0.5n} {period})
rclock clocksource clk 50

* differential input, stepped in the middle of each reset phase
* the sign alternates every cycle, and the 1 mV cycles that follow 150 mV show any memory of the last decision
.param c1={start+period*0.75} c2={start+period*1.75} c3={start+period*2.75} c4={start+period*3.75}
.param c5={start+period*4.75} c6={start+period*5.75} c7={start+period*6.75} c8={start+period*7.75}
.param c9={start+period*8.75} c10={start+period*9.75} c11={start+period*10.75} c12={start+period*11.75}
.param c13={start+period*12.75} edge=1n
vdiff diff 0 pwl(0 1m {c1} 1m {c1+edge} -1m {c2} -1m {c2+edge} 1m {c3} 1m {c3+edge} -1m
+ {c4} -1m {c4+edge} 150m {c5} 150m {c5+edge} -1m {c6} -1m {c6+edge} 1m {c7} 1m {c7+edge} -150m
+ {c8} -150m {c8+edge} 1m {c9} 1m {c9+edge} -1m {c10} -1m {c10+edge} 10m {c11} 10m {c11+edge} -10m
+ {c12} -10m {c12+edge} 1m {c13} 1m {c13+edge} -1m)
einp sourcep 0 vol='vcm+v(diff)/2'
einn sourcen 0 vol='vcm-v(diff)/2'
rinp sourcep inp 50
rinn sourcen inn 50

* device under test, loaded by its own retiming logic
xcomparator inp inn clk q qb vdd 0 comparator
xlogic clk q qb d db hp hpb hn hnb hz hzb dout vdd 0 dac_logic
cd d 0 20f
cdb db 0 20f
chp hp 0 20f
chpb hpb 0 20f
chn hn 0 20f
chnb hnb 0 20f
chz hz 0 20f
chzb hzb 0 20f
cdout dout 0 20f

.ic v(q)=0 v(qb)={vdd} v(xlogic.m)=0 v(xlogic.mb)={vdd} v(xlogic.s)={vdd} v(xlogic.sb)=0

.control
set num_threads=1
save clk q qb diff inp inn
tran 0.05n 2.25u 0 1n

* each decision flips q, so a missed decision leaves tq without a crossing and voids the run
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose small values 1 1 1 1 0 1 1 0 1 1 0 0 1 1
let worst = 0
let wrong = 0
let k = 0
while k < 14
  let from = start + k*period - 5n
  let late = start + k*period + 75n
  let held = start + k*period + 150n
  let tq = 1
  let tqb = 1
  if small[k] > 0
    meas tran tq trig v(clk) val=$&half td=$&from rise=1 targ v(q) val=$&half td=$&from cross=1
    meas tran tqb trig v(clk) val=$&half td=$&from rise=1 targ v(qb) val=$&half td=$&from cross=1
    if tq > worst
      let worst = tq
    end
    if tqb > worst
      let worst = tqb
    end
  end
  meas tran qlate find v(q) at=$&late
  meas tran qheld find v(q) at=$&held
  let bit = qlate gt half
  if bit ne expected[k]
    let wrong = wrong + 1
  end
  let bit = qheld gt half
  if bit ne expected[k]
    let wrong = wrong + 1
  end
  let k = k + 1
end

let decision = worst*1e9
echo "decision_ns = $&decision"
echo "wrong_bits = $&wrong"
.endc

.end
