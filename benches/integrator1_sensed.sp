* integrator1 with its ota1 currents sensed at the ports
* the drawn ota1 is extracted with renumbered devices, so the benches read its
* output and bias currents through these 0 v sources and never inside the leaf

.subckt integrator1 vinp vinn x1p x1n vrefp vrefn d db vcm ibias vdd vss
xota1 sum1p sum1n outp outn vcm ota1_bias vdd vss ota1
xrcdac1 vinp vinn sum1p sum1n x1p x1n vrefp vrefn d db vdd vss rcdac1
vout1p outp x1p 0
vout1n outn x1n 0
vbias1 ibias ota1_bias 0
.ends
