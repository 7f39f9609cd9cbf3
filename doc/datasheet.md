# consort-charge datasheet

consort-charge reads one pixel of a pixelated X-ray sensor in SKY130. The sensor delivers holes, so a hit is a positive charge of 1 to 20 ke into IN from a detector of about 30 fF that also leaks up to 5 nA into the same node. A cascoded NMOS charge amplifier integrates the charge on a 10 fF MIM capacitor. A Krummenacher network returns its output to baseline at a constant current IK of about 4 nA and sinks the detector leakage through a slow loop, so the leakage never reaches the feedback path. A CR-RC shaper with gain turns the amplifier's step into a unipolar pulse that peaks near 45 ns, and a latched comparator clocked at 100 MHz compares it with the threshold pin VTH. A slow baseline holder inside the shaper keeps the mean of SHOUT at VBL, so the offset of the shaper's fast amplifier does not move the threshold.

For production test a 6-bit resistor-string DAC sets the height of a step on a 5 fF MIM injection capacitor, and a SystemVerilog sequencer fires injections, counts hits and bisects the DAC code to the 50% point of the hit curve. The charge amplifier and the Krummenacher network are drawn as one core cell, `frontend`, and every figure of the channel below comes from its extracted netlist unless the table says otherwise.

## Block diagram

```
 VDAC  CODE[5:0] INJ DAC_ON
   |       |      |    |
 +-----------------------+  Cinj 5 fF
 |    injection_dac      |-----------+
 +-----------------------+           |
                                     v
 detector (30 fF, leakage) -------- IN ---+---[ csa ]--- OUT ---[ shaper ]--- SHOUT ---[ discriminator ]--- HIT
                                     |    |   Cf 10 fF  |          |           VTH ---^     CLKC ---^
                                     |    +-[ krummenacher ]-+     +--- VBL (pin, threshold reference)
 IREF --[ bias ]-- bias currents, VFB and VBL to every block
 CLK RST_N START MODE CODE_IN[5:0] NPULSE[2:0] --[ test_sequencer + kit clock gates ]-- CODE INJ DAC_ON CLKC
                                                 HIT --> COUNT[7:0] RESULT[5:0] NOHIT DONE BUSY
```

The drawn core is shown below (`make doc/frontend_layout.png`). It holds the charge amplifier, the Krummenacher network with its 2 pF loop capacitor, and CT, a 4 fF MIM from OUT to TAIL that damps the return loop. It covers 13,432 um2 (the figure frontend.area_um2 of `signoff/frontend.toml`). The shaper, the discriminator, the injection DAC and the bias block are not drawn yet.

![Drawn core](frontend_layout.png)

## Pins

The pins are those of `channel_cosim`, the channel with its sequencer.

| Pin | Direction | Function |
|---|---|---|
| IN | analog in | detector input, virtual ground near 0.6 V |
| OUT | analog out | charge amplifier output, baseline VFB near 0.8 V, falls on a hit (its charge gain as the shaper sees it is in the model table below) |
| SHOUT | analog out | shaper output, baseline VBL, rises by about 27 mV/ke at typical |
| VTH | analog in | threshold, a static level above VBL |
| VBL | analog out | baseline reference (0.45 V from IREF), the tester sets VTH from it |
| HIT | digital out | latched comparator decision, updated on every comparator clock |
| IREF | current in | 1 uA reference, sunk to VSS by the tester, applied with the supply ramp |
| VDAC | analog in | DAC top voltage, 1.0 V |
| CLK | digital in | 100 MHz clock for the comparator and the sequencer |
| RST_N | digital in | asynchronous reset of the sequencer, active low |
| START | digital in | starts a test sequence while high; changes while CLK is low, at least 1 ns before its rising edge |
| MODE | digital in | 0 count mode, 1 bisect mode |
| CODE_IN[5:0] | digital in | DAC code of count mode |
| NPULSE[2:0] | digital in | count mode fires 2^NPULSE pulses |
| COUNT[7:0] | digital out | hits counted in count mode |
| RESULT[5:0] | digital out | first code that hits, bisect mode |
| NOHIT | digital out | bisect mode found no hit at code 63 |
| DONE | digital out | sequence finished; stays high, with COUNT, RESULT and NOHIT, until the first clock edge after the next START, so wait for BUSY high before polling DONE |
| BUSY | digital out | a sequence is running, opens the sequencer's clock gate |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Detector capacitance | 30 fF nominal, 0 to 60 fF characterised |
| Detector leakage | 0 to 5 nA, positive into IN |
| Signal charge | 1 to 20 ke of holes |
| IREF | 1 uA, applied with the supply ramp, with 100 Mohm and 1 pF beside the source in every bench |
| VDAC | 1.0 V |
| CLK | 100 MHz, high for half the period, 100 ps edges through 50 ohm |

