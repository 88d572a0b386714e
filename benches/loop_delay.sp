comparator to dac drive loop delay and hrz timing

.include spice/comparator.sp
.include spice/dac_logic.sp
.include spice/rcdac1.sp
.include spice/rcdac2.sp

.param period=156.25n start=40n cycles=24
.csparam half={vdd/2}
.csparam period={period}
.csparam start={start}
.csparam cycles={cycles}

* supplies, the dac leaves on their own so supply_ua holds the comparator and logic alone
vsupply supply 0 {vdd}
rsupply supply vdd 1
vdacsupply dacsupply 0 {vdd}
rdacsupply dacsupply vdddac 1

* clock
vclock clocksource 0 pulse(0 {vdd} {start} 0.5n 0.5n {period/2-0.5n} {period})
rclock clocksource clk 50

* slow differential input, 4 mV peak over about ten cycles
vdiff diff 0 sin(0 4m {1/(9.7*period)} {start})
einp sourcep 0 vol='vcm+v(diff)/2'
einn sourcen 0 vol='vcm-v(diff)/2'
rinp sourcep inp 50
rinn sourcen inn 50

* references and the integrator nodes the dac leaves hang on
vrefpsource refpsource 0 {vrefp}
rrefp refpsource refp 10
vrefnsource refnsource 0 {vrefn}
rrefn refnsource refn 10
vcmsource cm 0 {vcm}

* comparator and logic
xcomparator inp inn clk q qb vdd 0 comparator
xlogic clk q qb d db hp hpb hn hnb hz hzb dout vdd 0 dac_logic

* dac switches as load, with the integrator outputs held at vcm
* dac1's summing nodes are held at vcm too, by sources that read its current
xdac1 cm cm g1p g1n cm cm refp refn d db vdddac 0 rcdac1
vsense1p g1p cm 0
vsense1n g1n cm 0
xdac2 cm cm g2p g2n cm cm refp refn d db hp hpb hn hnb hz hzb vdddac 0 rcdac2
cdout dout 0 20f

.ic v(q)=0 v(qb)={vdd} v(xlogic.m)=0 v(xlogic.mb)={vdd} v(xlogic.s)={vdd} v(xlogic.sb)=0

.control
set num_threads=1
save clk q qb diff d db hp hpb hn hnb hz hzb dout i(vsupply) i(vsense1p) i(vsense1n)
tran 0.05n 3.8u 0 0.1n
set wr_singlescale
set wr_vecnames
let idac1 = i(vsense1p) - i(vsense1n)
wrdata timing.txt clk d db hp hn idac1

let errors = 0
let worst = 0
let narrow = 1
let wide = 0
let previous = 0
let k = 0
while k < cycles
  let edge = start + k*period
  let settled = edge + 60n
  let early = edge + 40n
  let late = edge + 120n
  meas tran input find v(diff) at=$&edge
  meas tran decision find v(q) at=$&settled
  let bit = decision gt half
  let expect = bit
  if input gt 1m
    let expect = 1
  end
  if input lt -1m
    let expect = 0
  end
  if bit ne expect
    let errors = errors + 1
  end

  meas tran d1 find v(d) at=$&early
  meas tran db1 find v(db) at=$&early
  meas tran o1 find v(dout) at=$&early
  meas tran p1 find v(hp) at=$&early
  meas tran pb1 find v(hpb) at=$&early
  meas tran n1 find v(hn) at=$&early
  meas tran nb1 find v(hnb) at=$&early
  meas tran z1 find v(hz) at=$&early
  meas tran zb1 find v(hzb) at=$&early
  let early_ok = ((d1 gt half) eq expect) & ((db1 gt half) ne expect) & ((o1 gt half) eq expect)
  let early_ok = early_ok & (p1 lt half) & (pb1 gt half) & (n1 lt half) & (nb1 gt half) & (z1 gt half) & (zb1 lt half)

  meas tran d2 find v(d) at=$&late
  meas tran db2 find v(db) at=$&late
  meas tran o2 find v(dout) at=$&late
  meas tran p2 find v(hp) at=$&late
  meas tran pb2 find v(hpb) at=$&late
  meas tran n2 find v(hn) at=$&late
  meas tran nb2 find v(hnb) at=$&late
  meas tran z2 find v(hz) at=$&late
  meas tran zb2 find v(hzb) at=$&late
  let late_ok = ((d2 gt half) eq expect) & ((db2 gt half) ne expect) & ((o2 gt half) eq expect)
  let late_ok = late_ok & ((p2 gt half) eq expect) & ((pb2 gt half) ne expect)
  let late_ok = late_ok & ((n2 gt half) ne expect) & ((nb2 gt half) eq expect) & (z2 lt half) & (zb2 gt half)
  if (early_ok & late_ok) eq 0
    let errors = errors + 1
  end

  let from = edge - 1n
  if k gt 0
    if bit ne previous
      meas tran tdd trig v(clk) val=$&half td=$&from rise=1 targ v(d) val=$&half td=$&from cross=1
      meas tran tddb trig v(clk) val=$&half td=$&from rise=1 targ v(db) val=$&half td=$&from cross=1
      if tdd gt worst
        let worst = tdd
      end
      if tddb gt worst
        let worst = tddb
      end
    end
  end

  let half_period = edge + period/2
  if k lt cycles - 1
    if bit
      meas tran width trig v(hp) val=$&half td=$&half_period rise=1 targ v(hp) val=$&half td=$&half_period fall=1
    else
      meas tran width trig v(hn) val=$&half td=$&half_period rise=1 targ v(hn) val=$&half td=$&half_period fall=1
    end
    if width lt narrow
      let narrow = width
    end
    if width gt wide
      let wide = width
    end
  end

  let previous = bit
  let k = k + 1
end

let stop = start + cycles*period
meas tran current avg i(vsupply) from=$&start to=$&stop
let td = worst*1e9
let narrow = narrow*1e9
let wide = wide*1e9
let supply = -current*1e6
echo "td_ns = $&td"
echo "hrz_width_ns = $&narrow"
echo "hrz_width_ns = $&wide"
echo "logic_errors = $&errors"
echo "supply_ua = $&supply"
.endc

.end
