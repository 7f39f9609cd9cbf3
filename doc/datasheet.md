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

The drawn core is shown below (`make doc/frontend_layout.png`). It holds the charge amplifier, the Krummenacher network with its 2 pF loop capacitor, and CT, a 4 fF MIM from OUT to TAIL that damps the return loop.

![Drawn core](frontend_layout.png)

## Pins

The pins are those of `channel_cosim`, the channel with its sequencer.

| Pin | Direction | Function |
|---|---|---|
| IN | analog in | detector input, virtual ground near 0.6 V |
| OUT | analog out | charge amplifier output, baseline VFB near 0.8 V, falls by about 16 mV/ke |
| SHOUT | analog out | shaper output, baseline VBL, rises by about 27 mV/ke at typical |
| VTH | analog in | threshold, a static level above VBL |
| VBL | analog out | baseline reference (0.45 V from IREF), the tester sets VTH from it |
| HIT | digital out | latched comparator decision, updated on every comparator clock |
| IREF | current in | 1 uA reference, sunk to VSS by the tester |
| VDAC | analog in | DAC top voltage, 1.0 V |
| CLK | digital in | 100 MHz clock for the comparator and the sequencer |
| RST_N | digital in | asynchronous reset of the sequencer, active low |
| START | digital in | starts a test sequence while high |
| MODE | digital in | 0 count mode, 1 bisect mode |
| CODE_IN[5:0] | digital in | DAC code of count mode |
| NPULSE[2:0] | digital in | count mode fires 2^NPULSE pulses |
| COUNT[7:0] | digital out | hits counted in count mode |
| RESULT[5:0] | digital out | first code that hits, bisect mode |
| NOHIT | digital out | bisect mode found no hit at code 63 |
| DONE | digital out | sequence finished, held until START falls |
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
| IREF | 1 uA, with 100 Mohm and 1 pF beside the source in every bench |
| VDAC | 1.0 V |
| CLK | 100 MHz, 100 ps edges through 50 ohm |

The corners of sign-off are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 70 C, res and cap high), fast (ff, 1.98 V, 0 C, res and cap low) and slow_cold (ss, 1.62 V, 0 C, res and cap high). The baseline rows run every corner at 70 C.

## Normal operation

In acquisition mode START is low, the sequencer's clock is stopped by its gate, the DAC string is off and the comparator is clocked at 100 MHz. A hit moves OUT down by Q/Cf within a few ns. The Krummenacher pair returns it exponentially while OUT stays inside the pair's linear range, and as a constant-current ramp at IK beyond it. The shaper differentiates that ramp, so SHOUT falls about 70 mV below its baseline for as long as the return lasts (about 1 us after 20 ke). A second hit inside that time rides on the undershoot and reads low. The curves below are `make pulses` (`runs/pulses/result.txt`, commit 93c3920) at the four corners. A 5 ke hit 0.4 us after 20 ke peaks at 40% to 60% of a lone 5 ke hit, measured from the baseline.

![Shaper output at 1, 5 and 20 ke, and 5 ke during the return from 20 ke](plots/shaper_pulses.png)

| Corner | 1 ke | 5 ke | 20 ke | Undershoot after 20 ke | Its length | 5 ke 0.4 us after 20 ke |
|---|---|---|---|---|---|---|
| typical | 25.6 mV | 128.5 mV | 516 mV | -71.9 mV | 0.92 us | 64.6 mV |
| slow | 22.0 mV | 110.3 mV | 446 mV | -71.7 mV | 1.06 us | 44.6 mV |
| fast | 29.6 mV | 148.4 mV | 627 mV | -68.9 mV | 0.82 us | 88.0 mV |
| slow_cold | 22.0 mV | 110.4 mV | 446 mV | -68.3 mV | 1.04 us | 47.7 mV |

## Overload