IREF must come up with the supply. The bias block's start-up switch acts only while the supply ramps, so if IREF is interrupted while VDD stays up, or is applied to a channel that is already powered, the filter node of the mirror gates slews through its MOS resistors alone, and the bias takes longer than the start-up row to settle.

The corners of sign-off are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 70 C, res and cap high), fast (ff, 1.98 V, 0 C, res and cap low) and slow_cold (ss, 1.62 V, 0 C, res and cap high). The baseline rows run every corner at 70 C.

## Normal operation

In acquisition mode START is low, the sequencer's clock is stopped by its gate, the DAC string is off and the comparator is clocked at 100 MHz. A hit moves OUT down by Q/Cf within a few ns. The Krummenacher pair returns it exponentially while OUT stays inside the pair's linear range, and as a constant-current ramp at IK beyond it. The shaper differentiates that ramp, so SHOUT falls 75 to 80 mV below its baseline for as long as the return lasts (about 1 us after 20 ke). A second hit inside that time rides on the undershoot and reads low. The curves below are `make pulses` (`runs/pulses/result.txt`, commit a9671fc, extracted core, the other blocks as schematics) at the four corners. A 5 ke hit 0.4 us after 20 ke peaks at 36% to 55% of a lone 5 ke hit, measured from the baseline.

![Shaper output at 1, 5 and 20 ke, and 5 ke during the return from 20 ke](plots/shaper_pulses.png)

| Corner | 1 ke | 5 ke | 20 ke | Undershoot after 20 ke | Its length | 5 ke 0.4 us after 20 ke |
|---|---|---|---|---|---|---|
| typical | 26.4 mV | 133.5 mV | 550 mV | -79.2 mV | 0.86 us | 61.3 mV |
| slow | 22.6 mV | 114.1 mV | 471 mV | -80.5 mV | 0.98 us | 40.8 mV |
| fast | 30.5 mV | 154.2 mV | 645 mV | -74.8 mV | 0.77 us | 84.4 mV |
| slow_cold | 22.7 mV | 114.6 mV | 473 mV | -75.9 mV | 0.97 us | 45.4 mV |

## Overload

A hit far beyond 20 ke saturates the charge amplifier. SHOUT sits at its rail for about 100 ns, comes back near its baseline while OUT is saturated, and then falls about 80 mV below it for as long as the constant-current return lasts (about 3.5 us after 100 ke at typical). The baseline holder would integrate both lobes and move VR by several mV, so its input is held open while OUT is overloaded:

- MHP, an lvt PMOS with its source on VBL and its gate on OUT, conducts once OUT falls about 0.35 V below VBL. A 20 ke hit never takes OUT there at any corner, while 30 ke does at fast and not at slow.
- MHF compares SHOUT with OUT and acts within the first tens of ns at slow_cold, where the path through MHP is slow.
- An inverter then opens MHS, which parts VF (CF, 2 pF) from RF. VF keeps its value, so the holder holds VR where it was.
- Once OUT is back above the threshold, MHU recharges CHD and closes MHS a few us later, after SHOUT has settled.
- RF is 560 kohm, then CRA (400 fF), then 240 kohm, so the edge of SHOUT reaches CF only after MHS has opened.

