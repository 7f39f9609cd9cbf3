Channel noise at SHOUT, with the shot noise of the leakage, and the peak gain and peaking time at 1 ke

.include idle.spice

* HIT
.param charge=1000
ihit vss in dc 0 ac 1 pulse(0 {charge*1.602176634e-19/1n} 200n 100p 100p 0.9n 10u)

* SHOT NOISE OF THE LEAKAGE
* A resistor of 2kT/(q ileak) gives 2q ileak of current noise. Its value must fold to a constant, because
* ngspice makes a resistor whose value names temper a behavioural one, which is silent. tc1 = 1/300.15 K
* scales it from 27 C with the absolute temperature, so the noise is 2q ileak at every corner. 10 nF keeps
* its DC current out of IN.
.param kelvin_nominal=300.15
rshot in shot {2*1.380649e-23*kelvin_nominal/(1.602176634e-19*ileak)} tc1={1/kelvin_nominal}
cshot shot vss 10n

.csparam ileak={ileak}

.options sparse

.control
* THRESHOLD
op
let vth_level = v(vbl) + threshold
alter vthreshold dc = $&vth_level

* SPECTRUM AND SOURCES
noise v(shout) ihit dec 20 1k 1g 1
print onoise_total
setplot noise1
wrdata noise.dat onoise_spectrum
setplot noise2
print onoise_total_rshot
echo "$&onoise_total_rshot $&ileak" > shot.dat

* GAIN AND PEAKING TIME
tran 0.2n 600n
meas tran base avg v(shout) from=100n to=200n
meas tran top max v(shout) from=200n to=600n
meas tran top_at max_at v(shout) from=200n to=600n
let gain_v_per_e = (top - base) / 1000
let peaking_1ke_ns = (top_at - 200n) * 1e9
print gain_v_per_e peaking_1ke_ns
echo "$&gain_v_per_e" > gain.dat
echo "$&peaking_1ke_ns" > peaking.dat
.endc
.end
