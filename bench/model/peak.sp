Whole channel at 10 ke, comparator clock static, shaper peak against its baseline

.include ../idle.spice

.param charge=10000
ihit vss in pulse(0 {charge*1.602176634e-19/1n} 300n 100p 100p 0.9n 1)

.control
set wr_singlescale
save v(out) v(shout)
tran 0.1n 800n 0 0.5n
wrdata peak.dat v(out) v(shout)
.endc
.end
