Baseline of SHOUT 10 us after a 100 ke overload

.include idle.spice

ihit vss in pulse(0 {100000*1.602176634e-19/1n} 1u 100p 100p 0.9n 1)

.control
* THRESHOLD
op
let vth_level = v(vbl) + threshold
alter vthreshold dc = $&vth_level

save v(shout)
tran 2n 11.1u
meas tran base avg v(shout) from=0.5u to=0.99u
meas tran after avg v(shout) from=10.9u to=11.1u
let baseline_10us_mv = (after - base) * 1e3
print baseline_10us_mv
.endc
.end
