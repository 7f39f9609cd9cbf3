Return of OUT and SHOUT to baseline after 20 ke

.include idle.spice

ihit vss in pulse(0 {20000*1.602176634e-19/1n} 1u 100p 100p 0.9n 1)

.control
set wr_singlescale
save v(out) v(shout)
tran 1n 6u
wrdata recovery.dat v(out) v(shout)
.endc
.end