A hit far beyond 20 ke saturates the charge amplifier. SHOUT sits at its rail for about 100 ns, comes back near its baseline while OUT is saturated, and then falls about 80 mV below it for as long as the constant-current return lasts (about 3.5 us after 100 ke at typical). The baseline holder would integrate both lobes and move VR by several mV, so its input is held open while OUT is overloaded:

- MHP, an lvt PMOS with its source on VBL and its gate on OUT, conducts once OUT falls about 0.35 V below VBL. A 20 ke hit never takes OUT there at any corner, while 30 ke does at fast and not at slow.
- MHF compares SHOUT with OUT and acts within the first tens of ns at slow_cold, where the path through MHP is slow.
- An inverter then opens MHS, which parts VF (CF, 2 pF) from RF. VF keeps its value, so the holder holds VR where it was.
- Once OUT is back above the threshold, MHU recharges CHD and closes MHS a few us later, after SHOUT has settled.
- RF is 560 kohm, then CRA (400 fF), then 240 kohm, so the edge of SHOUT reaches CF only after MHS has opened.

No current flows in the hold at rest. The recorded run `make overload` (`runs/overload/result.txt`, commit 2560ce6) gives SHOUT against its value before a 100 ke hit, and the peak of a 5 ke hit 2 us after it against a lone 5 ke hit. The row overload_baseline holds the value 10 us after the hit at every corner.

![Recovery from 100 ke at the four corners](plots/overload.png)

| Corner | 2.9 us after | 5 us after | 10 us after | 15 us after | 5 ke 2 us after 100 ke | 5 ke alone |
|---|---|---|---|---|---|---|
| typical | -79.8 mV | -0.11 mV | -0.09 mV | -0.04 mV | 49.8 mV | 128.2 mV |
| slow | -83.1 mV | -0.51 mV | -0.13 mV | -0.11 mV | 32.4 mV | 110.4 mV |
| fast | -72.7 mV | -0.05 mV | -0.09 mV | -0.02 mV | 42.8 mV | 147.4 mV |
| slow_cold | -79.6 mV | -0.95 mV | -0.95 mV | -0.63 mV | 37.2 mV | 110.3 mV |

The values at 2.9 us and the low second hit belong to the charge amplifier's return, not to the holder. The 5 ke hit lands on an undershoot of 60 to 82 mV and rides on it with its full height, so it still reads low against a static threshold until about 4 us after a 100 ke hit. With the first holder the baseline was still 2.2 to 3.5 mV high 10 us after the hit. The largest error left is at slow_cold, where the edge of SHOUT reaches CF before the switch has fully opened, and the charge that MHP draws from VBL at the hit moves VBL by about 1.5 mV for a few us.

## Results

Every figure below comes from one run of `.ci/run` (`make check`) on a clean clone of commit 8c6c507, with an empty HOME, signoff 1.6c (`spec/values.csv` of `signoff/channel.toml`). The charge amplifier and the Krummenacher network are the extracted core in every deck that holds them, and the shaper, discriminator, injection DAC and bias block are schematics with junction areas and estimated wire loads. signoff labels every row of this kind of configuration "on the schematic", while its notes of the same run list the frontend as extracted, so the last column names what was simulated. Mismatch rows give the range over their samples. Power is specified at typical only, and the project's rows sit at the corners their reasons give.

