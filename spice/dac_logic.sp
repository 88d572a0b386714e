* dac clock delay, retiming flip-flop and dac switch drivers

.subckt dac_logic clk q qb d db hp hpb hn hnb hz hzb dout vdd vss

.subckt inv a y vdd vss
* minimum, internal nodes only
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends inv

.subckt drive a y vdd vss
* about 20 fF of switch gates in under 0.2 ns
xn y a vss vss sg13_lv_nmos w=0.6u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
.ends drive

.subckt strong a y vdd vss
* both dac1 and dac2 switch gates plus wiring, about 50 fF
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends strong

.subckt slow a y vdd vss
* slightly long channel to limit crowbar current on the rc ramp
xn y a vss vss sg13_lv_nmos w=0.3u l=0.2u
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.2u
.ends slow

.subckt nand3 a b c y vdd vss
* stack of three, widened to keep rise and fall alike
xn1 y a m1 vss sg13_lv_nmos w=0.6u l=0.13u
xn2 m1 b m2 vss sg13_lv_nmos w=0.6u l=0.13u
xn3 m2 c vss vss sg13_lv_nmos w=0.6u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends nand3

.subckt pass a y on onb vdd vss
* minimum transmission gate
xn a on y vss sg13_lv_nmos w=0.3u l=0.13u
xp a onb y vdd sg13_lv_pmos w=0.3u l=0.13u
.ends pass

.subckt keep a y on onb vdd vss
* weak clocked inverter, holds the latch node only
xn1 y on m1 vss sg13_lv_nmos w=0.3u l=0.13u
xn2 m1 a vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1 y onb m2 vdd sg13_lv_pmos w=0.3u l=0.13u
xp2 m2 a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends keep

* clock delay
* two rc stages that see opposite edges, so the rise and fall delays match and the hrz pulse keeps Ts/2
xbuf1 clk c1 vdd vss inv
* 49 kohm and 25 fF, about 1.5 ns a stage at tt
xr1 c1 r1 vss rppd w=0.5u l=95u
xc1 r1 vss cap_cmim w=4u l=4u
xbuf2 r1 c2 vdd vss slow
xr2 c2 r2 vss rppd w=0.5u l=95u
xc2 r2 vss cap_cmim w=4u l=4u
xbuf3 r2 c3 vdd vss slow
xbuf4 c3 ck vdd vss drive
xbuf5 ck ckb vdd vss inv

* master latch, transparent while ck is low
* both rails are passed and held by a cross-coupled keeper pair, so m and mb switch together
xpm q m ckb ck vdd vss pass
xpmb qb mb ckb ck vdd vss pass
xkm mb m ck ckb vdd vss keep
xkmb m mb ck ckb vdd vss keep
xim m nm vdd vss inv
ximb mb nmb vdd vss inv

* slave latch, transparent while ck is high, built as the master
xps nm s ck ckb vdd vss pass
xpsb nmb sb ck ckb vdd vss pass
xks sb s ckb ck vdd vss keep
xksb s sb ckb ck vdd vss keep

* nrz drivers
* d and db come from the two slave nodes through identical stages into equal loads,
* so a bit change to 1 and one to 0 move the dac charge at the same time at any load
xis s ds1 vdd vss inv
xisb sb dbs1 vdd vss inv
xds ds1 ds2 vdd vss drive
xdsb dbs1 dbs2 vdd vss drive
xdd ds2 d vdd vss strong
xddb dbs2 db vdd vss strong

* output bit, with a matching gate on the other side
xio ds1 ox vdd vss inv
xiob dbs1 oxb vdd vss inv
xdo ox dout vdd vss drive

* hrz gating
* the nand3 gates cross-couple so hz never overlaps hp or hn. They take the driven d and db,
* which change only after ckb has fallen, so hp and hn cannot glitch on the clkd edge.
xgp d ckb zn pn vdd vss nand3
xgn db ckb zn nn vdd vss nand3
xgz ck pn nn zn vdd vss nand3
xdhp pn hp vdd vss drive
xihp pn pnx vdd vss inv
xdhpb pnx hpb vdd vss drive
xdhn nn hn vdd vss drive
xihn nn nnx vdd vss inv
xdhnb nnx hnb vdd vss drive
xdhz zn hz vdd vss drive
xihz zn znx vdd vss inv
xdhzb znx hzb vdd vss drive

* wire estimate
cc1 c1 vss 2f
cr1 r1 vss 2f
cc2 c2 vss 2f
cr2 r2 vss 2f
cck ck vss 5f
cckb ckb vss 5f
cm m vss 2f
cmb mb vss 2f
cs s vss 2f
csb sb vss 2f
cpn pn vss 3f
cnn nn vss 3f
czn zn vss 3f

.ends dac_logic
