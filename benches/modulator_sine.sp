jessdm modulator with a coherent sine input
.include spice/jessdm.sp
.include spice/integrator1.sp
.include spice/integrator2.sp
.param period=156.25n
* 5 tone cycles in 4096 counted cycles: 7.8125 kHz, 0.5 FS is -6.02 dBFS
.param amp_fs=0.5
.param tone_cycles=5
.param counted=4096
.param ftone={tone_cycles/(counted*period)}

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
vinp_source inp_source 0 sin({vcm} {amp_fs*(vrefp-vrefn)/2} {ftone} 0 0 0)
rinp inp_source vinp 50
vinn_source inn_source 0 sin({vcm} {-amp_fs*(vrefp-vrefn)/2} {ftone} 0 0 0)
rinn inn_source vinn 50

* clock, 50 ohm with 0.5 ns edges, first rising edge at 10.25 ns
vclk clk_source 0 pulse(0 {vdd} 10n 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_source clk 50

* the clock source can lose its end-of-rise breakpoint to rounding late in a long run;
* this source on its own load sets a breakpoint at that instant again
vbreak break 0 pulse(0 1 10.5n 0.5n 0.5n {period/2-0.5n} {period})
rbreak break 0 1meg

xdut vinp vinn vrefp vrefn vcm clk dout vdd 0 jessdm

* 1 TOhm from every node to ground, as in modulator_dc
.options rshunt=1e12

* defined start as in modulator_dc
.ic v(xdut.q)=0 v(xdut.qb)={vdd} v(xdut.xlogic.m)=0 v(xdut.xlogic.mb)={vdd} v(xdut.xlogic.s)={vdd} v(xdut.xlogic.sb)=0
.ic v(xdut.xint1.sum1p)={vcm} v(xdut.xint1.sum1n)={vcm} v(xdut.xint2.sum2p)={vcm} v(xdut.xint2.sum2n)={vcm}

* dout load: decimator input and wire
cdout dout 0 10f

* allow more newton iterations before a timepoint is rejected, because a rejected
* timepoint is retried from its failed iterate, which the psp models do not recover from
.options itl4=100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
* 256 settling and 4096 counted cycles, and one more to read the last bit
tran 5n 680.2u
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let clk = v(clk)
let dout = v(dout)
wrdata sine.txt clk dout x1 x2
inventory
rusage all
* ngspice's analysis time is elapsed time; this prints the process's CPU time
shell python3 $ROOT/jessdm/cputime.py
.endc
.end
