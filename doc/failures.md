# Design failures

Each note gives what failed, why, and what was changed. They are in the order they were met.

## Charge amplifier

- **Input device in triode.** The drain of M1 sat at 38 mV and gm was 139 uS, because the diode that makes the NMOS cascode gate (M6, L = 4 um) set VCN too low. M6 and M7 were lengthened to 16 um, which puts the drain of M1 at 0.15 V.
- **PMOS load in triode.** The load carried 8.5 uA instead of 10 uA, because the lvt diode for the PMOS cascode gate (M8, L = 8 um) set VCP too high. M8 was lengthened to 20 um, which leaves 0.44 V across M3.
- **gm short of 200 uS at 8 uA.** In this kit nfet_01v8 reaches only about 21 to 23 per volt of gm/Id, so 8 uA gives about 180 uS. The input branch was raised to about 10 uA. After the load was rebuilt (below) it carries 9.4 uA, so gm is 194 uS, and the block draws about 11 uA in place of the 8 uA budgeted. The ENC row still holds with margin.
- **Supply rejection of 22.8 dB in the whole channel.** The load and cascode gates hung directly on the IBCSA pin, whose 10 fF of wire to VSS kept it about 3% off VDD at 1 MHz, and that moved the 10 uA load by about 20% per volt into OUT. The gates are now rebuilt from the pin current at 0.1 uA behind two local poles (NMOS diode M13 decoupled to VSS, PMOS diode M15 decoupled to VDD). The channel reads 47 dB at typical and 45.5 dB at slow.
- **PMOS cascode at the edge of triode at slow.** M4 had 0.25 V across it against a 0.23 V saturation voltage, and supply rejection at OUT fell to 39 dB. M3 runs at half the current density (ten units of W = 2 um, L = 4 um), M4 is W = 16 um, L = 1 um, and M8 was re-centred at L = 16 um.

## Krummenacher network

- **Supply rejection of 27 dB at OUT.** The drain junctions of the tail sources sit in the VDD well and couple VDD into TAIL, and half of that reaches IN through MKB. A tail cascode (MP5, in its own well, gate on VFB) was added, with the NMOS capacitor MN3 on its source, which gave 48.9 dB at OUT with ideal bias.
- **Tail gate on the bias pin.** The same mechanism moved the 8 nA tail through the IBK pin. The tail gate PTAIL is now rebuilt locally (MP3, MN5, MN4 and MP6, decoupled by MN6 and MP7), and the IK sink on node C is taken from PTAIL, so the ratio of tail to sink current is kept.
- **OUT 6.9 mV from VFB after that change.** MN4 ran at 0.9 V of Vds against 0.46 V for MN0, which threw off the ratio of tail to sink current. The sink now comes from PTAIL through MP8 and MN0, and OUT sits 1.9 mV from VFB.
- **Slow start-up of PTAIL.** The rebuilt gate slewed at IK onto about 0.8 pF, and start-up took 343 us. The PTAIL branch runs at 4 IK.
- **Supply rejection of 43 dB at OUT at slow_cold.** MP1 and MP2 had only 0.115 V across them and TAIL_SUPPLY was filtered too little. MP5 was widened to W = 1.26 um and MN3 to W = 16 um.
- **Return of 3.3 us after MP5 was shortened to L = 3 um.** The tail current then followed TAIL, and the overshoot after 20 ke grew to 5.7 mV, outside the 5 mV band. MP5 is back at L = 10 um (4.7 mV, 1.27 us at typical).
- **Offset of OUT after a large hit.** After 20 ke OUT overshot by 7.7 mV for about 10 us, because the return leaves Q/Cc (3.2 mV) on node C and MKC turns it into an offset at OUT. Cc was raised from 1 pF to 2 pF, which halves the offset and makes start-up about 0.3 ms.

## Shaper