No current flows in the hold at rest. The recorded run `make overload` (`runs/overload/result.txt`, commit a9671fc, extracted core, the other blocks as schematics) gives SHOUT against its value before a 100 ke hit, and the peak of a 5 ke hit 2 us after it against a lone 5 ke hit, both from SHOUT's value before the first hit. The row overload_baseline holds the value 10 us after the hit at every corner.

![Recovery from 100 ke at the four corners](plots/overload.png)

| Corner | 2.9 us after | 5 us after | 10 us after | 15 us after | 5 ke 2 us after 100 ke | 5 ke alone |
|---|---|---|---|---|---|---|
| typical | -92.0 mV | -0.21 mV | -0.17 mV | -0.11 mV | 36.1 mV | 133.5 mV |
| slow | -93.7 mV | -0.39 mV | -0.22 mV | -0.15 mV | 29.4 mV | 114.4 mV |
| fast | -89.2 mV | -0.21 mV | -0.23 mV | -0.11 mV | 29.6 mV | 153.8 mV |
| slow_cold | -88.2 mV | -0.65 mV | -0.81 mV | -0.54 mV | 35.5 mV | 114.7 mV |

The values at 2.9 us and the low second hit belong to the charge amplifier's return, not to the holder. The 5 ke hit lands on an undershoot of 38 to 92 mV and rides on it with its full height, so it still reads low against a static threshold until about 4 us after a 100 ke hit. With the first holder the baseline was still 2.2 to 3.5 mV high 10 us after the hit. The largest error left is at slow_cold, where the edge of SHOUT reaches CF before the switch has fully opened, and the charge that MHP draws from VBL at the hit moves VBL by about 1.5 mV for a few us.

## Results

Every figure below comes from one run of `.ci/run` (`make check`) on a clean clone of commit 94c69c1, with an empty HOME, signoff 1.6c (`spec/values.csv` of `signoff/channel.toml`). The charge amplifier and the Krummenacher network are the extracted core in every deck that holds them, the shaper, discriminator, injection DAC and bias block are schematics with junction areas and estimated wire loads, and the kit's logic cells come from Magic's extraction of the kit's own layout. signoff labels every row of this kind of configuration "on the schematic", while its notes of the same run list the frontend as extracted. Mismatch rows give the range over their samples. Power is specified at typical only, and the project's rows sit at the corners their reasons give.

