* Supply, reference current and detector of the channel benches

.param vdd_ac=0 ileak=1n cdet=30f vdac=1.0

* Source stepping brings the operating point up as a supply ramp would, so the skewed SR latch of the
* discriminator settles with HIT low. Gmin stepping lands it on its metastable point.
.options gminsteps=0

* SUPPLY
vsupply vdd_src 0 dc {vdd} ac {vdd_ac}
rsupply vdd_src vdd 1
vground vss 0 0

* REFERENCE CURRENT
* The source pulls IREF to VSS, with its own output impedance beside it.
iref iref vss 1u
rref iref vss 100meg
cref iref vss 1p

* DETECTOR
cdet in vss {max(cdet, 1e-18)}
ileak vss in dc {ileak}
