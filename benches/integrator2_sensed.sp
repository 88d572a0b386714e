* integrator2 with its ota2 currents sensed at the ports
* the drawn ota2 is extracted with renumbered devices, so the benches read its
* output and bias currents through these 0 v sources and never inside the leaf

.subckt integrator2 vinp vinn x2p x2n vrefp vrefn d db hp hpb hn hnb hz hzb vcm ibias vdd vss
xota2 sum2p sum2n outp outn vcm ota2_bias vdd vss ota2
xrcdac2 vinp vinn sum2p sum2n x2p x2n vrefp vrefn d db hp hpb hn hnb hz hzb vdd vss rcdac2
vout2p outp x2p 0
vout2n outn x2n 0
vbias2 ibias ota2_bias 0
.ends
