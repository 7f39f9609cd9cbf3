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
- **Shaper amplifier a third of the channel's noise.** The per-device integrated noise at SHOUT put the NMOS mirror of the first stage (W = 2 um, L = 0.5 um) at 32% of the output noise power, more than its input pair, and ENC at slow was 143.9 e. Raising the tail current did not help, because both the pair and the mirror sit in moderate inversion and their gm rise together. The mirror is now lvt with 64 kohm of res_high_po in each source. Its share fell to about 6% and ENC at slow to 125.6 e on the schematics, and the lvt device returns the headroom that the resistors take, so the drain of the diode side sits lower than before (0.60 V against 0.62 V at typical).
- **Gain of 21.2 mV/ke and peaking time of 58.9 ns at slow on the extracted core.** The core's wiring adds 0.75 fF from IN to OUT, which adds to Cf, and about 10 fF on IN, which slows the charge amplifier's rise. The shaper's gain was raised from 5.1 to 5.7 (C1 from 126 to 140 fF, R1 from 300 to 252 kohm) and both time constants were cut by about 8% (R2 from 1.53 to 1.44 Mohm). The peak at typical is back near 45 ns, and the gain at slow near 23 mV/ke.
- **Nonlinearity of 3.6% at fast.** After the gain was raised, the 20 ke pulse at fast overshot its line by 10%. The output stage slewed on the rising edge, because the eight-unit pull-up of 4 uA could not drive the comparator's enlarged input pair at 30 mV/ns, and the loop overshot when it caught up. With ten units (5 uA) the same pulse lies within 1.3% of the line. Twelve units gave 0.1% but would have left too little of the power budget.
- **Supply rejection of 15.5 dB at 31.6 MHz.** With the shaper alone on a rippled supply at typical, SHOUT read -30 dB at 3 MHz and -19 dB at 30 MHz. IBSH was 28 dB below VDD above 3 MHz, held off it by the bias line's capacitance to VSS, and both MPL and the tail source MPT carried that into the amplifier. MPT's drain well, on VDD, also fed TAIL directly. What we tried:
  - MPL's gate on an ideal copy of IBSH: worse at 3 to 30 MHz (-16 dB at 30 MHz), because MPL's ripple had partly cancelled the tail's;
  - a cascode on MPL alone, gate on VBL: under 1 dB better up to 30 MHz;
  - MPL and MPT on a gate filtered from IBSH through 300 kohm of res_high_po: the resistor's capacitance to VSS left -30 dB at 10 MHz;
  - the final arrangement with 0.84, 0.84 and 1.2 pF in place of 1.9, 3 and 1.9 pF: -35 dB at 30 MHz.

  MPL and MPT now reach SHOUT and TAIL through lvt cascodes (MOC, MOT) in their own wells, gates on VBL, whose sources are held to VSS by MOCX and MOCT, and IBSH has 1.9 pF more to VDD (MOCB). The shaper alone gives -41 dB at worst at typical and -40 dB at slow. The shaper's loop peaking at slow rose from 0.48 to 0.75 dB.
