Count mode on the supply of a pixel array, with the sequencer's switching current drawn from the same VDD

.include cosim.spice
.param threshold=0.0265 array=1

* PIXEL ARRAY SUPPLY
* One pixel's share of a 64 x 64 array at 120 um pitch, every pixel drawing the same current at the same
* time, as in a production test. The bond wires and package give 1 nH and 0.1 ohm a pad, with 40 VDD pads
* for the 1.2 A that the array draws in test mode, so about 100 pixels a pad. The far pixel sees 20 ohm
* of its share of the met4 and met5 mesh. A MIM capacitor over the routed sequencer (2 fF/um2 over its
* 7,500 um2 core) gives 15 pF of local decoupling, with 2 ohm of its own wiring. With array=0 the
* channel sees the ideal supply of the other benches.
rgrid vdd vdd_bond {array ? 30 : 1m}
lbond vdd_bond vdd_pixel {array ? 100n : 1p}
rdecap vdd_pixel vdd_decap 2
cdecap vdd_decap vss 15p

* CLOCK
* The comparator's clock passes a kit clock buffer on the pixel's VDD, as a clock tree would drive it.
xclock_buffer clk vss vss vdd_pixel vdd_pixel clk_pixel sky130_fd_sc_hd__clkbuf_2

* SEQUENCER SWITCHING CURRENT
* Made by tools/supply_load.py from the routed sequencer's count-mode power, for the two sequences below.
.include $ROOT/build/supply/sequencer_load.spice

xchannel in out shout hit vth vbl iref vdac clk_pixel rst_n start low
+ low low low low code_in1 code_in0 low low low
+ count7 count6 count5 count4 count3 count2 count1 count0
+ result5 result4 result3 result2 result1 result0 nohit done busy vdd_pixel vss channel_cosim

* TEST INPUTS
* Count mode with one pulse: code 0 from 0.5 us, where any hit is false, then code 3 (about 1.2 ke) from
* 4.2 us, just above the 1 ke threshold.
vstart start_src 0 pwl(0 0 0.507u 0 0.5071u {vdd} 3.907u {vdd} 3.9071u 0 4.207u 0 4.2071u {vdd})
rstart start_src start 50
vcode1 code1_src 0 pwl(0 0 4.107u 0 4.1071u {vdd})
rcode1 code1_src code_in1 50
vcode0 code0_src 0 pwl(0 0 4.107u 0 4.1071u {vdd})
rcode0 code0_src code_in0 50

.control
save v(hit) v(done) v(shout) v(vbl_hold) v(vdd_pixel) v(count0) v(count1)
tran 1n 7.7u

* SUPPLY
meas tran vdd_idle avg v(vdd_pixel) from=0.2u to=0.5u
meas tran vdd_low min v(vdd_pixel) from=0.5u to=7.6u
meas tran vdd_high max v(vdd_pixel) from=0.5u to=7.6u
let supply_droop_mv = (vdd_idle - vdd_low) * 1000
let supply_ripple_mv = (vdd_high - vdd_low) * 1000

* BASELINE UNDER THE LOGIC
* SHOUT against its held reference while the first sequence runs and before its injection.
meas tran shout_idle avg v(shout) from=0.2u to=0.5u
meas tran shout_low min v(shout) from=0.6u to=1.5u
meas tran shout_high max v(shout) from=0.6u to=1.5u
meas tran shout_busy avg v(shout) from=0.6u to=1.5u
let baseline_move_mv = max(abs(shout_high - shout_idle), abs(shout_idle - shout_low)) * 1000
let baseline_shift_mv = (shout_busy - shout_idle) * 1000

* COUNTS
meas tran false_done find v(done) at=3.85u
meas tran false_count find v(count0) at=3.85u
meas tran false_count1 find v(count1) at=3.85u
meas tran near_done find v(done) at=7.6u
meas tran near_count find v(count0) at=7.6u
meas tran near_count1 find v(count1) at=7.6u
let false_hits = (false_count gt 0.8) + 2 * (false_count1 gt 0.8) + 2 * (false_done lt 0.8)
let near_misses = abs((near_count gt 0.8) + 2 * (near_count1 gt 0.8) - 1) + 2 * (near_done lt 0.8)
print supply_droop_mv supply_ripple_mv baseline_move_mv baseline_shift_mv
print false_hits near_misses
.endc
.end
