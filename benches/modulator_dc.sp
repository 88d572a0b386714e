jessdm modulator at a DC input
.include spice/jessdm.sp
.include benches/integrator1_sensed.sp
.include benches/integrator2_sensed.sp
.param vin_fs=0
.param period=156.25n

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 10
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 10
vcm_source cm_source 0 {vcm}
rcm cm_source vcm 10

* input, 50 ohm per side
vinp_source inp_source 0 {vcm + vin_fs*(vrefp-vrefn)/2}
rinp inp_source vinp 50
vinn_source inn_source 0 {vcm - vin_fs*(vrefp-vrefn)/2}
rinn inn_source vinn 50

* clock, 50 ohm with 0.5 ns edges, first rising edge at 10.25 ns
vclk clk_source 0 pulse(0 {vdd} 10n 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_source clk 50

* the clock source can lose its end-of-rise breakpoint to rounding, and a run then
* steps over most of a clock rise; this source on its own load sets that breakpoint again
vbreak break 0 pulse(0 1 10.5n 0.5n 0.5n {period/2-0.5n} {period})
rbreak break 0 1meg

xdut vinp vinn vrefp vrefn vcm clk dout vdd 0 jessdm

* 1 TOhm from every node to ground, 1 pA at 1 V: without it the run at slow_cold and
* +0.5 FS stopped with "timestep too small" at 15 ns, on the first dac clock edge
* that flips the slave latch of dac_logic, and so did +0.75 FS at 9.3 us
.options rshunt=1e12

* defined start: latches set, integrators empty
* only the summing nodes are held, so each ota starts balanced with its own
* cm loop closed; holding the outputs as well left ota1's first stage far
* from its running point and overloaded the loop at slow_cold
.ic v(xdut.q)=0 v(xdut.qb)={vdd} v(xdut.xlogic.m)=0 v(xdut.xlogic.mb)={vdd} v(xdut.xlogic.s)={vdd} v(xdut.xlogic.sb)=0
.ic v(xdut.xint1.sum1p)={vcm} v(xdut.xint1.sum1n)={vcm} v(xdut.xint2.sum2p)={vcm} v(xdut.xint2.sum2n)={vcm}

* dout load: decimator input and wire
cdout dout 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(xdut.d) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.xint1.sum1p) v(xdut.xint1.sum1n) v(xdut.xint2.sum2p) v(xdut.xint2.sum2n)
+ v(xdut.xint2.xrcdac2.dac2p) v(xdut.xint2.xrcdac2.dac2n)
+ v(xdut.xint2.xrcdac2.hrzp) v(xdut.xint2.xrcdac2.hrzn)
+ v(supply) v(refp_source) v(refn_source) v(cm_source)
+ i(vsupply) i(vrefp_source) i(vrefn_source) i(vcm_source)
+ i(v.xdut.xint1.vout1p) i(v.xdut.xint1.vout1n) i(v.xdut.xint1.vbias1)
+ i(v.xdut.xint2.vsource2p) i(v.xdut.xint2.vsource2n) i(v.xdut.xint2.vsink2p) i(v.xdut.xint2.vsink2n)
tran 5n 35.3u

let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let vsum1 = v(xdut.xint1.sum1p) - v(xdut.xint1.sum1n)
let vsum2 = v(xdut.xint2.sum2p) - v(xdut.xint2.sum2n)
let drive = v(xdut.d)
let clk = v(clk)
let dout = v(dout)
let power = -(v(supply)*i(vsupply) + v(refp_source)*i(vrefp_source) + v(refn_source)*i(vrefn_source) + v(cm_source)*i(vcm_source))
let vdac2 = v(xdut.xint2.xrcdac2.dac2p) - v(xdut.xint2.sum2p) - v(xdut.xint2.xrcdac2.dac2n) + v(xdut.xint2.sum2n)
let vhrz = v(xdut.xint2.xrcdac2.hrzp) - v(xdut.xint2.sum2p) - v(xdut.xint2.xrcdac2.hrzn) + v(xdut.xint2.sum2n)
* both otas are read at their ports, because a drawn leaf has no named devices
let iout1p = i(v.xdut.xint1.vout1p)
let iout1n = i(v.xdut.xint1.vout1n)
let ibias1 = i(v.xdut.xint1.vbias1)
* ota2's output current of a side is its pmos source current less its sink's
let iout2p = i(v.xdut.xint2.vsource2p) - i(v.xdut.xint2.vsink2p)
let iout2n = i(v.xdut.xint2.vsource2n) - i(v.xdut.xint2.vsink2n)
let isink2 = i(v.xdut.xint2.vsink2p)
wrdata modulator.txt clk dout x1 x2 vsum1 vsum2 drive power vdac2 vhrz iout1p iout1n iout2p iout2n ibias1 isink2
inventory
rusage all
* ngspice's analysis time is elapsed time; this prints the process's CPU time
shell python3 $ROOT/jessdm/cputime.py
.endc
.end
