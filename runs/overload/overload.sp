Recovery of SHOUT from a 100 ke overload, alone and with a 5 ke hit 2 us after it

.include bench/idle.spice

* HITS
.param unit={1.602176634e-19/1n} big=100000 small=5000
ihit100 vss in pulse(0 {big*unit} 1u 100p 100p 0.9n 1)
ihit5 vss in pulse(0 {small*unit} 3u 100p 100p 0.9n 1)

.control
* THRESHOLD
op
let vth_level = v(vbl) + threshold
alter vthreshold dc = $&vth_level

set wr_singlescale
save v(out) v(shout)

* 100 KE, THEN 5 KE
tran 2n 17u
meas tran base avg v(shout) from=0.5u to=0.99u
meas tran top_5ke_after max v(shout) from=3u to=3.4u
let peak_5ke_after_100ke_mv = (top_5ke_after - base) * 1e3
print peak_5ke_after_100ke_mv
wrdata overload_both.dat v(out) v(shout)

* 100 KE ALONE
alterparam small=0
reset
tran 2n 17u
meas tran base_alone avg v(shout) from=0.5u to=0.99u
meas tran under_5ke find v(shout) at=3.05u
meas tran at_2u9 find v(shout) at=3.9u
meas tran at_5u avg v(shout) from=5.9u to=6.1u
meas tran at_10u avg v(shout) from=10.9u to=11.1u
meas tran at_15u avg v(shout) from=15.9u to=16.1u
let baseline_under_5ke_mv = (under_5ke - base_alone) * 1e3
let baseline_2u9_mv = (at_2u9 - base_alone) * 1e3
let baseline_5us_mv = (at_5u - base_alone) * 1e3
let baseline_10us_mv = (at_10u - base_alone) * 1e3
let baseline_15us_mv = (at_15u - base_alone) * 1e3
print baseline_under_5ke_mv baseline_2u9_mv baseline_5us_mv baseline_10us_mv baseline_15us_mv
wrdata overload_alone.dat v(out) v(shout)

* 5 KE ALONE
alterparam small=5000
alterparam big=0
reset
tran 2n 4u
meas tran base_small avg v(shout) from=0.5u to=0.99u
meas tran top_5ke max v(shout) from=3u to=3.4u
let peak_5ke_mv = (top_5ke - base_small) * 1e3
print peak_5ke_mv
.endc
.end