| Row | Limit | typical | slow | fast | slow_cold |
|---|---|---|---|---|---|
| ENC at 30 fF, 1 nA, with shot noise (estimate) | at most 200 e | 108.7 e | 122.4 e | 98.4 e | 109.3 e |
| Gain at the shaper peak | 20 to 35 mV/ke | 27.52 mV/ke | 23.55 mV/ke | 32.18 mV/ke | 23.66 mV/ke |
| Peak nonlinearity, 1 to 20 ke | at most 3% | 0.38% | 0.44% | 0.98% | 0.42% |
| Baseline shift, 0 to 5 nA at 70 C | at most 10 mV | 2.07 mV | 1.42 mV | 2.94 mV | 1.42 mV |
| Supply rejection at 1 MHz | at least 30 dB | 44.5 dB | 36.4 dB | 46.4 dB | 38.8 dB |
| Injected charge, deviation from its line, 5 mismatch samples | at most 2% of full scale | 0.04 to 0.07% | 0.05 to 0.07% | 0.06 to 0.09% | 0.13 to 0.26% |
| Smallest DAC step, 5 mismatch samples | at least 1 e | 472 to 479 e | 591 to 597 e | 351 to 368 e | 553 to 589 e |
| Charge at code 63, 5 mismatch samples | at least 20,000 e | 30,427 to 30,666 e | 38,112 to 38,392 e | 23,923 to 24,126 e | 38,093 to 38,377 e |
| Acquisition power | at most 60 uW | 56.80 uW |  |  |  |
| Whole channel with its sequencer, wrong or missing hits | 0 | 0 | 0 | 0 | 0 |
| Charge amplifier peaking, Cdet 0 and 30 fF | at most 1 dB | 0.39 to 0.57 dB | 0.43 to 0.61 dB | 0.31 to 0.47 dB | 0.36 to 0.51 dB |
| Shaper amplifier peaking | at most 1 dB | 0.07 dB | 0.58 dB | 0.01 dB | 0.41 dB |
| Compensation current overshoot, 1 to 3 nA step | at most 10% | 0.006% | 0.040% | 0.001% | 0.013% |
| Start-up from a 20 us supply ramp | at most 1000 us | 331 us | 475 us | 279 us | 348 us |
| Model against transistors, shaper peak at 10 ke | at most 5% | 1.63% | 1.34% | 1.62% | 1.98% |
| Bisection on transistors against the model, 5 ke | at most 1 code | 0 codes | 0 codes | 0 codes | 0 codes |
| Supply rejection, 1 kHz to 100 MHz (project) | at least 30 dB | 34.2 dB | 32.1 dB | 34.6 dB | 33.7 dB |
| False hits on the loaded pixel supply, 1 ke threshold (project) | 0 | 0 | 0 | 0 | 0 |
| Count at about 1.2 ke on the loaded pixel supply, errors (project) | 0 | 0 | 0 | 0 | 0 |
| Threshold met by shaped pulses at 1 and 12 ke (project) | within 3% | 0.23 to 1.17% | 0.70 to 1.17% | 0.23 to 2.11% | -0.70 to 0.70% |
| Bisection on transistors against the model, 2 ke (project) | at most 1 code | 0 codes | 0 codes | 0 codes | 0 codes |
| Baseline 10 us after 100 ke (project) | within 2 mV | -0.19 mV | -0.30 mV | -0.24 mV | -0.90 mV |
| Count of 20 ke pulses at a 1 ke threshold (project) | 0 errors |  | 0 |  |  |
| Leakage shot noise over its CR-RC value (project) | 0.9 to 1.1 | 0.924 | 0.923 | 0.916 | 0.927 |
| Peaking time at 1 ke (project) | 31.5 to 58.5 ns | 45.1 ns | 56.3 ns | 36.3 ns | 53.3 ns |
| Baseline shift, 30 mismatch samples (project) | at most 10 mV | 1.78 to 2.47 mV | 0.90 to 1.74 mV | 2.55 to 3.54 mV | 0.90 to 1.74 mV |
| Discriminator trip point, 5 samples (project) | within 10 mV |  |  | -2.23 to 6.27 mV | -1.89 to 4.10 mV |
| Discriminator decisions at 2 mV, 5 samples (project) | 0 errors |  |  | 0 | 0 |
| Threshold seen by a hit, 30 mismatch samples (project) | within 500 e | -179 to 217 e | -223 to 242 e | -145 to 197 e | -210 to 256 e |
| Return current IK from the model bench (project) | 3.2 to 4.8 nA | 4.32 nA |  |  |  |
| ENC, stretch | at most 130 e | 108.7 e | 122.4 e | 98.4 e | 109.3 e |
| Return to baseline after 20 ke, stretch | at most 1 us | 1.14 us | 1.36 us | 1.29 us | 1.33 us |

The routed sequencer (`flow/run.sh` in the same run) has 1.52 ns of setup slack at the slow Liberty corner, where BUSY and STROBE must settle within the high phase of CLK, and 0.20 ns of hold slack at the fast one, both with a 5% derate, and no routing DRC or antenna violation. The sequencer testbench reports 0 failures and the reset test 0 unknown or wrong outputs. Five faults are planted, and each is caught in that run by the row it is aimed at: VBL's filter returned to VDD (supply rejection over the band), the baseline holder's input pair with its gates swapped (supply rejection at 1 MHz), a short IK stack in the bias block (the return current), the Krummenacher pair's well drawn on VDD (LVS of the core) and NOHIT taken from the last code tried (the sequencer testbench).

## Power

