Injection DAC into a held virtual ground: charge at a few codes and the return ramp after INJ falls

.param vhold=0.6 vdac=1.0

* SUPPLIES
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vreference vreference 0 {vdac}
rreference vreference vdac 10

* BIAS
iref iref 0 1u
rref iref 0 100meg
cref iref 0 1p
* The outputs that no block here uses sink their current from VDD.
xbias iref vdd vdd vdd vdd ibdac vfb vbl vdd 0 bias
cw_ibdac ibdac 0 10f

* DEVICE UNDER TEST
* QINJ is held at the operating point of IN, as the charge amplifier holds it.
vhold qinj 0 {vhold}
xdac vdac code5 code4 code3 code2 code1 code0 inj dac_on qinj vdd 0 ibdac injection_dac

* LOGIC INPUTS
* Codes 0, 4, 8, 16, 32, 48 and 63, one every 2.5 us. INJ rises 500 ns after the code changes and stays high
* for 500 ns, as the sequencer holds it, so the return ramp has 1.5 us to end before the next code.
.param edge=100p
vcode5 c5 0 pwl(0 0 10u 0 {10u+edge} {vdd})
vcode4 c4 0 pwl(0 0 7.5u 0 {7.5u+edge} {vdd} 10u {vdd} {10u+edge} 0 12.5u 0 {12.5u+edge} {vdd})
vcode3 c3 0 pwl(0 0 5u 0 {5u+edge} {vdd} 7.5u {vdd} {7.5u+edge} 0 15u 0 {15u+edge} {vdd})
vcode2 c2 0 pwl(0 0 2.5u 0 {2.5u+edge} {vdd} 5u {vdd} {5u+edge} 0 15u 0 {15u+edge} {vdd})
vcode1 c1 0 pwl(0 0 15u 0 {15u+edge} {vdd})
vcode0 c0 0 pwl(0 0 15u 0 {15u+edge} {vdd})
vinj i0 0 pulse(0 {vdd} 500n {edge} {edge} 500n 2.5u)
von o0 0 {vdd}
rcode0 c0 code0 50
rcode1 c1 code1 50
rcode2 c2 code2 50
rcode3 c3 code3 50
rcode4 c4 code4 50
rcode5 c5 code5 50
rinj i0 inj 50
ron o0 dac_on 50

* CHARGE INTEGRATOR
* The holding current is integrated on 1 pF by the simulator itself, so the charge keeps the accuracy of its
* own capacitor update instead of that of the saved points.
fcharge 0 integral vhold 1
ccharge integral 0 1p
rcharge integral 0 1e15

.control
set wr_singlescale
save v(integral)
tran 1n 17.5u 0 5n
wrdata injection_dac.dat v(integral)
.endc
.end
