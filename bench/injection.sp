injection DAC into a held virtual ground, 64 codes

* SUPPLIES
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Vreference vreference 0 1.0
Rreference vreference vdac 10

* BIAS
Iref iref 0 1u
Rref iref 0 100Meg
Cref iref 0 1p
* The outputs that no block here uses sink their current from VDD.
Xbias iref vdd vdd vdd vdd ibdac vfb vbl vdd 0 bias

* DEVICE UNDER TEST
Vhold qinj 0 0.5
Xdac vdac code5 code4 code3 code2 code1 code0 inj dac_on qinj vdd 0 ibdac injection_dac

* LOGIC INPUTS
* One code per 2 us: INJ rises 100 ns after the code changes and stays high for 150 ns,
* and the return ramp must end before the next code.
.param period=2u edge=100p
Vcode0 c0 0 pulse(0 {vdd} {1*period} {edge} {edge} {1*period-edge} {2*period})
Vcode1 c1 0 pulse(0 {vdd} {2*period} {edge} {edge} {2*period-edge} {4*period})
Vcode2 c2 0 pulse(0 {vdd} {4*period} {edge} {edge} {4*period-edge} {8*period})
Vcode3 c3 0 pulse(0 {vdd} {8*period} {edge} {edge} {8*period-edge} {16*period})
Vcode4 c4 0 pulse(0 {vdd} {16*period} {edge} {edge} {16*period-edge} {32*period})
Vcode5 c5 0 pulse(0 {vdd} {32*period} {edge} {edge} {32*period-edge} {64*period})
Vinj i0 0 pulse(0 {vdd} 100n {edge} {edge} 150n {period})
Von o0 0 {vdd}
Rcode0 c0 code0 50
Rcode1 c1 code1 50
Rcode2 c2 code2 50
Rcode3 c3 code3 50
Rcode4 c4 code4 50
Rcode5 c5 code5 50
Rinj i0 inj 50
Ron o0 dac_on 50

* CHARGE INTEGRATOR
* The holding current is integrated on 1 pF by the simulator itself, so the charge
* keeps the accuracy of its own capacitor update instead of that of the saved points.
Fcharge 0 integral Vhold 1
Ccharge integral 0 1p
Rcharge integral 0 1e15

.tran 5n 128u 0 10n
.save v(integral)

.control
run
let period = 2u
let electron = 1.602177e-19
let electrons = vector(64)
let code = 0
while code < 64
  let start = code * period + 95n
  let stop = code * period + 245n
  meas tran integral_start find v(integral) at=$&start
  meas tran integral_end find v(integral) at=$&stop
  let electrons[code] = (integral_end - integral_start) * 1p / electron
  let code = code + 1
end

let full_scale_e = electrons[63]
let min_step_e = electrons[1] - electrons[0]
let code = 1
while code < 63
  let step = electrons[code + 1] - electrons[code]
  if step < min_step_e
    let min_step_e = step
  end
  let code = code + 1
end
print full_scale_e
print min_step_e

let value = electrons[0]
echo "0 $&value" > injection.dat
let code = 1
while code < 64
  let value = electrons[code]
  echo "$&code $&value" >> injection.dat
  let code = code + 1
end
.endc
.end
