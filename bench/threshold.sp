Threshold seen by a hit: SHOUT's baseline against VBL and the preamplifier's offset, in electrons at the corner's gain

.include idle.spice

* HIT
.param charge=1000
.csparam charge={charge}

ihit vss in dc 0 pulse(0 {charge*1.602176634e-19/1n} 30n 100p 100p 0.9n 1)

.control
* GAIN AT THE CORNER
* VTH stays where the deck puts it, because CLK is held low and the latch does not decide.
save v(shout) v(vbl) v(vth) v(xchannel.xdisc.pa) v(xchannel.xdisc.pb)
tran 1n 120n
meas tran base avg v(shout) from=10n to=30n
meas tran top max v(shout) from=30n to=120n
let gain_mv_per_ke = (top - base) / charge * 1e6
let vbl_level = v(vbl)[0]
set vbl_level = "$&vbl_level"
let signal = top - base
set signal = "$&signal"
print gain_mv_per_ke

* PREAMPLIFIER CROSSING
* CLK is held low, so the latch is in reset and only the preamplifier decides where its outputs cross.
* The latch's own offset is left out here. Each operating point of the channel takes about 0.8 s, so
* the crossing comes from a secant step: VTH at VBL, then VTH moved by the output over a gain of 4.
* Each point takes VTH against its own VBL, which settles only to the solver's tolerance.
alter vthreshold dc = $vbl_level
op
let first_side = v(vth) - v(vbl)
let first_output = v(xchannel.xdisc.pa) - v(xchannel.xdisc.pb)
set first_side = "$&first_side"
set first_output = "$&first_output"
let second_vth = v(vth) - first_output / 4
alter vthreshold dc = $&second_vth
op
let second_side = v(vth) - v(vbl)
let second_output = v(xchannel.xdisc.pa) - v(xchannel.xdisc.pb)
let crossing_mv = ($first_side + (second_side - $first_side) * $first_output / ($first_output - second_output)) * 1000
let offset_e = crossing_mv / 1000 / $signal * charge
print crossing_mv offset_e
.endc
.end
