Discriminator against VTH at one threshold: trip point on slow ramps and on shaped pulses, at 100 MHz

.param level=0.13 span=20m tp=45n step=1m
.csparam level={level}

* Gear integration: with trapezoidal integration the latch resolves inputs of a few mV at random.
.options method=gear trtol=1

* SUPPLY AND REFERENCE CURRENT
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vground vss 0 0
iref iref vss 1u
rref iref vss 100meg
cref iref vss 1p

* BLOCKS
* The bias outputs of the other blocks are left open.
xbias iref ibcsa ibk ibsh ibd ibdac vfb vbl vdd vss bias
xdisc shout vth clkc hit vdd vss ibd discriminator
xhit_receiver hit vss vss vdd vdd hit_buffered sky130_fd_sc_hd__buf_1

* WIRE LOADS
cw_shout shout vss 10f
cw_vfb vfb vss 10f
cw_vbl vbl vss 20f
cw_hit hit vss 3f
cw_clkc clkc vss 5f
cw_ibd ibd vss 10f

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_src clkc 50

* THRESHOLD
vthreshold vth_src 0 dc {0.45+level}
rthreshold vth_src vth 1k

* SHAPER OUTPUT
* 20 kohm stands for the shaper's closed-loop output impedance, and SHOUT rests on VBL. Up to 950 ns it
* climbs from span below VTH to span above it at 1 mV a clock cycle and falls back, so the preamplifier's lag
* cancels in the mean of the two trip points. From 1 us, twelve CR-RC pulses of peaking time tp, 500 ns
* apart, peak at 4*step below VTH and then one step higher each. Each starts 1.2 ns after a clock edge, as
* an injection does after the sequencer's edge.
.func pulse_shape(age, height) {height*max(age, 0)/tp*exp(1 - max(age, 0)/tp)}
vshout_base shout_base 0 dc 0.45
vshout_ramp shout_ramp shout_base pwl(0 {level-span} 52n {level-span} 452n {level+span} 502n {level+span}
+ 902n {level-span} 950n 0)
bshout_pulses shout_src shout_ramp v = 0
+ + pulse_shape(time-1003.25n, level-4*step)
+ + pulse_shape(time-1503.25n, level-3*step)
+ + pulse_shape(time-2003.25n, level-2*step)
+ + pulse_shape(time-2503.25n, level-1*step)
+ + pulse_shape(time-3003.25n, level+0*step)
+ + pulse_shape(time-3503.25n, level+1*step)
+ + pulse_shape(time-4003.25n, level+2*step)
+ + pulse_shape(time-4503.25n, level+3*step)
+ + pulse_shape(time-5003.25n, level+4*step)
+ + pulse_shape(time-5503.25n, level+5*step)
+ + pulse_shape(time-6003.25n, level+6*step)
+ + pulse_shape(time-6503.25n, level+7*step)
rshout shout_src shout 20k

.control
op
let vbl_level = v(vbl)
let vth_level = v(vbl) + level
alter vthreshold dc = $&vth_level
alter vshout_base dc = $&vbl_level

set wr_singlescale
save v(shout) v(vth) v(hit)
tran 0.5n 7u 0 1n
wrdata discriminator.dat v(shout) v(vth) v(hit)
.endc
.end