- **Baseline moved by a 100 ke hit.** The overload bench on the first holder (commit 0dae25e) read SHOUT 2.9 mV high 10 us after the hit at typical, 2.2 mV at slow and 3.5 mV at fast. SHOUT sits at the rail for about 100 ns, then near its baseline while OUT is saturated, then about 80 mV low during the constant-current return, and the holder's pair saturated on the first lobe but not on the last. Because the holder's loop (about 6 us) is as slow as the event, even a linear holder would keep a few mV. In exploratory runs with an ideal switch, freezing VF from 20 ns after the hit to 6 us gave -0.76 mV, while freezing the holder's output gave +2.4 mV, because VF had moved by 45 mV by then and that error came back on release. The holder's input is now opened (see below).
- **Hold switch opened too late.** An lvt PMOS from VBL (MHP) detects OUT below VBL within 3 ns, but its node can rise no higher than VBL, and an lvt NMOS with 0.45 V on its gate drives only about 0.6 uA (W = 4 um). Driving the switch gate and its delay capacitor from that device opened the switch 20 to 200 ns after the hit, and VF took up to 55 mV of the SHOUT spike (-28.7 mV at typical with 50 fF of delay). An NMOS with its source on OUT and its gate on VBL was weaker still (-33.9 mV). The detector now drives a small node HN, an inverter makes the full swing, and a minimum NMOS empties the delay capacitor. At slow_cold (ss, 0 C) the lvt NMOS was still too slow and VF took 5 mV (-10.6 mV). A second path (MHF, SHOUT against OUT) and a capacitor inside RF, which delays the edge of SHOUT on its way to CF, took that corner to under 1 mV.
- **VBL loaded during the hold.** With HK returned to VSS by 2.5 nA from the holder mirror, MHP kept drawing that current from VBL for the whole overload, VBL sagged by up to 2.5 mV, and the holder integrated it (-1.4 mV at typical). HK is now returned by an NMOS whose gate is OUT, which is off while OUT is low. The charge that HK takes at the hit still moves VBL by about 1.5 mV for a few us, the largest error left.
- **Channel charge of the switch on 800 fF.** With CF at 800 fF, opening MHS moved VF by 1.5 mV. CF is now 2 pF and RF 0.8 Mohm, which keeps the low-pass near 1.6 us.
- **Supply rejection 4 dB lower with the hold.** With the release capacitor CHD returned to VSS and a weak pull-up (MHU as three 0.84 x 20 um devices, or one 0.42 x 12 um), supply rejection at 1 MHz fell from 44.3 to 40.1 dB at typical and from 43.0 to 38.4 dB at slow. Removing the pull-ups, or making MHU short (0.42 x 4 um, with less delay), restored it, and a larger CHD to VSS took it down again, so HG lagging the supply through the pull-up was the cause. CHD now returns to VDD, and the row reads 44.5 dB at typical and 43.1 dB at slow.
- **Shaper peaking of 0.85 dB at slow with RF in res_high_po.** RF as four 200 um segments of res_high_po with 100 fF at each inner node took the shaper's peaking at slow from 0.48 to 0.85 dB. Near 35 MHz a res_high_po line presents about 0.4 Mohm to SHOUT whatever its length, against about 0.9 Mohm for the 2 Mohm of res_xhigh_po, and the inner capacitors close to SHOUT loaded it further. One 800 um segment gave 0.60 dB but, with nothing to delay the edge of SHOUT, -6.1 mV at slow_cold. RF is now 560 um, then 400 fF (CRA), then 240 um, which reads 0.60 dB at slow and keeps the delay.
- **Nonlinearity of 2.77% at fast with RF in res_high_po.** The 20 ke peak at fast rose from 625 to 645 mV and the peak nonlinearity from 1.88% to 2.77%, against 3%. With the same hold and the same delay capacitor but a 2 Mohm res_xhigh_po in place of RFA, it reads 1.88% again, so the cause is the substrate capacitance of the res_high_po line (about 0.03 fF per um) on SHOUT, which ngspice leaves out of res_xhigh_po altogether, while the output stage slews on the rising edge of a large pulse. A longer RFA made it worse (3.08% with 1.2 mm, 3.66% with 2 mm), and a short first segment of 40 or 100 um ahead of the rest helped little (2.72% and 2.66%). RF stays at 560 um and 240 um. The crossing at ss with res and cap low, which read 2.66% with the old RF, was not run again.
- **ngspice stops at ss on W = 0.42 um, L = 20 um.** Both the pfet_01v8 and the nfet_01v8 of that size give a negative Pclm at the ss corner, which ngspice treats as fatal. The long devices of the hold are W = 0.84 um.
- **Pulse of 20 ke bent by 3.5% at fast with the pull-up's cascode on VBL.** MOC, the cascode that isolates the pull-up MPL, had its gate on VBL, so OX sat near VBL + 0.5 V, and the top of a 20 ke pulse at fast (about 1.08 V) took MOC into triode. Its gate went to VFB, and MPL to twelve units.
- **Supply rejection of 23.9 dB at 40 MHz at slow_cold with MOC's gate on VFB.** OX then sat at VFB plus MOC's Vsg, 1.51 V at slow_cold, 0.11 V below VDD, and MPL in triode carried the supply into OX through its output conductance. The band row read 23.9 dB at slow_cold and 26.5 dB at slow (the shaper alone on a rippled supply -23.6 and -28.0 dB). In scratch decks of the channel at slow and slow_cold with each block on its own supply:
  - MPL's gate filtered from IBSH through 100 or 300 kohm, MOCB on the filtered node: no change at 40 MHz, since IBSH already followed VDD to within 3% there;
  - MPL's and MPT's gates on ideal copies of VDD less their Vsg: still -24 dB, so the gates were not the path; MPL on a quiet supply of its own gave -44 dB;
  - MOC's gate on IBSH with MOCX still on VSS: +1.8 dB, since OX then follows VDD and MOCX draws its current through MOC from SHOUT;
  - MOC's gate on IBSH without MOCX: 27.8 dB at slow, 32.3 dB at slow_cold.

  MPL, MOC and the decoupling MOCB now share IBL, which RIB (200 kohm of res_high_po, a 0.4 MHz corner with MOCB) filters from IBSH, and MOCX is gone. MPL's drain-source voltage is the difference between a standard and an lvt Vsg, 0.34 V over its saturation voltage at slow and slow_cold (`make margins`), and VFB no longer enters the shaper. `signoff sim` of the supply rejection bench then read 31.6 dB at slow, 33.6 dB at slow_cold, 34.2 dB at typical and 34.7 dB at fast.
- **Tail cascode 10 mV from triode at slow.** The first record of the shaper's saturation margins (`make margins`) put MOT, the lvt cascode of the tail source, 9.8 mV over its saturation voltage at slow and 18.9 mV at slow_cold. Its drain-source voltage is its own Vsg less the input pair's, and at W = 2 um, L = 1 um it ran at only twenty times the current density of each input device. W = 1 um, L = 1.5 um gave 22 mV; W = 1 um, L = 2 um gives about 70 mV at both corners, and the tail source MPT keeps 90 and 72 mV.
- **Baseline holder 0.97 mV off at fast.** The holder's gain is about 118 (a 16 nA pair of L = 20 um into a mirror of L = 20 um), and VR, which the fast amplifier needs near VBL, sits up to 0.11 V from the mirror's diode HD across the corners (0.39 against 0.50 V at fast, 0.51 against 0.47 V at slow). That tilt put SHOUT 0.97 mV above VBL at fast and 0.31 mV below at slow. Self-cascodes of W = 8 um, L = 1 um over the mirror (gates on HD) took it to 0.47 and 0.13 mV; the PMOS pair's own output conductance is the rest.

