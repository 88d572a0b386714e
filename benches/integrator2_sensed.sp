* integrator2 with its ota2 currents sensed at the ports
* the drawn ota2 is extracted with renumbered devices, so the benches read its output
* stage through these 0 v sources in the supply ports of its output devices and never inside the leaf

.subckt integrator2 vinp vinn x2p x2n vrefp vrefn d db hp hpb hn hnb hz hzb vcm ibias vdd vss
xota2 sum2p sum2n x2p x2n vcm ibias vdd vss vdd_outp vdd_outn vss_outp vss_outn ota2
xrcdac2 vinp vinn sum2p sum2n x2p x2n vrefp vrefn d db hp hpb hn hnb hz hzb vdd vss rcdac2
vsource2p vdd vdd_outp 0
vsource2n vdd vdd_outn 0
vsink2p vss_outp vss 0
vsink2n vss_outn vss 0
.ends
