Channel noise at SHOUT, with the shot noise of the leakage, and the peak gain at 1 ke

.include idle.spice

* HIT AND SHOT NOISE
* The shot noise of ileak comes from a resistor of 2kT/(q ileak); 10 nF keeps its DC current out of IN.
.param charge=1000
ihit vss in dc 0 ac 1 pulse(0 {charge*1.602176634e-19/1n} 200n 100p 100p 0.9n 10u)
rshot in shot {2*8.617333e-5*(temper+273.15)/ileak}
cshot shot vss 10n

.options sparse

.control
noise v(shout) ihit dec 20 1k 1g
print onoise_total
setplot noise1
wrdata noise.dat onoise_spectrum
tran 0.2n 600n
meas tran base avg v(shout) from=100n to=200n
meas tran top max v(shout) from=200n to=600n
let gain_v_per_e = (top - base) / 1000
print gain_v_per_e
echo "$&gain_v_per_e" > gain.dat
.endc
.end