## Discriminator

- **Slow recovery of the preamplifier.** Cross-coupled loads took about 100 ns to recover from 40 mV of overdrive. They were replaced with res_high_po loads.
- **Kickback of 3 to 4 mV at SHOUT.** The StrongARM swing reached SHOUT through the preamplifier and through the tail well once cascodes with bodies on the tail were added. The cascode bodies were moved to their own sources and 20 fF placed on each preamplifier output, giving under 1 mV.
- **Operating point on the metastable state of the SR latch.** With CLK held low, the operating point put HIT and HITB at 0.87 to 0.90 V and the latch drew about 20 uA. A bistable latch always has a third DC solution, and ngspice's gmin stepping converged to it whatever the size skew and even with a `.nodeset` on HIT. The latch was skewed (MNL2 and MPL4 twice the width of their partners) so that it powers up with HIT low, and the channel benches set `.options gminsteps=0`, so that ngspice falls back to source stepping. That ramps the supplies like a power-up, and HIT settles at 0 V with the latch at its normal current.
- **Decisions at random within a few mV of the trip point.** In the discriminator bench the latch chose either way with 2 mV of overdrive, and trapezoidal integration at a 1 ns step left a false hysteresis of -7.5 mV between rising and falling ramps. Both came from the integration, not the circuit. Gear integration at a 0.1 ns step made every decision right, while the trapezoidal rule at 0.1 ns still got 24 of 32 wrong. The bench runs Gear with `trtol=1` at a 1 ns step, which gives the same trip point and decisions. The channel benches still use the defaults, so their decisions within a few mV of the threshold are not to be trusted.
- **Offset sigma of 6.4 mV.** Thirty mismatch samples at typical put the clocked trip point from -17.9 to +9.1 mV off VTH. The preamplifier's input pair (W = 8 um, L = 1 um) gave 5.4 mV of it, and the StrongARM inputs (W = 2 um, L = 0.3 um, on a preamplifier gain near 4) about 3.4 mV. The pair went to W = 16 um, L = 2 um (2.7 mV) and the StrongARM inputs to W = 4 um, L = 0.6 um (1.7 mV), which leaves 3.2 mV in total and at most 8.6 mV in the same 30 samples. The latch now draws about 2.8 uW more at 100 MHz. Its kickback spikes at SHOUT reach about 11 mV peak to peak through 20 kohm but decay within 2 ns, and 0.4 mV is left at the next clock edge. The larger pair loads SHOUT more. The shaper's loop peaking, taken as the stability bench takes it, moved from 0.57 to 0.61 dB at slow and from 0.08 to 0.22 dB at fast, and fell at typical and slow_cold.
- **Shaped pulses met a threshold 10 to 17% above VTH - VBL.** The preamplifier's pole sat at 9.2 MHz at typical and 6.8 MHz at slow, against a shaper band near 5 MHz. Its 456 kohm loads carried a 3 um MIM, the StrongARM gates (W = 4 um, L = 0.6 um) and the loads' own poly capacitance. The MIMs left PA and PB, the loads were shortened to 365 kohm and the StrongARM inputs cut to W = 1.5 um, L = 0.3 um. In a scratch deck of the discriminator and bias alone this puts the pole at 33 MHz at slow and 41 MHz at typical, with a gain of 3.0 to 3.7.
- **Trip point at -13.7 mV at fast with StrongARM inputs of W = 1 um, L = 0.3 um.** With inputs that small the minimum-size regeneration devices set the latch's offset, and three of the five samples at fast fell outside 10 mV at every level (slow_cold held at -7.9 mV). MNRA and MNRB went to W = 1 um, L = 0.3 um and the inputs to W = 1.5 um. Regeneration devices of L = 0.5 um did as well on the trip point but cost about 3.5 uW more clock power in the scratch deck, so they were not kept. The trip point's sigma at typical is now 5.3 mV over 30 samples at VBL + 1 ke (preamplifier 2.7 mV, latch 4.8 mV, against 3.2 mV in all before), and one of the 30 reads 15.2 mV, so the plan's 5 mV sigma is missed by a little. A larger latch input buys it back only with PA's bandwidth and kick.
- **Cascode gates on a tap of their own loads.** A gate taken from the middle of its own load costs no current, but it follows the kick on PA, and the kickback at SHOUT doubled. VCAS now comes from a 31 nA branch off IBD into an lvt diode (MNCS) with a PMOS gate capacitor, at 0.28 to 0.37 V over the corners.
- **Shaped 12 ke threshold 6.3% high at fast with a MIM on TAIL.** A 7 x 7 um MIM from TAIL to VDD cut the kickback at SHOUT from 11.6 to 3.8 mV peak to peak (scratch deck, typical), but TAIL must follow the pulse at the pair's common mode, and 1 uA into about 100 fF slews at 10 mV/ns against about 17 mV/ns on the rising edge of a 12 ke pulse at fast. The shaped-threshold bench read +6.3% at fast and 12 ke, against +3.5% with a 4 x 4 um MIM and +2.1% without. The MIM was removed. The kickback is lowered instead by narrowing the cascodes from W = 4 um to 1 um, because their drain junctions on their own wells carried the kick on PA into KA, and from there through the input pair's drain junctions into TAIL. The discriminator bench now prints the ripple at SHOUT through its 20 kohm: 5.5, 3.2, 8.5 and 2.6 mV peak to peak at typical, slow, fast and slow_cold, against 11.2, 6.7, 17.4 and 5.3 mV for the previous preamplifier in the same bench. That is still above the 1 mV of the plan.
- **Input pair in triode at fast with L = 1 um cascodes.** Cascodes of L = 1 um halved the kickback but raised KA to within 0.1 V of TAIL at fast with SHOUT at VBL, and the gain there fell to between 1.5 and 2.6. The cascodes stay at L = 0.5 um.
- **Shaped threshold 3.5% low at 1 ke at typical.** The bench set VTH from VBL at the deck's first operating point. ngspice puts VBL there 0.9 mV below where every later operating point and the transient put it, with tighter tolerances as well; with gmin at 1e-15 S both agree within 10 uV, so the solver's junction conductance at PG, the bias filter's node behind tens of Mohm, decides it. The bench now reads VBL in its first transient, as a tester reads the pin, and the row reads -0.2% at typical.
- **Shaped threshold 4.0% high at 1 ke at slow.** With VBL read in the run, the 1 ke threshold read +4.0% at slow, -2.1% at fast, -0.7% at slow_cold and -0.2% at typical. At slow a 1 ke pulse sampled at the latch's edges stays about 0.55 mV under its top, and the baseline holder held SHOUT 0.28 mV under VBL (see the holder's note under Shaper). With the holder's self-cascodes the row reads 0.2 to 2.6% over the corners.

