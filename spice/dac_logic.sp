* dac clock delay, retiming flip-flop and dac switch drivers

.subckt dac_logic clk q qb d db hp hpb hn hnb hz hzb dout vdd vss

.subckt inv a y vdd vss
* latch nodes and one nmos hrz switch
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends inv

.subckt drive a y vdd vss
* clock lines, the zero switches and the dout wire, 10 to 20 fF
xn y a vss vss sg13_lv_nmos w=0.6u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
.ends drive

.subckt strong a y vdd vss
* both dac1 and dac2 switch gates plus wiring, about 50 fF
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends strong

.subckt receive a y vdd vss
* slightly long channel to limit crowbar current on the rc ramp, and a wide pmos
* that centres the threshold, so the rise and fall delays match and the hrz pulse keeps Ts/2
xn y a vss vss sg13_lv_nmos w=0.3u l=0.2u
xp y a vdd vdd sg13_lv_pmos w=1.2u l=0.2u
.ends receive

.subckt pass a y on onb vdd vss
* minimum transmission gate
xn a on y vss sg13_lv_nmos w=0.3u l=0.13u
xp a onb y vdd sg13_lv_pmos w=0.3u l=0.13u
.ends pass

.subckt hold a y on onb vdd vss
* long transmission gate, so the held level gives way to pass within the clock skew
xn a on y vss sg13_lv_nmos w=0.3u l=0.5u
xp a onb y vdd sg13_lv_pmos w=0.3u l=0.5u
.ends hold

.subckt nand3 a b c y vdd vss
* drives a 4 um pmos switch and its wire directly
xn1 y a m1 vss sg13_lv_nmos w=1u l=0.13u
xn2 m1 b m2 vss sg13_lv_nmos w=1u l=0.13u
xn3 m2 c vss vss sg13_lv_nmos w=1u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.8u l=0.13u
.ends nand3

* clock delay
* 66 kohm and 48 fF straight off the clock port, about 3 ns at tt
xr clk r vss rppd w=0.5u l=128u
xc r vss cap_cmim w=5.5u l=5.5u
xreceive r c1 vdd vss receive
xck c1 ck vdd vss drive
xckb ck ckb vdd vss drive

* master latch, transparent while ck is low
* each node is held through its own buffer and a clocked gate, never by a cross-coupled pair,
* so no node regenerates while it is written
xpm q m ckb ck vdd vss pass
xpmb qb mb ckb ck vdd vss pass
xim m nm vdd vss inv
ximb mb nmb vdd vss inv
xhm nmb m ck ckb vdd vss hold
xhmb nm mb ck ckb vdd vss hold

* slave latch, transparent while ck is high, built as the master
xps nm s ck ckb vdd vss pass
xpsb nmb sb ck ckb vdd vss pass
xis s ns vdd vss drive
xisb sb nsb vdd vss drive
xhs nsb s ckb ck vdd vss hold
xhsb ns sb ckb ck vdd vss hold

* nrz drivers
* d and db come from sb and s through identical stages into equal loads,
* so a bit change to 1 and one to 0 move the dac charge at the same time at any load
xd nsb d vdd vss strong
xdb ns db vdd vss strong

* output bit, with a matching gate on ns
xdout nsb dout vdd vss drive
xdummy ns dummy vdd vss drive

* hrz gating
* drive is enabled by c1 and ckb, which bracket ck, and zero follows ck through
* hzb and hz, so every switch of one state opens a stage before a switch of the other closes
xhpb ns c1 ckb hpb vdd vss nand3
xhnb nsb c1 ckb hnb vdd vss nand3
xhp hpb hp vdd vss inv
xhn hnb hn vdd vss inv
xhzb ck hzb vdd vss drive
xhz hzb hz vdd vss drive

* wire estimate
cr r vss 2f
cc1 c1 vss 3f
cck ck vss 5f
cckb ckb vss 5f
cm m vss 2f
cmb mb vss 2f
cs s vss 2f
csb sb vss 2f
cns ns vss 3f
cnsb nsb vss 3f

.ends dac_logic
