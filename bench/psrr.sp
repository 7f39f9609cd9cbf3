Supply rejection from VDD ripple to SHOUT

.include idle.spice
.param vdd_ac=1

.control
* THRESHOLD
op
let vth_level = v(vbl) + threshold
alter vthreshold dc = $&vth_level

save v(shout) v(out)
ac dec 20 10k 100meg
meas ac shout_db find vdb(shout) at=1meg
meas ac out_db find vdb(out) at=1meg
let psrr_db = -shout_db
let out_psrr_db = -out_db
print psrr_db out_psrr_db
.endc
.end
