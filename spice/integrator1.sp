.subckt integrator1 vinp vinn x1p x1n vrefp vrefn d db vcm ibias vdd vss
xota1 sum1p sum1n x1p x1n vcm ibias vdd vss ota1
xrcdac1 vinp vinn sum1p sum1n x1p x1n vrefp vrefn d db vdd vss rcdac1
.ends