`make power-blocks` (`runs/power_blocks/result.txt`, commit 94c69c1) runs the acquisition-mode power deck at typical with each block on its own metered supply, with the extracted core, the other blocks as schematics and the kit's logic cells extracted from their own layout. The sequencer's clock reaches the channel through a kit clock buffer on VDD, as in the power bench, so the charge of every clock pin is counted. The whole channel draws 56.8 uW against 60 uW.

The sequencer's and the comparator's clocks each pass an OR gate that a NOR of its enables stops, and a stopped clock is parked high, where the comparator holds its last decision with no static current. BUSY and STROBE are launched by a rising edge of CLK and settle while it is high, and START changes while it is low, so neither gate cuts a pulse short. A latch-based clock gate clocks its own latch on every edge of CLK, open or not, and with their layout capacitance the two that the channel had drew enough to take it to 64.1 uW (the power deck on commit 2f3534c, extracted core, the other blocks as schematics).

| Block | Power at typical |
|---|---|
| frontend (charge amplifier and Krummenacher network) | 19.6 uW |
| shaper, with its baseline holder | 15.5 uW |
| discriminator, clocked at 100 MHz | 9.9 uW |
| clock buffer, clock gates, interface cells and the HIT receiver | 6.9 uW |
| bias | 4.5 uW |
| injection DAC, string off | 0.4 uW |
| total | 56.8 uW |

The routed sequencer leaks about 1.7 nW with its clock stopped (`flow/run.sh`, leakage from the typical Liberty).

## Supply rejection

Supply ripple reaches SHOUT in two bands. Below the baseline holder's 25 kHz loop SHOUT follows VBL, so the references must not follow the supply, and above about 1 MHz each block's own supply couples in through well and gate capacitance where the shaper has little loop gain left. The bias block feeds the string that makes VFB and VBL through lvt cascodes, and the mirror gates see the reference diode through three MOS resistors whose gate follows IREF plus a threshold, into twelve MOS capacitors to VDD (a pole near 400 Hz). A start-up switch ties the gates to the diode until the copies run. In the shaper, the output stage's pull-up MPL and its cascode MOC share a gate, IBL, that is filtered from the bias line and decoupled to VDD, so MPL keeps its drain-source voltage and its current while VDD moves, and it sits about 0.34 V over its saturation voltage at slow and slow_cold (`make margins`, `runs/margins/result.txt`). The tail source reaches TAIL through a cascode whose source is held to VSS. The injection capacitor's bottom plate is held to VSS through a switch at rest, closed about 2.4 us after INJ falls, so the current-limited return (at most 1.2 us) is untouched.

`make psrr-band` (`runs/psrr_band/result.txt`, commit 82b4e19) records the sweep of SHOUT, VBL and VFB from 1 kHz to 100 MHz at typical and slow, with the extracted core. The fast and slow_cold figures come from `signoff sim` of the same bench on the same commit.

![Supply rejection of SHOUT, VBL and VFB](plots/psrr_band.png)

| Corner | SHOUT at 1 MHz | SHOUT, worst | At | VBL, worst | VFB, worst |
|---|---|---|---|---|---|
| typical | 44.5 dB | 34.2 dB | 100 MHz | 45.3 dB | 40.3 dB |
| slow | 36.4 dB | 32.1 dB | 32 MHz | 44.6 dB | 39.7 dB |
| fast | 46.4 dB | 34.6 dB | 100 MHz | 45.8 dB | 40.8 dB |
| slow_cold | 38.8 dB | 33.7 dB | 100 MHz | 43.8 dB | 38.8 dB |

We split VDD per block as `build/variants/channel.spice` does and rippled one block's supply at a time in a copy of the deck (not a make target). The worst over the sweep for each block, on the same commit:

