Shaper output at 1, 5 and 20 ke, and a 5 ke hit during the return from 20 ke

.include bench/idle.spice

* HITS
.param unit={1.602176634e-19/1n}
ihit1 vss in pulse(0 {1000*unit} 1u 100p 100p 0.9n 1)
ihit5 vss in pulse(0 {5000*unit} 4u 100p 100p 0.9n 1)
ihit20 vss in pulse(0 {20000*unit} 7u 100p 100p 0.9n 1)
* The second pair lands a 5 ke hit 0.4 us after 20 ke, inside the constant-current return.
ihit20b vss in pulse(0 {20000*unit} 11u 100p 100p 0.9n 1)
ihit5b vss in pulse(0 {5000*unit} 11.4u 100p 100p 0.9n 1)

.control
* THRESHOLD
op
let vth_level = v(vbl) + threshold
alter vthreshold dc = $&vth_level

set wr_singlescale
save v(out) v(shout)
tran 1n 15u
meas tran base avg v(shout) from=0.5u to=0.99u
meas tran top_1ke max v(shout) from=1u to=1.5u
meas tran top_5ke max v(shout) from=4u to=4.5u
meas tran top_20ke max v(shout) from=7u to=7.5u
meas tran bottom_20ke min v(shout) from=7.2u to=10.5u
meas tran top_5ke_after max v(shout) from=11.4u to=11.9u
let peak_1ke_mv = (top_1ke - base) * 1e3
let peak_5ke_mv = (top_5ke - base) * 1e3
let peak_20ke_mv = (top_20ke - base) * 1e3
let undershoot_20ke_mv = (bottom_20ke - base) * 1e3
let peak_5ke_after_20ke_mv = (top_5ke_after - base) * 1e3
* The undershoot lasts while SHOUT stays 10 mV under its baseline.
let low_level = base - 0.01
meas tran low_from when v(shout)=low_level fall=1 from=7.1u
meas tran low_to when v(shout)=low_level rise=1 from=7.2u
let undershoot_20ke_us = (low_to - low_from) * 1e6
print peak_1ke_mv peak_5ke_mv peak_20ke_mv undershoot_20ke_mv undershoot_20ke_us peak_5ke_after_20ke_mv
wrdata pulses.dat v(out) v(shout)
.endc
.end
