Count mode with 20 ke pulses against a 1 ke threshold, where HIT stays high between strobe windows

.include cosim.spice
.param threshold=0.0265

xchannel in out shout hit vth vbl iref vdac clk rst_n start low
+ high low high low low high low low high
+ count7 count6 count5 count4 count3 count2 count1 count0
+ result5 result4 result3 result2 result1 result0 nohit done busy vdd vss channel_cosim

* TEST INPUTS
* Code 41 (about 20 ke), two pulses.
vstart start_src 0 pwl(0 0 0.507u 0 0.5071u {vdd})
rstart start_src start 50

.control
save v(hit) v(done) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
tran 1n 7.3u
meas tran finished find v(done) at=7.2u
meas tran b7 find v(count7) at=7.2u
meas tran b6 find v(count6) at=7.2u
meas tran b5 find v(count5) at=7.2u
meas tran b4 find v(count4) at=7.2u
meas tran b3 find v(count3) at=7.2u
meas tran b2 find v(count2) at=7.2u
meas tran b1 find v(count1) at=7.2u
meas tran b0 find v(count0) at=7.2u
meas tran hit_between min v(hit) from=1.8u to=4.4u
let counted = 128*(b7 gt 0.8) + 64*(b6 gt 0.8) + 32*(b5 gt 0.8) + 16*(b4 gt 0.8) + 8*(b3 gt 0.8) + 4*(b2 gt 0.8) + 2*(b1 gt 0.8) + (b0 gt 0.8)
let errors = abs(counted - 2) + 2 * (finished lt 0.8)
print counted hit_between errors
.endc
.end
