Baseline of OUT and SHOUT for 0 to 5 nA of leakage, and the compensation currents

.include idle.spice

.control
save v(out) v(shout) v(xchannel.vfb) @m.xchannel.xkrum.xmkc.msky130_fd_pr__nfet_01v8[id]
+ @m.xchannel.xkrum.xmka.msky130_fd_pr__pfet_01v8_lvt[id] @m.xchannel.xkrum.xmkb.msky130_fd_pr__pfet_01v8_lvt[id]
dc ileak 0 5n 1n
let mkc_na = abs(@m.xchannel.xkrum.xmkc.msky130_fd_pr__nfet_01v8[id]) * 1e9
let imbalance_na = (abs(@m.xchannel.xkrum.xmka.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xchannel.xkrum.xmkb.msky130_fd_pr__pfet_01v8_lvt[id])) * 1e9
meas dc out_0 find v(out) at=0
meas dc out_5 find v(out) at=5n
meas dc shout_0 find v(shout) at=0
meas dc shout_5 find v(shout) at=5n
meas dc mkc_1n_na find mkc_na at=1n
meas dc mkc_5n_na find mkc_na at=5n
meas dc imbalance_1n_na find imbalance_na at=1n
meas dc imbalance_5n_na find imbalance_na at=5n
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
