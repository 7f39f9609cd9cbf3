Leakage compensation loop, leakage step from 1 to 3 nA

.include idle.spice

istep vss in pwl(0 0 30u 0 30.1u 2n)

.control
* THRESHOLD
op
let vth_level = v(vbl) + threshold
alter vthreshold dc = $&vth_level

* NODE C AGAINST LEAKAGE
* Node C is spelled as the extracted core names it, because signoff renames probes only at the deck's own level.
* At DC the loop sinks exactly the leakage, so this table turns node C back into the compensation current.
save v(xchannel.xfront.xkrum_c)
* The first point of a sweep that starts from the operating point at 1 nA was seen 0.17 mV off the curve at
* fast, which breaks the table's order. A short sweep first brings the solver onto the curve.
dc ileak 0.5n 0.54n 0.02n
dc ileak 0.5n 4.5n 0.04n
wrdata compensation_dc.dat v(xchannel.xfront.xkrum_c)

* STEP
set wr_singlescale
save v(out) v(xchannel.xfront.xkrum_c)
tran 20n 150u
wrdata compensation.dat v(out) v(xchannel.xfront.xkrum_c)
.endc
.end