| Block | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| frontend (drawn core) | -38.0 dB | -34.9 dB | -34.2 dB | -42.4 dB |
| discriminator | -39.9 dB | -39.3 dB | -40.4 dB | -39.0 dB |
| shaper | -41.3 dB | -40.2 dB | -42.3 dB | -41.0 dB |
| bias | -45.3 dB | -44.1 dB | -45.8 dB | -43.8 dB |
| injection DAC, at rest | -71.3 dB | -69.6 dB | -72.0 dB | -70.8 dB |
| whole channel | -34.2 dB | -32.1 dB | -34.6 dB | -33.7 dB |

With the pull-up's cascode gate on VFB, as before, the shaper alone gave -23.6 dB at 40 MHz at slow_cold: VFB plus MOC's Vsg left MPL 0.11 V from VDD, in triode (the failure notes, under Shaper, record the arrangements tried). The planted fault bias_vbl_filter_to_vdd, VBL's filter returned to VDD, reads 3.2 to 5.9 dB over the band in the run of commit 94c69c1, so the band row catches it.

## The shared supply under load

The charge amplifier shares its supply with clocked logic. The bench `supply_loaded` feeds VDD through one pixel's share of a 64 x 64 array at 120 um pitch, every pixel drawing the same current at once as in a production test. The far pixel sees 20 ohm of its share of the met4 and met5 mesh and 10 ohm and 100 nH of its share of 40 bond wires and their package, and 15 pF of MIM decoupling over the routed sequencer (2 fF/um2 over its 7,500 um2 core) behind 2 ohm. The comparator's clock passes a kit clock buffer on that supply, and the routed sequencer's switching current is drawn from it as a seeded current waveform sized from the flow's count-mode power (`tools/supply_load.py`, made from `runs/flow/result.txt`). The bench runs two count-mode sequences of one pulse at a 1 ke threshold, code 0 and then code 3 (about 1.2 ke). The figures below come from the run of commit 94c69c1, with the extracted core, the other blocks as schematics and the kit's cells extracted. SHOUT moved and its mean shift are read against its value before the first sequence, while that sequence runs and before its injection.

| Corner | Supply droop | Supply ripple, peak to peak | SHOUT moved, largest | SHOUT mean shift | False hits | Hits at 1.2 ke |
|---|---|---|---|---|---|---|
| typical | 143 mV | 221 mV | 3.24 mV | 0.02 mV | 0 | 1 of 1 |
| slow | 142 mV | 220 mV | 3.78 mV | 0.02 mV | 0 | 1 of 1 |
| fast | 144 mV | 220 mV | 3.14 mV | 0.02 mV | 0 | 1 of 1 |
| slow_cold | 142 mV | 218 mV | 3.44 mV | 0.07 mV | 0 | 1 of 1 |
| typical, ideal supply | 8 mV | 8 mV | 0.25 mV | 0.00 mV | 0 | 1 of 1 |

## The threshold that shaped pulses meet

The comparator samples SHOUT at each rising edge of its 100 MHz clock through a preamplifier whose pole sits near 33 MHz at slow. A shaped pulse must therefore exceed VTH at a sampling instant, after the preamplifier's lag, and the baseline holder leaves SHOUT within about 0.5 mV of VBL. The bench `threshold_shaped` holds the clock low for a first run that gives the corner's gain and VBL, sets VTH to VBL plus the height of a pulse of the set charge, as a tester sets a static level, and then bisects the charge that hits in seven steps between 0.7 and 1.3 times the set charge, with the clock running through the comparator's own clock gate, the charge landing 1.25 ns after a clock edge as an injection does, and no mismatch. The project row holds the error within 3% at 1 and 12 ke at every corner. In the run of commit 94c69c1, with the extracted core and the other blocks as schematics:

| Corner | Gain | 1 ke: threshold met | error | 12 ke: threshold met | error |
|---|---|---|---|---|---|
| typical | 26.40 mV/ke | 1,002 e | +0.23% | 12,141 e | +1.17% |
| slow | 22.56 mV/ke | 1,012 e | +1.17% | 12,084 e | +0.70% |
| fast | 30.49 mV/ke | 1,002 e | +0.23% | 12,253 e | +2.11% |
| slow_cold | 22.66 mV/ke | 993 e | -0.70% | 12,084 e | +0.70% |