| Row | Limit | typical | slow | fast | slow_cold | Netlist of the core |
|---|---|---|---|---|---|---|
| ENC at 30 fF, 1 nA, with shot noise (estimate) | at most 200 e | 112.3 e | 127.3 e | 101.9 e | 113.6 e | extracted |
| Gain at the shaper peak | 20 to 35 mV/ke | 25.81 mV/ke | 22.3 mV/ke | 31.07 mV/ke | 22.31 mV/ke | extracted |
| Peak nonlinearity, 1 to 20 ke | at most 3% | 0.05708 % | 0.1016 % | 1.949 % | 0.1155 % | extracted |
| Baseline shift, 0 to 5 nA at 70 C | at most 10 mV | 1.249 mV | 1.164 mV | 0.7371 mV | 1.164 mV | extracted |
| Supply rejection at 1 MHz | at least 30 dB | 44.29 dB | 42.97 dB | 45.24 dB | 43 dB | extracted |
| Injected charge, deviation from its line, 5 mismatch samples | at most 2% of full scale | 0.03877 to 0.07885 % | 0.06304 to 0.09115 % | 0.05226 to 0.1075 % | 0.1273 to 0.1938 % | not in the deck (DAC or comparator alone) |
| Smallest DAC step, 5 mismatch samples | at least 1 e | 454.5 to 471.9 e | 590.3 to 594.9 e | 351 to 363.2 e | 576.8 to 590.1 e | not in the deck (DAC or comparator alone) |
| Charge at code 63, 5 mismatch samples | at least 20,000 e | 30,432 to 30,654 e | 38,136 to 38,386 e | 23,948 to 24,124 e | 38,116 to 38,360 e | not in the deck (DAC or comparator alone) |
| Acquisition power | at most 60 uW | 57.49 uW |  |  |  | extracted |
| Whole channel with its sequencer, wrong or missing hits | 0 | 0 | 0 | 0 | 0 | extracted |
| Charge amplifier peaking, Cdet 0 and 30 fF | at most 1 dB | 0.4383 to 0.6197 dB | 0.4711 to 0.6679 dB | 0.3713 to 0.5322 dB | 0.4119 to 0.5821 dB | extracted |
| Shaper amplifier peaking | at most 1 dB | 0.0201 dB | 0.4813 dB | 0.1291 dB | 0.1438 dB | extracted |
| Compensation current overshoot, 1 to 3 nA step | at most 10% | 0.008325 % | 0.0532 % | 0.001022 % | 0.01558 % | extracted |
| Start-up from a supply ramp | at most 1000 us | 365.1 us | 445.4 us | 313.7 us | 396.8 us | extracted |
| Model against transistors, shaper peak at 10 ke | at most 5% | 0.8276 % | 0.8583 % | 0.7365 % | 1.307 % | extracted |
| Bisection on transistors against the model's code | at most 1 code | 0 codes | 0 codes | 0 codes | 0 codes | extracted |
| Count of 20 ke pulses at a 1 ke threshold (project) | 0 errors |  | 0 |  |  | extracted |
| Leakage shot noise over its CR-RC value (project) | 0.9 to 1.1 | 0.921 | 0.9244 | 0.9132 | 0.9283 | extracted |
| Peaking time at 1 ke (project) | 31.5 to 58.5 ns | 45.15 ns | 56.15 ns | 36.35 ns | 53.35 ns | extracted |
| Baseline shift, 30 mismatch samples (project) | at most 10 mV | 1.112 to 1.429 mV | 1.056 to 1.361 mV | 0.5471 to 2.035 mV | 1.056 to 1.361 mV | extracted |
| Discriminator trip point, three levels, 5 samples (project) | within 10 mV |  |  | -2.024 to 3.988 mV | -1.729 to 2.322 mV | not in the deck (DAC or comparator alone) |
| Discriminator decisions at 2 mV, 5 samples (project) | 0 errors |  |  | 0 | 0 | not in the deck (DAC or comparator alone) |
| Threshold seen by a hit, 30 mismatch samples (project) | within 500 e | -144.1 to 200.4 e | -196 to 206.3 e | -107.9 to 191 e | -169.4 to 235 e | extracted |
| Return current IK from the model bench (project) | 3.2 to 4.8 nA | 4.205 nA |  |  |  | extracted |
| ENC, stretch | at most 130 e | 112.3 e | 127.3 e | 101.9 e | 113.6 e | extracted |
| Return to baseline after 20 ke, stretch | at most 1 us | 1.244 us | 1.488 us | 1.771 us | 1.457 us | extracted |

