Return of OUT and SHOUT to baseline after 20 ke, and the peaking time at 20 ke

.include idle.spice

ihit vss in pulse(0 {20000*1.602176634e-19/1n} 1u 100p 100p 0.9n 1)

.control
* THRESHOLD
op
let vth_level = v(vbl) + threshold
alter vthreshold dc = $&vth_level

set wr_singlescale
save v(out) v(shout)
tran 1n 6u
meas tran top_at max_at v(shout) from=1u to=1.5u
let peaking_20ke_ns = (top_at - 1u) * 1e9
print peaking_20ke_ns
wrdata recovery.dat v(out) v(shout)
.endc
.end
