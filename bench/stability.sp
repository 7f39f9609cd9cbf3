Closed-loop peaking of the charge amplifier and of the shaper amplifier

.include idle.spice

iprobe vss in dc 0 ac 1

.control
* THRESHOLD
op
let vth_level = v(vbl) + threshold
alter vthreshold dc = $&vth_level

save v(out) v(shout)
ac dec 40 100k 1g
* A charge amplifier's transimpedance times frequency is flat between the return and the loop's bandwidth.
let csa_flat = mag(v(out)) * frequency
let shaper_flat = mag(v(shout) / v(out)) * frequency
meas ac csa_ref find csa_flat at=3.5meg
meas ac csa_top max csa_flat from=100k to=1g
meas ac shaper_ref find shaper_flat at=35meg
meas ac shaper_top max shaper_flat from=100k to=1g
let csa_peaking_db = 20 * log10(csa_top / csa_ref)
let shaper_peaking_db = 20 * log10(shaper_top / shaper_ref)
print csa_peaking_db shaper_peaking_db
.endc
.end