The routed sequencer (`flow/run.sh` in the same run) has 4.12 ns of setup slack at the slow Liberty corner and 0.20 ns of hold slack at the fast one, both with a 5% derate, and no routing DRC or antenna violation. The sequencer testbench reports 0 failures and the reset test 0 unknown or wrong outputs. Five faults are planted. A short IK stack in the bias block, the baseline holder's input pair with its gates swapped, the Krummenacher pair's well drawn on VDD, and NOHIT taken from the last code tried are each caught by their rows in that run. The fifth, VBL's filter returned to VDD, leaves 30.2 dB of supply rejection at slow since the shaper holds its own reference, and is listed as not caught.


## Power

`make power-blocks` (`runs/power_blocks/result.txt`, commit 93c3920) runs the acquisition-mode power deck at typical with each block on its own metered supply, with the extracted core and the other blocks and the kit's logic cells as schematics. The whole channel draws 57.5 uW against 60 uW.

| Block | Power at typical |
|---|---|
| frontend (charge amplifier and Krummenacher network) | 20.0 uW |
| shaper, with its baseline holder | 13.9 uW |
| discriminator, clocked at 100 MHz | 12.5 uW |
| clock gates, interface cells and the HIT receiver | 6.2 uW |
| bias | 4.5 uW |
| injection DAC, string off | 0.4 uW |
| total | 57.5 uW |

The routed sequencer leaks about 1.7 nW with its clock stopped (`flow/run.sh`, leakage from the typical Liberty).

## Supply rejection

Supply ripple reaches SHOUT in two bands. Below the baseline holder's 25 kHz loop SHOUT follows VBL, so the references must not follow the supply, and above about 1 MHz each block's own supply couples in through well and gate capacitance where the shaper has little loop gain left. The bias block feeds the string that makes VFB and VBL through lvt cascodes, and the mirror gates see the reference diode through three MOS resistors whose gate follows IREF plus a threshold, into twelve MOS capacitors to VDD (a pole near 400 Hz). A start-up switch ties the gates to the diode until the copies run. In the shaper the pull-up and the tail source reach SHOUT and TAIL through cascodes whose sources are held to VSS. The injection capacitor's bottom plate is held to VSS through a switch at rest, closed about 2.4 us after INJ falls, so the current-limited return (at most 1.2 us) is untouched.

`make psrr-band` (`runs/psrr_band/result.txt`, commit 2a500ee) records the sweep of SHOUT, VBL and VFB from 1 kHz to 100 MHz at typical and slow, with the extracted core. The fast and slow_cold figures come from `signoff sim` of the same bench on the same commit.

![Supply rejection of SHOUT, VBL and VFB](plots/psrr_band.png)

| Corner | SHOUT at 1 MHz | SHOUT, worst | At | VBL, worst | VFB, worst |
|---|---|---|---|---|---|
| typical | 48.3 dB | 24.8 dB | 40 MHz | 45.3 dB | 40.3 dB |
| slow | 46.0 dB | 24.9 dB | 35 MHz | 44.7 dB | 39.7 dB |
| fast | 49.2 dB | 23.6 dB | 45 MHz | 45.8 dB | 40.8 dB |
| slow_cold | 46.3 dB | 26.3 dB | 40 MHz | 43.8 dB | 38.8 dB |

We split VDD per block as `build/variants/channel.spice` does and rippled one block's supply at a time in a copy of the deck (not a make target). The worst over the sweep for each block, on the same commit:

| Block | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| frontend (drawn core) | -27.9 dB | -27.9 dB | -26.2 dB | -29.8 dB |
| discriminator | -34.3 dB | -34.3 dB | -34.2 dB | -34.7 dB |
| shaper | -41.0 dB | -40.3 dB | -41.5 dB | -40.4 dB |
| bias | -45.3 dB | -44.2 dB | -45.9 dB | -43.8 dB |
| injection DAC, at rest | -71.3 dB | -69.6 dB | -71.9 dB | -70.9 dB |

