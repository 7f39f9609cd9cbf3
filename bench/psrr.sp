Supply rejection from VDD ripple to the shaper output, 1 kHz to 100 MHz

.include idle.spice
.param vdd_ac=1

.control
* THRESHOLD
op
let vth_level = v(vbl) + threshold
alter vthreshold dc = $&vth_level

save v(shout) v(out) v(vbl) v(xchannel.vfb)
ac dec 20 1k 100meg
meas ac shout_db find vdb(shout) at=1meg
meas ac out_db find vdb(out) at=1meg
let psrr_db = -shout_db
let out_psrr_db = -out_db
print psrr_db out_psrr_db

* WORST OVER THE SWEEP
* Scanned by index rather than by meas, because a meas that finds nothing keeps no value to check.
let hz = real(frequency)
let shout_gain = vdb(shout)
let vbl_gain = vdb(vbl)
let vfb_gain = vdb(xchannel.vfb)
let shout_worst = shout_gain[0]
let shout_worst_hz = hz[0]
let vbl_worst = vbl_gain[0]
let vbl_worst_hz = hz[0]
let vfb_worst = vfb_gain[0]
let vfb_worst_hz = hz[0]
let k = 1
while k < length(hz)
  if shout_gain[k] > shout_worst
    let shout_worst = shout_gain[k]
    let shout_worst_hz = hz[k]
  end
  if vbl_gain[k] > vbl_worst
    let vbl_worst = vbl_gain[k]
    let vbl_worst_hz = hz[k]
  end
  if vfb_gain[k] > vfb_worst
    let vfb_worst = vfb_gain[k]
    let vfb_worst_hz = hz[k]
  end
  let k = k + 1
end
let psrr_worst_db = -shout_worst
let psrr_worst_hz = shout_worst_hz
let vbl_psrr_worst_db = -vbl_worst
let vbl_psrr_worst_hz = vbl_worst_hz
let vfb_psrr_worst_db = -vfb_worst
let vfb_psrr_worst_hz = vfb_worst_hz
print psrr_worst_db psrr_worst_hz vbl_psrr_worst_db vbl_psrr_worst_hz vfb_psrr_worst_db vfb_psrr_worst_hz

* SWEEP RECORD
wrdata psrr.dat shout_gain vbl_gain vfb_gain
.endc
.end
