.subckt integrator2 vinp vinn x2p x2n vrefp vrefn d db hp hpb hn hnb hz hzb vcm ibias vdd vss
xota2 sum2p sum2n x2p x2n vcm ibias vdd vss vdd vdd vss vss ota2
xrcdac2 vinp vinn sum2p sum2n x2p x2n vrefp vrefn d db hp hpb hn hnb hz hzb vdd vss rcdac2
.ends
