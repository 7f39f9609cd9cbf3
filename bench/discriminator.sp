Discriminator trip point and decisions at one threshold level above VBL, with the bias block

.param level=0.0265 span=20m overdrive=2m
.csparam level={level}
.csparam overdrive={overdrive}
.csparam span={span}

* Gear integration with a tight truncation tolerance. With the defaults the latch resolved inputs of a
* few mV at random, and trapezoidal ringing on its nodes moved the trip point by several mV.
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
* Moved to VBL + level from a first operating point.
vthreshold vth_src 0 dc {0.45+level}
rthreshold vth_src vth 1k

* SHAPER OUTPUT
* 20 kohm stands for the closed-loop output impedance of the shaper, about 10 kohm at 10 MHz and 30 kohm
* at 100 MHz at typical. The ramp climbs 1 mV a clock cycle and falls back, so the preamplifier's lag
* cancels in the mean of the two trip points, which is good to 0.5 mV.
vshout_level shout_mid 0 dc {0.45+level}
vshout_wave shout_src shout_mid pwl(0 {-span} 52n {-span} 452n {span} 502n {span} 902n {-span})
rshout shout_src shout 20k

.control
* THRESHOLD
op
let vth_level = v(vbl) + level
let vdd_level = v(vdd)
set vth_level = "$&vth_level"
set vdd_level = "$&vdd_level"
alter vthreshold dc = $vth_level
alter vshout_level dc = $vth_level

* PREAMPLIFIER CROSSING
* CLK is low at DC, so the latch sits in reset. SHOUT sweeps from span below VTH to span above it.
let sweep_stop = $vth_level + 2 * span
dc vshout_level $vth_level $&sweep_stop 1m
let preamp_out = v(xdisc.pa) - v(xdisc.pb)
let difference = v(shout) - v(vth)
let crossing = 1
meas dc crossing find difference when preamp_out=0
let preamp_offset_mv = crossing * 1000
print preamp_offset_mv

* TRIP POINT
* The decision of each clock edge is read from the SHOUT and VTH of that edge. Edges are 10 ns apart
* from 2.05 ns.
save v(shout) v(vth) v(hit)
tran 1n 910n
let difference = v(shout) - v(vth)
let rise_time = -1
let fall_time = -1
meas tran rise_time when v(hit)=0.8 rise=1 from=52n to=502n
meas tran fall_time when v(hit)=0.8 fall=1 from=502n to=902n
let trip_error_mv = 1000
if (rise_time gt 0) & (fall_time gt 0)
  let rise_edge = 2.05n + 10n * floor((rise_time - 2.05n) / 10n)
  let fall_edge = 2.05n + 10n * floor((fall_time - 2.05n) / 10n)
  meas tran trip_rise find difference at=$&rise_edge
  meas tran trip_fall find difference at=$&fall_edge
  let trip_error_mv = 500 * (trip_rise + trip_fall)
end
print trip_error_mv
set trip_error = "$&trip_error_mv"

* DECISIONS
* SHOUT steps between overdrive above and below the trip point every 80 ns. Only the last three edges of
* each step are judged, because the preamplifier settles with a time constant near 25 ns. HIT is read
* 4.8 ns after each edge, before CLK falls.
let centre = $vth_level + $trip_error / 1000
set centre = "$&centre"
alter vshout_level dc = $&centre
let low_side = -overdrive
let high_side = overdrive
alter @vshout_wave[pwl] = [ 0 $&low_side 50n $&low_side 50.1n $&high_side 130n $&high_side 130.1n $&low_side 210n $&low_side 210.1n $&high_side 290n $&high_side ]
tran 1n 290n
let decision_errors = 0
let expected = 1
let hold = 0
repeat 3
  let edge = 0
  repeat 3
    let at = 50n + 80n * hold + 52.05n + 10n * edge + 4.8n
    let hit_level = -1
    meas tran hit_level find v(hit) at=$&at
    if expected gt 0
      let decision_errors = decision_errors + (hit_level lt 0.7 * $vdd_level)
    else
      let decision_errors = decision_errors + (hit_level gt 0.3 * $vdd_level) + (hit_level lt -0.5)
    end
    let edge = edge + 1
  end
  let expected = 1 - expected
  let hold = hold + 1
end
print decision_errors

* KICKBACK
* SHOUT rests 10 mV above the trip point behind its 20 kohm, so every edge decides high. Its ripple from the
* clock edges is taken peak to peak over two cycles after 70 ns.
let resting = $centre + 0.01
alter vshout_level dc = $&resting
alter @vshout_wave[pwl] = [ 0 0 1u 0 ]
tran 0.1n 92n
meas tran shout_top max v(shout) from=72n to=92n
meas tran shout_bottom min v(shout) from=72n to=92n
let kickback_pp_mv = 1000 * (shout_top - shout_bottom)
print kickback_pp_mv
.endc
.end