- **Slow, nonlinear peak.** With an NMOS output stage and a fixed 2.5 uA pull-up, the rising edge was slew-limited (peak near 71 ns, bent at 20 ke). The output stage became a PMOS common source driven by the first stage.
- **Supply rejection of 29 dB.** The Miller capacitor on the first-stage output, which follows VDD, carried supply ripple onto SHOUT. The compensation capacitor was moved to the source of the first-stage cascode, which gave 52.7 dB with OUT held.
- **Loop peaking of 2.6 dB.** With 13 fF of compensation and 60 fF of load the phase margin was too small. The capacitor was raised to 20 fF (0.8 dB).
- **Current of 5.9 uA.** The 0.25 uA bias branch gave 0.39 uA and the output sink copied it eightfold. The branch was resized to W = 2 um, L = 4 um.

- **Peak at 67 ns and 3.6 dB on the stability figure.** A single lumped C2 across the segmented R2 already gave 0.95 dB and a 51 ns peak with an ideal amplifier, and the amplifier's loop gain was low between 3.5 and 35 MHz. C2 was split into four capacitors, each across a pair of R2 segments, and the amplifier became a two-stage Miller design with a zero resistor at 6.5 uA. Both time constants are near 38 ns, because the finite loop gain delays the peak to about 45 ns. G is now 5.1, with the gain per OUT step kept at 2.0.
- **Folded cascode rejected.** A folded-cascode amplifier with cascode compensation had a lightly damped pole pair near 110 to 140 MHz and read 4 to 10 dB. It was dropped for the Miller design.
- **Open-loop gain of 51 to 58 dB.** The lvt inputs at L = 0.35 to 0.5 um had too little output resistance. The input pair went to W = 20 um, L = 1 um.

## Discriminator

- **Slow recovery of the preamplifier.** Cross-coupled loads took about 100 ns to recover from 40 mV of overdrive. They were replaced with res_high_po loads.
- **Kickback of 3 to 4 mV at SHOUT.** The StrongARM swing reached SHOUT through the preamplifier and through the tail well once cascodes with bodies on the tail were added. The cascode bodies were moved to their own sources and 20 fF placed on each preamplifier output, giving under 1 mV.
- **Operating point on the metastable state of the SR latch.** With CLK held low, the operating point put HIT and HITB at 0.87 to 0.90 V and the latch drew about 20 uA. A bistable latch always has a third DC solution, and ngspice's gmin stepping converged to it whatever the size skew and even with a `.nodeset` on HIT. The latch was skewed (MNL2 and MPL4 twice the width of their partners) so that it powers up with HIT low, and the channel benches set `.options gminsteps=0`, so that ngspice falls back to source stepping. That ramps the supplies like a power-up, and HIT settles at 0 V with the latch at its normal current.

## Bias

- **VFB ripple of -23 dB at 1 MHz.** The 1 pF of the reference source to VSS made the Vsg of the IREF diode follow supply ripple. The mirror gates now see the diode through a slow filter (ten long nfets into 3.4 pF to VDD), and VFB and VBL each pass an RC filter.
- **String current 25% low.** Only the geometry of the copy had been changed, so it no longer matched the diode. Every PMOS unit is now W = 8 um, L = 8 um.
- **No operating point at slow_cold.** BSIM4 stops with "Pclm < 0" for W = 0.42 um at L near 20 um at ss, for both nfet_01v8 and pfet_01v8. The filter devices went to W = 0.55 um.

## Injection DAC

- **Fast drop of 0.38 V when INJ fell.** The bottom plate shared its charge with the inner nodes of the stacked return devices. The enable now sits below a single narrow current-limiting device.
- **Fast 22 mV step when INJ fell.** The channel charge of the injection switch was dumped onto the bottom plate. The switch is now turned off slowly.
- **Return ramp of 0.45 us.** A mirror ratio of 8 was too fast for the 0.5 to 1 us window. The ratio is now 12 (about 8.3 nA).
- **INL of 2.8% and 8.7% in one mismatch sample at the slow corners.** Mismatch in a W = 0.42 um, L = 1 um return device left the ramp unfinished before the next code. The device is now L = 4 um, and the bench steps every 2 us.