The row over the band (30 dB from 1 kHz to 100 MHz) is therefore missed at every corner, at 35 to 45 MHz, where the drawn core and the comparator dominate. In the core, the PMOS cascode M4 of the charge amplifier has its drain in the VDD well on OUT. On a copy with every cell as a schematic, M4 in its own well tied to its source Y took the core's own part at typical from -25.6 to -37.8 dB (commit c8e85c3) and the whole sweep's worst from 23.3 to 30.0 dB (commit 2a500ee), while the figure at 1 MHz fell from 54.2 to 47.9 dB. At slow the core's part went only from -25.9 to -29.8 dB (commit 02c2c77), and the whole sweep from 23.6 to 26.1 dB (commit 2a500ee), because M4's well then loads Y and lets it move against VDD. The drawn core and the discriminator were not changed here.

## Noise

ENC is an estimate from ngspice's `.noise` through the shaper, with the leakage's shot noise as a resistor that gives 2qI. ngspice has no periodic noise analysis, and the comparator's clocked noise is not in it. `make enc-cdet` (`runs/enc_cdet/result.txt`, commit 93c3920) sweeps the detector capacitance on the extracted core. ENC moves only about 0.23 e/fF, because the series noise of the input device is small beside the parallel noise of the Krummenacher sink MKc and the shaper.

![ENC against detector capacitance](plots/enc_cdet.png)

`make noise-budget` (`runs/noise_budget/result.txt`, commit 2318493) lists the output noise by device on the schematics, where the devices keep their names. The baseline holder's devices are listed whatever their share. Both segments of its filter resistor RF make thermal noise, and the holder as a whole carries about 0.2% of the output noise power.

![Noise budget by device](plots/noise_budget.png)

## Injection DAC