## Bias

- **VFB ripple of -23 dB at 1 MHz.** The 1 pF of the reference source to VSS made the Vsg of the IREF diode follow supply ripple. The mirror gates now see the diode through a slow filter (ten long nfets into 3.4 pF to VDD), and VFB and VBL each pass an RC filter.
- **String current 25% low.** Only the geometry of the copy had been changed, so it no longer matched the diode. Every PMOS unit is now W = 8 um, L = 8 um.
- **No operating point at slow_cold.** BSIM4 stops with "Pclm < 0" for W = 0.42 um at L near 20 um at ss, for both nfet_01v8 and pfet_01v8. The filter devices went to W = 0.55 um.
- **Supply rejection of 17.8 dB at 10 kHz once the shaper held its reference at VBL.** VFB and VBL followed the supply for two reasons. The string copies' own output conductance left VFB at -26 dB at DC, and the filter of the mirror gates had its pole near 6 kHz, not below 1 kHz, because the ten MR devices sat at about 0.4 Mohm each with their gates on VDD. The reference pin's ripple (the source's 1 pF to VSS) therefore reached the copies and was amplified about 16 times by gm R. We tried, on the bias alone at typical:
  - a PMOS cascode on the string copies with its gate from a diode fed by NG, which found no current at the operating point, since NG itself comes from the filtered gate;
  - three MR devices and 16 capacitors, which only followed the reference pin's ripple (-30 dB at SHOUT at 10 kHz);
  - 100 and 200 kohm of source degeneration in the diode and the copies, which gained under 1 dB;
  - the MR gates driven from a copy on PG, which again found no current at the operating point.

  The string copies now have an lvt cascode (MPSC) with its gate on IREF, and the MR gates sit on RG, an NMOS diode above IREF fed by a copy of the unfiltered diode (MPG). Three MR devices near threshold and twelve capacitors give a pole near 400 Hz (about 10 Mohm each into 13 pF), and the bias contributes -45 dB at SHOUT at typical and -44 dB at slow.
- **No start-up within 1.5 ms with the new filter.** Near threshold the three MR devices pass only a few nA once PG is far from IREF, and the twelve capacitors had lifted PG with the supply ramp, so the ramped copy in the start-up bench had not settled at 1.5 ms at typical. A switch (MSU) now ties PG to IREF until NB is up. Released by a fast pull-down, it let go while the reference current was still ramping, which left 676.5 us at slow. SU now falls through about 20 nA onto 0.84 pF, and start-up reads 329 us at typical, 468 us at slow and 350 us at slow_cold.

## Injection DAC

- **Fast drop of 0.38 V when INJ fell.** The bottom plate shared its charge with the inner nodes of the stacked return devices. The enable now sits below a single narrow current-limiting device.
- **Fast 22 mV step when INJ fell.** The channel charge of the injection switch was dumped onto the bottom plate. The switch is now turned off slowly.
- **Return ramp of 0.45 us.** A mirror ratio of 8 was too fast for the 0.5 to 1 us window. The ratio is now 12 (about 8.3 nA).
- **INL of 2.8% and 8.7% in one mismatch sample at the slow corners.** Mismatch in a W = 0.42 um, L = 1 um return device left the ramp unfinished before the next code. The device is now L = 4 um, and the bench steps every 2 us.
- **Bottom plate held through 8 nA at rest.** The return device was the only path from BP to VSS in acquisition, so the wells of the injection switch carried supply ripple onto Cinj (-36 dB at SHOUT at 3 to 10 MHz). Tying the PMOS switch's well to VSEL gave -48 dB. A rest switch gave under -70 dB, and it is closed about 2.4 us after INJ falls (2.3 us at slow, where the return takes 1.2 us at code 63), so that it never shortens the current-limited return.

## Drawn core

- **Netlist without its subcircuits.** xschem could not find the csa and krummenacher symbols from the core's schematic, because the kit's xschemrc resets XSCHEM_LIBRARY_PATH after `--tcl` has run. The Makefile writes an rc file that sources the kit's, appends `xschem/` and sets `top_is_subckt`, which also gives a real `.subckt frontend` for LVS.
- **Node C shorted to VSS.** The kit's MIM generator brings its bottom plate up to metal4 along its right edge, even with `bconnect 0`, and the top-plate strip of Cc left eastward across it. The top plates now leave northward.
- **Pair dummies failed LVS.** A dummy with both diffusions on IN and its gate on TAIL is not dropped as a shorted device. Each dummy is tied wholly to the strip beside it.
- **MIM spacing (capm.11).** The Cc plates were 1 um apart and the IN via stack was 1.24 um from Cf. The plates are now 2 um apart and Cf was raised by 0.4 um.
- **Loop peaking of 1.05 dB once extracted.** Nearly all of it came from capacitance on TAIL, the pair's well and long stubs; on the schematic 10 fF more on TAIL adds about 1 dB. TAIL now runs on a short track just above the pair, with MP5 beside it, which takes TAIL from 11 to 7 fF and the worst case to 0.77 dB. About 3.2 fF of it is the pair's own well.
- **OUT at 40 fF.** A full-height spine gave OUT 8.7 fF to VFB and 3.9 fF to VDD. The load and its cascode moved into the row beside the input device and OUT joins on a short spine, which gives 18 fF.
- **Supply rejection of 24 to 26 dB once extracted.** The schematics gave 43 to 46 dB. The load gate VLOAD had 17.8 fF of wiring to the substrate and the cascode gate VCP 18.6 fF, against about 1.2 pF of MOS decoupling to VDD, so VLOAD stopped following VDD and the 10 uA load moved with the ripple. Deleting every wiring capacitor between signal nets still left 26 dB, so the coupling named first (VCN beside VDD) was not the cause. A first repair reordered the tracks, ran VLOAD on a left spine over a VDD well and on local interconnect tied to it, and doubled the VLOAD and VCP decoupling (M16 and M17 at 14 x 14 um, M10 at 8 x 8 um), which gave 32.5 dB at slow. The layout now runs every supply-referred track, spine and stub over an n-well tied to VDD with VDD rails beside it, and the ground-referred nets as their own group over plain substrate with VSS rails. Supply-referred terminals rise to the channel above and all others drop to the channel below, so no stub crosses a track of the other kind. VLOAD now has 1.75 fF to VSS, and supply rejection is 42.5 to 45.4 dB.
- **Fringe coupling reaches about 8 um in Magic's model.** A well just under the tracks left half of an exposed track's fringe on the substrate. The wells reach down over the devices below and close the gaps between the PMOS devices.
- **OUT shorted to X during that rework.** Rising stubs of row A and dropping stubs of row B crossed in the channel between them, and LVS caught it. The routing step now stops the build when stubs of two nets come within 0.37 um.
- **Charge amplifier peaking of 0.95 dB at slow, 30 fF, on the extracted core.** The schematic reads 0.46 dB. TAIL carries 3.3 fF to VSS, most of it the pair's own well, and about 3 fF to VFB, node C and IN, which puts a pole in the Krummenacher return near the frequency where its conductance equals the admittance of Cf. Capacitance from TAIL to OUT helps and capacitance to ground hurts. A 9 fF MIM from OUT to TAIL took the peaking to 0.41 dB, but it turned the pair into a faster small-signal return and cut the gain at slow by 8%, so it was removed. A Cf 20% larger gave only 0.09 dB. The row was then met with 0.05 dB to spare at slow, and the crossing at ss with res and cap low read 1.014 dB (see `runs/crossings`). The peak sits at 1.6 MHz, below the flat band, so it belongs to the return loop and not to the amplifier's own loop. A sweep of an OUT to TAIL capacitor added to the extracted netlist gave 0.79 dB at 3 fF and 0.64 dB at 5 fF at that crossing, and 3 fF moved the gain at slow_cold by only 0.2% (22.34 against 22.39 mV/ke), so the 9 fF of the first try was far more than needed. The core now holds CT, a 1.3 x 1.3 um MIM (about 4 fF) from OUT to TAIL between TAIL's own track and the channel of row A, with its top plate on TAIL. On the extraction the peaking reads 0.79 dB at that crossing and 0.67 dB at slow, and the core's own loop 0.50 dB.

- **Tail cascode 43 to 52 mV from triode at slow and slow_cold.** MP5's drain-source voltage is its own Vsg less the pair's, and the pair (one finger each, W = 0.42 um, L = 1 um) ran at a high current density for 4 nA. A first common-centroid pair with two fingers each at L = 1 um doubled its W/L and gave MP5 87 to 93 mV, but the larger gate and well on TAIL took the charge amplifier's peaking at ss with res and cap low to 1.03 dB. With fingers of L = 0.5 um the gate area and the well stay as they were, MP5 has 177 mV at slow and 184 mV at slow_cold (`make margins`), and the peaking at that crossing reads 0.83 dB.
- **The core's own supply at -27.5 dB at SHOUT near 30 MHz.** With the core alone on a rippled supply, OUT followed VDD through the drain of the PMOS cascode M4 in the VDD well and through M4's gate overlap to VCP, which is decoupled to VDD. M4 moved to its own well on Y, which gave -31 dB at typical and -28 dB at fast on the extraction: the well's own 3 to 4 fF to the substrate loads Y, and M4 must then take that current out of OUT. Smaller M4 devices cut both paths. W = 8 um, L = 0.5 um read -33 dB at slow, and W = 8 um, L = 1 um -31 dB at fast, because the extraction's wiring (about 0.45 fF from OUT to VCP and 0.65 fF to Y) shifts where the paths cancel. M4 is now W = 6 um, L = 0.75 um, and the core gives -33 dB at fast, -37 dB at typical, -38 dB at slow and -42 dB at slow_cold. Decoupling VCP to VSS instead of VDD, tried on the schematic, gave -11 dB.
- **Power of 60.2 uW with the comparator's clock drawn from VDD.** The power bench used to charge the clock pins from its own source. Through a kit clock buffer on VDD the channel drew 60.2 uW, of which the buffer and the clock pins take 2.7 uW and the sequencer's idle clock gate about 2 uW. The charge amplifier's reference went from 1 to 0.5 uA (five sink units in the bias block, a pin diode of half the width), which gave 59.8 uW.

- **Shaped 1 ke threshold 3.05% high at slow_cold with the clock buffer extracted.** The shaped-threshold bench drove CLKC from a kit clkbuf_1. Simulated from its extracted layout in place of its transistor netlist, the buffer moved the threshold that a 1 ke pulse meets at slow_cold from +0.23% to +3.05% (0.64 mV), against 3%. The latch's kick on PA and PB recovers through the 365 kohm loads, and what is left of it at the next decision follows the clock edge. The bench now drives CLKC through the comparator's own clock gate, an or2_1, as the channel does, and reads -0.70% there. A clock inverter at half width (MPCK) also gave -0.23%, and with the clocked tail MPST at half width -0.70% and 0.9 uW less, but either change left a few mismatch samples of the idle decks with no DC operating point (source stepping failed at typical and fast, and the transient fallback left the bias off), so the latch was not changed.

## Benches

- **Leakage shot noise missing from ENC.** The shot-noise resistor was written as 2k(temper + 273.15)/(q ileak). A value that names `temper` makes ngspice build a behavioural resistor, which is silent, so the resistor was absent from the per-source noise list and ENC read 123.6 e at typical instead of 125.4 e. The resistor is now a constant 51.7 Mohm (its value at 27 C) with tc1 = 1/300.15 K, which scales it with the absolute temperature, and the noise bench checks its own contribution against the CR-RC value.
- **Co-simulated sequencer dead after a first operating point.** With `op` and `alter` ahead of the transient, ngspice reported the d_cosim instance with 0 of its 14 inputs and 26 outputs, and BUSY never rose. A second analysis in the same run finds Icarus with no ports. The co-simulated benches hold VBL's operating point on a 1 kF bench capacitor behind 1 Mohm instead, which the transient's own operating point charges. A first version with 1e15 ohm and 1 nF read 0 V, because the node was too weakly tied to be solved.
- **Device probes void on the extracted core.** The baseline and compensation decks read MKa, MKb and MKc currents, which the extraction renumbers. The compensation current is now read back from node C through a DC sweep of node C against leakage in the same deck, and the device currents are a recorded run on the schematics (`make krummenacher-currents`).
- **Acquisition power of 64.13 uW with the kit cells extracted.** Every deck simulated the kit's logic cells from their transistor netlists, which carry no junction areas or wiring. Simulated from Magic's extraction of the kit's own layout, the power row read 64.13 uW at typical against 60 uW. Metered one by one in a copy of the power deck, the sequencer's clock gate (dlclkp_1) drew 1.44 uA with its clock stopped, the comparator's 3.92 uA and the clock buffer 2.61 uA, against 0.68, 2.72 and 1.51 uA from the transistor netlists. A latch-based gate clocks its own latch on every edge of CLK, open or not. Both gates are now OR gates, each stopped by a NOR of its enables, and a stopped clock is parked high. BUSY and STROBE are launched by a rising edge and settle while CLK is high, and START changes while CLK is low, so no pulse is cut short. The sequencer's SDC now asks BUSY and STROBE to settle within the high phase, which leaves 1.52 ns of setup slack at slow. In a scratch run at typical, START rising 0.25 to 0.4 ns before an edge of CLK gave the sequencer's clock a runt low pulse, so the datasheet asks START to change at least 1 ns before the edge. The power row then read 56.80 uW. Two cuts of static current were tried first in scratch runs and dropped. The charge amplifier's reference at four fifths (60.2 uW on its own) took ENC at slow from 122.4 to 125.0 e and the peaking time at slow to 57.3 ns. The shaper's pull-up at ten units (62.3 uW) bent the 20 ke pulse at fast to 3.19% nonlinearity.
- **Core loop bench biased at twice the current.** The frontend_loop deck still fed 1 uA into IBCSA, as the bias block did before its reference went to 0.5 uA, and loaded OUT with the R1 and C1 of an earlier shaper. With 0.5 uA and the shaper's R1 (two segments of 126 um) and C1 (8.22 um square), loop_stability reads 0.52 dB at slow in a `signoff sim` run, against 0.50 dB before.
- **Bisection on transistors lost its sequencer in a folder with capitals.** ngspice's sky130 compatibility mode lowers the case of d_cosim's sim_args, so a repository path with capitals left the co-simulated sequencer with no ports and DONE never rose. The model bench now copies the compiled sequencer beside its decks, as signoff does for the plain decks.

## Sequencer and model

- **Extra clock edges in the co-simulated sequencer.** The input bridge had thresholds at 30% and 70% of VDD and reported x in between. Icarus counts 0 to x to 1 as two rising edges, so wherever a time point landed on a clock edge the sequencer counted an extra cycle. In a small deck INJ rose 300 ns early and the bisection read code 63 for 16, and in the whole channel at slow DONE rose at 10.4 us in place of about 18.2 us. The count benches still passed, because their counts came out right. The bridge now has one threshold at half of VDD, and the model bench compares the length from BUSY to DONE with the model's.
- **Model peak 9% low with OUT read plainly.** The model's Krummenacher return starts when the charge lands, while the drawn core's return starts late and the shaper's amplifier adds a third pole of about 10 ns. The charge gain and rise of the model are therefore fitted to OUT as the fitted shaper sees it, from the 1 and 20 ke pulses of the frontend block run, and the third pole is folded into the rise. The model then reads 0.7% to 1.3% above the transistors at 10 ke.
- **Model one code low in the bisection.** With the comparator's static trip point (about 0.4 mV) as its offset, the model came out one code low at typical and slow. A shaped pulse must overdrive the comparator by 13 to 17 mV before it trips (preamplifier lag and kickback), and the model bench now measures that overdrive with shaped pulses and uses it as the offset.
- **Sequencer step too short for code 63 at slow.** With the release ramp from cycle 150 of a 300-cycle step, OUT and SHOUT took 3.19 us at slow and 3.10 us at slow_cold to settle within 5 mV after an injection at code 63 (38 ke there), and SHOUT still sat 8.5 mV high when the next step injected, about 0.6 of a code. The ramp now starts at cycle 125, just after the last decision is sampled, and a step is 330 cycles. The model bench at slow reads 2.86 us and 1.4 mV. The channel and count_high decks were retimed for the longer step.
- **Compensation table out of order at fast.** The DC sweep of node C against leakage starts from the operating point at 1 nA, and its first point landed about 0.15 mV above the curve at fast, so the table that turns node C back into a current was not monotonic and the compensation row went unmeasured. A tighter tolerance did not move that point. A short sweep now runs first, which brings the solver onto the curve.
- **Threshold offset of -598 e at slow.** Adding CT to the core changed the order of the mismatch draws, and sample 4 at slow read -598 e against the 500 e bound (the earlier draws read 482 e at worst). SHOUT's baseline sat 8.3 mV under VBL in that sample, because the shaper amplifier's input offset reaches SHOUT at unity DC gain, and the preamplifier added 4.7 mV. Over 100 samples at slow the shaper amplifier gave 4.7 mV sigma and the preamplifier 2.8 mV. The kit's matching constant for the lvt PMOS is 10.9 mV um a device, so the 20 x 1 um input pair alone is about 3.4 mV, and the degenerated lvt mirror adds about 3.6 mV. Three repairs inside the amplifier were run at slow and failed on its loop bandwidth, because the input pair's capacitance on VG lowers the feedback factor and the mirror's capacitance and resistance add a pole:
  - input pair 40 x 2 um: shaper_stability 7.3 dB, and 12.2 dB with the mirror at 4 x 1 um and its degeneration resistors doubled in area (offset then 137 e sigma);
  - input pair 40 x 1 um with a standard-Vt mirror: 4.4 dB, and 3.8 and 3.7 dB with the Miller capacitor at 75% and 59% of its area, which raised ENC at slow to 141 and 151 e;
  - degeneration raised from 64 k to 128 k or 160 k: 1.4 and 2.2 dB, with the baseline 2.6 and 4.5 mV low on average.
  A standard-Vt input pair (5.9 mV um) gave 4.1 mV over 30 samples and needs about 0.47 V more above VBL, which by the operating point at slow would leave the tail source about 0.2 V at 1.62 V, and less when cold. A preamplifier pair of twice the area gave 2.0 mV in place of 2.8 mV, but 0.87 dB of shaper peaking at slow and 219 e sigma in all. The shaper now holds a baseline holder: a slow transconductor compares SHOUT, low-passed at about 3 us, with VBL, and sets the fast amplifier's reference VR on a 2 pF capacitor, so the fast amplifier's offset no longer reaches the threshold. Its own pair and mirror are large, since nothing fast passes them. The offset over 30 samples now reads -196 to 206 e at slow and at most 235 e at slow_cold, with shaper peaking at slow 0.48 dB (0.43 dB before) and ENC unchanged.
- **First baseline holder through VG.** The first holder fed its correction into the virtual ground VG through a 4 Mohm resistor. The resistor's substrate capacitance on VG took shaper peaking at slow to 1.10 dB, and the threshold bench found a wrong operating point in some samples, with SHOUT hundreds of mV from VBL. The holder now drives VR, the fast amplifier's non-inverting reference, which is a gate on its own capacitor, so nothing is added at VG or SHOUT but the input resistor of the low-pass.
- **No model for the holder's tail at L = 25 um.** ngspice found no model bin for a pfet_01v8 of W = 1, L = 25 um. The tail is W = 0.84, L = 20 um, nearly the same W/L.
- **Injected-charge deviation of 1.13% at slow_cold.** The injection bench was shortened from 2 to 1.5 us a code to save CPU time, and the worst deviation over the five mismatch samples rose from 0.19% to 1.13% (slow_cold, sample 5), which points to a return ramp that does not end within 1.5 us in that sample. The time was found elsewhere (see CI time below), and the bench is back at 2 us a code.
- **CI over 30 minutes.** The whole run took 37.5 min on 8 cores, and its runs added up to about 15,700 s. ngspice lowers its truncation tolerance trtol from 7 to 1 in any circuit with an XSPICE device, so the co-simulated decks (channel, the model's bisection, count_high, power) took about 1.6 times the time points of the same circuit at the default, 35,635 against 22,798 on a 5 us cut of the channel deck at typical. The channel configuration now sets xtrtol to 7, and the co-simulated decks choose the KLU solver. On that cut, run side by side, the deck took 224 s as it was, 160 s with xtrtol, 147 s with KLU and 122 s with both, and the whole channel deck at typical printed the same counts and the 10 ke crossing within 0.1 ns.
- **CI over 30 minutes with the new benches.** The first whole run with the loaded-supply bench, the shaped-threshold bench, the overload bench and the second bisection on transistors took 40.6 minutes on 8 cores (commit a9671fc), with 2,215 s in the channel's rows. Each bisection on transistors takes about 460 CPU seconds, and there are now eight. signoff starts the benches of the locked rows in the order of those rows and the project's own after them, so the loaded-supply bench, the longest of the project's, started last. Moving the loaded-supply rows to the head of the project rows and taking the start-up bench to steps of up to 1 us (474.9 against 470.8 us at slow, about a tenth of the CPU time) gave 33.9 minutes (commit 23f91ea). Listing the longest benches first in the configuration changed nothing, since the order follows the rows. The return current is now read from the frontend's run alone (64 s against 189 s, the same 4.32 nA), which also shortens the planted fault that it catches, the compensation bench's table of node C against leakage takes 0.04 nA steps (0.0399% at slow as before, in 195 s against 345 s), and the linearity bench takes steps of up to 1 ns. Steps of up to 4 ns in the bisection deck saved only 8% and were not kept. The whole run then took 32.2 minutes (commit 17ee45d), 1,847 s in the channel's rows and 67 s in the planted faults. The rows' own CPU time now sets it: the eight bisections on transistors take 511 to 555 CPU s each in that run, the loaded-supply bench 337 to 542 s a run and the channel bench about 500 s a corner, and none of them can be shortened without dropping a corner or a check, so the 30 minutes are still missed by 2.2 minutes and stand in `signoff/pending`.
- **Baseline holder left at a rail under KLU.** The first whole run with KLU took 22.7 min, but in four mismatch runs the operating point after a change of VTH or leakage failed source stepping, and ngspice's transient fallback left the holder's slow integrator at a rail in one of them (threshold -31,688 e at slow_cold, sample 6). The same deck found the right point with the default solver, or with a nodeset on the holder's nodes. The benches now start VR and VF near VBL. A whole run on the default solver with those nodesets had no transient fallback up to the point where it was stopped, at 29 min with three of its four model benches still running. A whole run with KLU for every deck and the nodesets still left one baseline sample at a rail (873 mV at typical, sample 18). KLU now stays in the co-simulated decks, where the time goes, and the DC decks use the default solver.
- **Planted VBL fault no longer caught.** With the baseline holder the fast amplifier's reference is VR, held on 2 pF, so the fault that decouples VBL to VDD reaches SHOUT only through the holder's 25 kHz loop and through OUT. Supply rejection at 1 MHz then reads 30.2 dB at slow, 31.0 dB at slow_cold, 31.3 dB at typical and 32.4 dB at fast, inside the 30 dB row. The fault stays planted and is listed as a miss. The holder has its own planted fault (its input pair with the gates swapped), which the same row catches.
