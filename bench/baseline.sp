Baseline of OUT and SHOUT for 0 to 5 nA of leakage

.include idle.spice

.control
* THRESHOLD
op
let vth_level = v(vbl) + threshold
alter vthreshold dc = $&vth_level

save v(out) v(shout) v(xchannel.vfb)
dc ileak 0 5n 1n
meas dc out_0 find v(out) at=0
meas dc out_5 find v(out) at=5n
meas dc shout_0 find v(shout) at=0
meas dc shout_5 find v(shout) at=5n
meas dc vfb_1n find v(xchannel.vfb) at=1n
meas dc out_1n find v(out) at=1n
let out_minus_vfb_mv = (out_1n - vfb_1n) * 1000
let shifts = vector(2)
let shifts[0] = abs(out_5 - out_0) * 1000
let shifts[1] = abs(shout_5 - shout_0) * 1000
let shift_mv = vecmax(shifts)
print out_minus_vfb_mv
print shift_mv
.endc
.end