`make dac-codes` (`runs/dac/result.txt`) runs the injection bench (the DAC's schematic alone, into a held virtual ground) with nominal devices at every corner. The charge per code follows the MIM and resistor corners, so the absolute scale is calibrated on the tester. The steps stay within a few percent of their mean, and the worst nonlinearity of the four runs is 0.14% of full scale (slow_cold). The rows of the specification judge the DAC under mismatch, in the results above.

![Injected charge and step size against code](plots/dac_codes.png)

## Model and S-curves

The model (`model/channel_model.sv`) follows the channel's equations. The charge amplifier steps by Q times its charge gain, the Krummenacher pair returns the charge at IK tanh(V/Vlin), which is exponential inside the pair's linear range and a constant-current ramp beyond it, and a slow loop takes up the leakage. A CR-RC stage with gain follows, then a comparator latched on the comparator clock with its offset. The DAC is a fitted line of charge per code. The noise is one normal draw per pulse sized from the ENC of `.noise`, so every S-curve width below is an estimate.

The model bench (`tools/model_bench.py`) takes every parameter from block runs at the corner with their real loads: the extracted frontend with the shaper on OUT, the shaper driven from it, the discriminator with shaped pulses, and the DAC over a few codes. It never fits the 10 ke peak of the channel. The charge gain and rise are the values that the fitted shaper needs (OUT as the shaper sees it), and the comparator's offset is the overdrive at which shaped pulses start to trip it (13.5 to 16.5 mV), not its static trip point. The bench then compares the model's peak at 10 ke with the channel's and bisects the DAC code on transistors against the model's 50% code. At typical (the run of `make scurve`, commit 93c3920) the parameters are:

| Parameter | Typical |
|---|---|
| Charge gain at OUT as the shaper sees it | 13.36 uV/e |
| Rise of OUT, with the shaper's third pole | 17.1 ns |
| Return current IK | 4.21 nA |
| Linear range of the pair | 76.4 mV |
| Shaper gain and both time constants | 6.63, 31.9 ns |
| SHOUT baseline above VBL | 0.2 mV |
| Comparator overdrive for a shaped pulse | 16.5 mV |
| DAC charge per code and offset | 484.8 e, -1.3 e |
| Return ramp of the injection capacitor | 696 ns |

`make scurve` (`runs/scurve/result.txt`) runs the model with the sequencer in count mode, 128 pulses a code, at thresholds of 2, 5 and 10 ke, with the noise sized from an ENC of 112.4 e. The 50% points fall at codes 5.8, 12.0 and 21.9. The DAC's step of 485 e is four times the ENC, so a scan in code has at most one point inside the transition and cannot resolve the width. The record therefore also scans the threshold in steps of a fifth of the ENC under one code near 5 ke, where the fitted width is 117 e, 1.04 times the ENC that the noise was sized from.

![S-curves on the model](plots/scurve.png)

## Test sequencer

| Item | Figure | Source |
|---|---|---|
| Flip-flops | 55 | `flow/run.sh`, sky130hd |
| Worst setup slack, slow and fast Liberty corners with 5% derate | 4.12 ns (slow) | `flow/run.sh` |
| Worst hold slack, same corners | 0.20 ns (fast) | `flow/run.sh` |
| Routing DRC and antenna violations | 0 | `flow/run.sh` |
| Self-checking testbench around the model | 0 failures in 930 checks | `tb/run_bench.sh sequencer` |
| Reset test with the kit's clock gates | 0 unknown or wrong outputs | `tb/run_bench.sh reset` |

A step lasts 330 clock cycles in both modes. INJ rises at cycle 100 of a step, the comparator's clock gate is open from 2 to 21 cycles after that, and the injection capacitor returns as a ramp from cycle 125, just after the last decision is sampled.

## Limits and open items

- `signoff/pending` holds the row over the band (see Supply rejection above) and the planted fault bias_vbl_filter_to_vdd, which that row catches (-4.3 dB at typical, -3.3 dB at slow on a patched copy) but cannot count while it is open. The same copy reads 19.0 and 17.4 dB at 1 MHz, so the locked row catches it too.
- The threshold seen by a hit reads -196 to 235 e over 30 mismatch samples at each corner, from the preamplifier's offset (2 to 3 mV sigma) and the holder's own (about 1 mV). The latch's own offset (1.7 mV sigma at typical) is outside that row.
- The stretch row for the return after 20 ke (1 us) is missed at every corner, at 1.24 to 1.77 us. The stretch row for ENC (130 e) is met, with 2.7 e to spare at slow.
- ENC is an estimate from `.noise`. ngspice has no periodic noise analysis, so the clocked comparator's noise is not in it, and the model's noise is one normal draw per pulse sized from that ENC.
- The model's charge gain, rise and comparator offset are effective values that make the model's pulse match the channel as the shaper and the comparator see it. They are not the raw readings at OUT (11.7 uV/e at typical) or the comparator's static trip point (about 0.4 mV).
- Kickback from the comparator moves SHOUT by 3 to 4.5 mV within 4 ns of each clock edge in the strobe window, more than the 1 mV aimed for in the plan. It is part of the 13.5 to 16.5 mV of overdrive that the model bench measures with shaped pulses, and the bisection on transistors agrees with the model to the code at every corner.
- The baseline holder makes large pulses peak slightly higher: 627 mV at 20 ke at fast against 615 mV before, which moved the peak nonlinearity at fast from 1.33% to 1.95% and at the ss and res-cap-low crossing from 2.43% to 2.66%.
- The baseline holder's filter resistor is res_high_po, whose substrate capacitance loads SHOUT. Peak nonlinearity at fast reads 2.77% against 3% (`signoff sim` on commit 2560ce6), and the crossing at ss with res and cap low was not run again with it. The overload hold engages between 20 and 30 ke at fast and above 30 ke at slow, and a second hit during the first 4 us after 100 ke still rides on the charge amplifier's return.
- At slow the DAC reaches 38 ke at code 63, so one code is about 600 e there against 485 e at typical. The absolute scale is calibrated on the tester.
- Synthesis gives 55 flip-flops for the sequencer, against about 45 in the plan, so the plan's estimate of about 200 uW for its running clock grows in proportion. The clock is gated outside a sequence.
