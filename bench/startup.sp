Start-up from a supply ramp, against a copy of the channel at its operating point

.include idle.spice

* RAMPED COPY
* Its supply and reference current ramp from zero together.
vramp ramp_src 0 pwl(0 0 20u {vdd})
rramp ramp_src vdd_r 1
iref_r iref_r vss pwl(0 0 20u 1u)
rref_r iref_r vss 100meg
cref_r iref_r vss 1p
cdet_r in_r vss {cdet}
ileak_r vss in_r dc {ileak}
xramped in_r out_r shout_r hit_r vth vbl_r low iref_r vdac low low low low low low low low vdd_r vss channel

.control
* THRESHOLD
op
let vth_level = v(vbl) + threshold
alter vthreshold dc = $&vth_level

set wr_singlescale
save v(out) v(shout) v(xchannel.vfb) v(out_r) v(shout_r)
* Steps of up to 1 us: start-up takes hundreds of us, and 100 ns steps cost ten times the CPU time for
* the same figure within 1%.
tran 1u 1.5m
wrdata startup.dat v(out_r) v(out) v(shout_r) v(shout) v(xchannel.vfb)
.endc
.end
