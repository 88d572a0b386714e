.subckt jessdm vinp vinn vrefp vrefn vcm clk dout vdd vss
xbias ibias1 ibias2 vdd vss bias
xint1 vinp vinn x1p x1n vrefp vrefn d db vcm ibias1 vdd vss integrator1
xint2 x1p x1n x2p x2n vrefp vrefn d db hp hpb hn hnb hz hzb vcm ibias2 vdd vss integrator2
xcomparator x2p x2n clk q qb vdd vss comparator
xlogic clk q qb d db hp hpb hn hnb hz hzb dout vdd vss dac_logic

* wire estimates between the blocks
cx1p x1p vss 20f
cx1n x1n vss 20f
cx2p x2p vss 20f
cx2n x2n vss 20f
cq q vss 5f
cqb qb vss 5f
cd d vss 20f
cdb db vss 20f
chp hp vss 10f
chpb hpb vss 10f
chn hn vss 10f
chnb hnb vss 10f
chz hz vss 10f
chzb hzb vss 10f
cibias1 ibias1 vss 20f
cibias2 ibias2 vss 20f
.ends