The 1 ke threshold at slow_cold follows the edge of the comparator's clock. Driven from a kit clkbuf_1 extracted from its layout it read +3.05%, 0.64 mV at SHOUT (a `signoff sim` run of the bench as it stood before commit 94c69c1, on the circuit of that commit, extracted core and the other blocks as schematics), because what is left of the latch's kick on the preamplifier's outputs at the next decision depends on that edge.

The model bench fits the comparator as a gain and an offset on VTH from the overdrive that shaped pulses need at 1 and 12 ke, and bisects on transistors at 2 ke, a threshold that the fit did not use, against the model's code.

## Noise

ENC is an estimate from ngspice's `.noise` through the shaper, with the leakage's shot noise as a resistor that gives 2qI. ngspice has no periodic noise analysis, and the comparator's clocked noise is not in it. `make enc-cdet` (`runs/enc_cdet/result.txt`, commit 93c3920, not run again since) sweeps the detector capacitance on the extracted core. ENC moves only about 0.23 e/fF, because the series noise of the input device is small beside the parallel noise of the Krummenacher sink MKc and the shaper.

![ENC against detector capacitance](plots/enc_cdet.png)

`make noise-budget` (`runs/noise_budget/result.txt`, commit 23f91ea) lists the output noise by device on the schematics, where the devices keep their names. The baseline holder's devices are listed whatever their share. Both segments of its filter resistor RF make thermal noise, and the holder as a whole carries about 0.2% of the output noise power.

![Noise budget by device](plots/noise_budget.png)

## Injection DAC

