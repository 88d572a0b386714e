* bench-only dc servo
* trims the bench's differential input source below 1 hz until xp - xn is zero.
* The trim is bounded to +/-100 mV and the benches start the outputs from vcm,
* because an unbounded trim lets the solver settle with both outputs railed and x at zero.
* gain = 0 freezes the trim for a sweep.

.subckt dc_servo xp xn vcm diff inp inn params: gain=1
bp inp 0 v = v(vcm) + 0.5*(v(diff) + 0.1*tanh(10*v(trim)))
bn inn 0 v = v(vcm) - 0.5*(v(diff) + 0.1*tanh(10*v(trim)))
gservo trim 0 value = {gain*1e-6}*(v(xp)-v(xn))
cservo trim 0 1
rservo trim 0 1e12
.ends
