* dac clock delay, retiming flip-flop and dac switch drivers

.subckt dac_logic clk q qb d db hp hpb hn hnb hz hzb dout vdd vss

.subckt inv a y vdd vss
* one nmos hrz switch and its wire
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends inv

.subckt drive a y vdd vss
* clock lines, slave inputs, the zero switches and the dout wire, 10 to 20 fF
xn y a vss vss sg13_lv_nmos w=0.6u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
.ends drive

.subckt strong a y vdd vss
* both dac1 and dac2 switch gates plus wiring, about 50 fF
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends strong

.subckt receive a y vdd vss
* slightly long channel to limit crowbar current on the rc ramp
xn y a vss vss sg13_lv_nmos w=0.3u l=0.2u
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.2u
.ends receive

.subckt pass a y on onb vdd vss
* minimum transmission gate
xn a on y vss sg13_lv_nmos w=0.3u l=0.13u
xp a onb y vdd sg13_lv_pmos w=0.3u l=0.13u
.ends pass

.subckt holdgate a y on onb vdd vss
* long transmission gate, so the held level gives way to pass within the clock skew
xn a on y vss sg13_lv_nmos w=0.3u l=0.5u
xp a onb y vdd sg13_lv_pmos w=0.3u l=0.5u
.ends holdgate

.subckt nand3 a b c y vdd vss
* drives a 4 um pmos switch and its wire directly, a is nearest the output
xn1 y a m1 vss sg13_lv_nmos w=1u l=0.13u
xn2 m1 b m2 vss sg13_lv_nmos w=1u l=0.13u
xn3 m2 c vss vss sg13_lv_nmos w=1u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.8u l=0.13u
.ends nand3

.subckt nor3 a b c y vdd vss
* drives a 4 um nmos switch and its wire directly, a is nearest the supply
xn1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xn2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xn3 y c vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1 m1 a vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2 m2 b m1 vdd sg13_lv_pmos w=2u l=0.13u
xp3 y c m2 vdd sg13_lv_pmos w=2u l=0.13u
.ends nor3

* clock delay
* two rc stages that see opposite edges, so the rise and fall delays match and the hrz pulse keeps Ts/2
* 35 kohm and 25 fF a stage, the first straight off the clock port
xr1 clk r1 vss rppd w=0.5u l=68u
xc1 r1 vss cap_cmim w=4u l=4u
xreceive1 r1 c1 vdd vss receive
xr2 c1 r2 vss rppd w=0.5u l=68u
xc2 r2 vss cap_cmim w=4u l=4u
xreceive2 r2 c2 vdd vss receive
* a short third rc holds ckb about 0.4 ns behind the second receiver. That receiver switches inside a
* long time step of the whole-loop transient, and the logic after it must switch only once the step is cut.
xr3 c2 r3 vss rppd w=0.5u l=40u
xc3 r3 vss cap_cmim w=4u l=4u
xckb r3 ckb vdd vss drive
xck ckb ck vdd vss drive

* master latch, transparent while ck is low
* each node is held through its own buffer and a clocked gate, never by a cross-coupled pair,
* so no node regenerates while it is written
xpm q m ckb ck vdd vss pass
xpmb qb mb ckb ck vdd vss pass
xim m nm vdd vss drive
ximb mb nmb vdd vss drive
xhm nmb m ck ckb vdd vss holdgate
xhmb nm mb ck ckb vdd vss holdgate

* slave latch, transparent while ck is high, held through the nrz drivers
xps nm s ck ckb vdd vss pass
xpsb nmb sb ck ckb vdd vss pass
xhs db s ckb ck vdd vss holdgate
xhsb d sb ckb ck vdd vss holdgate

* nrz drivers
* d and db come from s and sb through identical stages into equal loads,
* so a bit change to 1 and one to 0 move the dac charge at the same time at any load
xd s d vdd vss strong
xdb sb db vdd vss strong

* output bit, with a matching gate on d
xdout db dout vdd vss drive
xdummy d dummy vdd vss drive

* hrz gating
* each state waits for the last switch of the other to open: hpb and hnb close after hzb has risen,
* and hz after hp and hn have fallen, so hz never overlaps hp or hn. ckb falls a stage before ck
* rises, so hp and hn are off before d and db move.
xhpb hzb ckb d hpb vdd vss nand3
xhnb hzb ckb db hnb vdd vss nand3
xhp hpb hp vdd vss inv
xhn hnb hn vdd vss inv
xhz ckb hp hn hz vdd vss nor3
xhzb hz hzb vdd vss drive

* wire estimate
cr1 r1 vss 2f
cc1 c1 vss 2f
cr2 r2 vss 2f
cc2 c2 vss 2f
cck ck vss 5f
cckb ckb vss 5f
cm m vss 2f
cmb mb vss 2f
cs s vss 2f
csb sb vss 2f

.ends dac_logic