`make dac-codes` (`runs/dac/result.txt`) runs the injection bench (the DAC's schematic alone, into a held virtual ground) with nominal devices at every corner. The charge per code follows the MIM and resistor corners, so the absolute scale is calibrated on the tester. The steps stay within a few percent of their mean, and the worst nonlinearity of the four runs is 0.14% of full scale (slow_cold). The rows of the specification judge the DAC under mismatch, in the results above.

![Injected charge and step size against code](plots/dac_codes.png)

## Model and S-curves

The model (`model/channel_model.sv`) follows the channel's equations. The charge amplifier steps by Q times its charge gain, the Krummenacher pair returns the charge at IK tanh(V/Vlin), which is exponential inside the pair's linear range and a constant-current ramp beyond it, and a slow loop takes up the leakage. A CR-RC stage with gain follows, then a comparator latched on the comparator clock with its offset. The DAC is a fitted line of charge per code. The noise is one normal draw per pulse sized from the ENC of `.noise`, so every S-curve width below is an estimate.

The model bench (`tools/model_bench.py`) takes every parameter from block runs at the corner with their real loads: the extracted frontend with the shaper on OUT, the shaper driven from it, the discriminator with shaped pulses, and the DAC over a few codes. It never fits the 10 ke peak of the channel. The charge gain and rise are the values that the fitted shaper needs (OUT as the shaper sees it). The comparator is a gain and an offset on VTH, fitted to the overdrive that shaped pulses need at thresholds of 1 and 12 ke, not its static trip point. The bench then compares the model's peak at 10 ke with the channel's, and bisects the DAC code on transistors against the model's 50% code at the 5 ke threshold and again at 2 ke, a threshold that the comparator's fit did not use. At typical (the run of `make scurve`, commit a9671fc) the parameters are:

| Parameter | Typical |
|---|---|
| Charge gain at OUT as the shaper sees it | 14.56 uV/e |
| Rise of OUT, with the shaper's third pole | 18.5 ns |
| Return current IK | 4.32 nA |
| Linear range of the pair | 71.6 mV |
| Shaper gain and both time constants | 6.56, 32.3 ns |
| SHOUT baseline above VBL | 0.10 mV |
| Comparator gain and offset on VTH | 1.0034, 0.41 mV |
| DAC charge per code and offset | 484.8 e, -3.4 e |
| Return ramp of the injection capacitor | 781 ns |

`make scurve` (`runs/scurve/result.txt`) runs the model with the sequencer in count mode, 128 pulses a code, at thresholds of 2, 5 and 10 ke, with the noise sized from an ENC of 108.7 e. The 50% points fall at codes 4.50, 10.90 and 20.83, that is 2,178, 5,280 and 10,095 e, between 95 and 280 e above the thresholds that VTH was set to. That difference was not traced further here. The DAC's step of 485 e is more than four times the ENC, so a scan in code has at most one point inside the transition and cannot resolve the width. The record therefore also scans the threshold in steps of a fifth of the ENC under one code near 5 ke, where the fitted width is 111 e, 1.02 times the ENC that the noise was sized from.

![S-curves on the model](plots/scurve.png)

## Test sequencer

| Item | Figure | Source |
|---|---|---|
| Flip-flops | 55 | `flow/run.sh`, sky130hd |
| Worst setup slack, slow and fast Liberty corners with 5% derate | 1.52 ns (slow) | `flow/run.sh` |
| Worst hold slack, same corners | 0.20 ns (fast) | `flow/run.sh` |
| Routing DRC and antenna violations | 0 | `flow/run.sh` |
| Self-checking testbench around the model | 0 failures in 930 checks | `tb/run_bench.sh sequencer` |
| Reset test with the kit's clock gates | 0 unknown or wrong outputs | `tb/run_bench.sh reset` |

A step lasts 330 clock cycles in both modes. INJ rises at cycle 100 of a step, the comparator's clock gate is open from 2 to 21 cycles after that, and the injection capacitor returns as a ramp from cycle 125, just after the last decision is sampled.

## Limits and open items

- Every row is met at every corner, and each of the five planted faults is caught by the row it is aimed at. `signoff/pending` holds one row of the project's own, the time of the whole CI run (39.3 minutes on 8 cores against 30).
- The stretch row for the return after 20 ke (1 us) is missed at every corner, at 1.14 to 1.36 us. The stretch row for ENC (130 e) is met, with 7.6 e to spare at slow.
- ENC is an estimate from `.noise`. ngspice has no periodic noise analysis, so the clocked comparator's noise is not in it, and the model's noise is one normal draw per pulse sized from that ENC.
- The threshold seen by a hit reads -223 to 256 e over 30 mismatch samples at each corner, from the preamplifier's offset (2 to 3 mV sigma) and the holder's own (about 1 mV). The latch's own offset (4.8 mV sigma at typical over 30 samples) is outside that row, and inside the shaped-threshold row only at nominal devices.
- Kickback from the comparator still reaches SHOUT at 2.1 to 2.7 mV peak to peak at slow_cold and 7.9 to 8.5 mV at fast through the discriminator bench's 20 kohm, more than the 1 mV of the plan. A shaped pulse still meets a threshold within 2.2% of VTH - VBL at every corner (see above).
- ngspice settles the bias filter's node PG, behind tens of Mohm, differently at a deck's first operating point and at every later one, which moves VBL by about 0.9 mV at typical. Benches that set VTH from VBL read it in the same state as the run that uses it.
- Start-up is met for the 20 us ramp of VDD and IREF that the start-up bench applies. A slower supply takes longer: with a 1 ms ramp of both, OUT and SHOUT settled 2,125 us after the ramp began at typical and 3,100 us at slow, which misses the 1000 us of the row (a copy of the start-up deck with the ramp at 1 ms, run by `signoff sim` on the circuit of commit 94c69c1, extracted core and the other blocks as schematics, and not kept).
- At slow the DAC reaches 38 ke at code 63, so one code is about 600 e there against 485 e at typical. The absolute scale is calibrated on the tester.
- Synthesis gives 55 flip-flops for the sequencer, against about 45 in the plan, so the plan's estimate of about 200 uW for its running clock grows in proportion. The clock is gated outside a sequence.
- Only the core is drawn. The shaper, the discriminator, the injection DAC and the bias block are schematics with junction areas and estimated wire loads.
