Whole channel with its sequencer: detector hits in acquisition, then count mode at two DAC codes

.include cosim.spice

xchannel in out shout hit vth vbl iref vdac clk rst_n start low
+ low code_in4 low high low code_in0 low low high
+ count7 count6 count5 count4 count3 count2 count1 count0
+ result5 result4 result3 result2 result1 result0 nohit done busy vdd vss channel_cosim

* DETECTOR HITS
* 2.5 ke must not reach the threshold at 5 ke, 10 ke must cross it once.
.param unit={1.602176634e-19/1n}
ihit_low vss in pulse(0 {2500*unit} 0.5u 100p 100p 0.9n 1)
ihit_high vss in pulse(0 {10000*unit} 2u 100p 100p 0.9n 1)

* TEST INPUTS
* Count mode with two pulses a code: code 5 (about 2.4 ke) from 3.5 us, code 20 (about 9.8 ke) from 10.6 us.
vstart start_src 0 pwl(0 0 3.507u 0 3.5071u {vdd} 10.307u {vdd} 10.3071u 0 10.607u 0 10.6071u {vdd} 17.407u {vdd} 17.4071u 0)
rstart start_src start 50
vcode4 code4_src 0 pwl(0 0 10.507u 0 10.5071u {vdd})
rcode4 code4_src code_in4 50
vcode0 code0_src 0 pwl(0 {vdd} 10.507u {vdd} 10.5071u 0)
rcode0 code0_src code_in0 50

.control
save v(hit) v(done) v(busy) v(xchannel.dac_on) v(xchannel.inj) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0) v(shout) v(vth)
tran 1n 17.6u

* RESET
* Reset is applied with the sequencer clock gated off, so only an asynchronous reset clears the outputs.
meas tran idle_busy find v(busy) at=0.4u
meas tran idle_dac_on find v(xchannel.dac_on) at=0.4u
meas tran idle_inj find v(xchannel.inj) at=0.4u
let reset_errors = (idle_busy gt 0.8) + (idle_dac_on gt 0.8) + (idle_inj gt 0.8)

* ACQUISITION
let low_first = -1
let high_first = -1
let high_second = -1
meas tran low_first when v(hit)=0.8 rise=1 from=0.5u to=1.8u
meas tran high_first when v(hit)=0.8 rise=1 from=2u to=3.3u
meas tran high_second when v(hit)=0.8 rise=2 from=2u to=3.3u
let acquisition_errors = (low_first gt 0) + (high_first lt 0) + (high_second gt 0)

* COUNT MODE
let errors_by_code = vector(2)
let expected = vector(2)
let expected[1] = 2
let when = vector(2)
let when[0] = 10.4u
let when[1] = 17.5u
let index = 0
repeat 2
  let at = when[index]
  meas tran finished find v(done) at=$&at
  meas tran b7 find v(count7) at=$&at
  meas tran b6 find v(count6) at=$&at
  meas tran b5 find v(count5) at=$&at
  meas tran b4 find v(count4) at=$&at
  meas tran b3 find v(count3) at=$&at
  meas tran b2 find v(count2) at=$&at
  meas tran b1 find v(count1) at=$&at
  meas tran b0 find v(count0) at=$&at
  let counted = 128*(b7 gt 0.8) + 64*(b6 gt 0.8) + 32*(b5 gt 0.8) + 16*(b4 gt 0.8) + 8*(b3 gt 0.8) + 4*(b2 gt 0.8) + 2*(b1 gt 0.8) + (b0 gt 0.8)
  let errors_by_code[index] = abs(counted - expected[index]) + 2 * (finished lt 0.8)
  print counted
  let index = index + 1
end
let errors = reset_errors + acquisition_errors + errors_by_code[0] + errors_by_code[1]
print reset_errors acquisition_errors
print errors
.endc
.end
