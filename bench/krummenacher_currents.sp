Currents of the Krummenacher network against leakage, on the schematic

.include idle.spice

* This bench runs with the core as a schematic, where node C has its schematic name.
.nodeset v(xchannel.xfront.xkrum.c)=0.475

.control
* THRESHOLD
op
let vth_level = v(vbl) + threshold
alter vthreshold dc = $&vth_level

save v(out) v(xchannel.vfb) @m.xchannel.xfront.xkrum.xmkc.msky130_fd_pr__nfet_01v8[id]
+ @m.xchannel.xfront.xkrum.xmka.msky130_fd_pr__pfet_01v8_lvt[id] @m.xchannel.xfront.xkrum.xmkb.msky130_fd_pr__pfet_01v8_lvt[id]
dc ileak 0 5n 1n
let mkc_na = abs(@m.xchannel.xfront.xkrum.xmkc.msky130_fd_pr__nfet_01v8[id]) * 1e9
let imbalance_na = (abs(@m.xchannel.xfront.xkrum.xmka.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xchannel.xfront.xkrum.xmkb.msky130_fd_pr__pfet_01v8_lvt[id])) * 1e9
meas dc mkc_1n_na find mkc_na at=1n
meas dc mkc_5n_na find mkc_na at=5n
meas dc imbalance_1n_na find imbalance_na at=1n
meas dc imbalance_5n_na find imbalance_na at=5n
meas dc vfb_1n find v(xchannel.vfb) at=1n
meas dc out_1n find v(out) at=1n
let out_minus_vfb_mv = (out_1n - vfb_1n) * 1000
print out_minus_vfb_mv
.endc
.end
