# consort-charge

consort-charge is a charge-sensitive readout channel for one pixel of a pixelated X-ray sensor, in SKY130. A cascoded NMOS charge amplifier integrates the hit on a 10 fF MIM capacitor, a Krummenacher network returns its output to baseline at a constant 4 nA and sinks up to 5 nA of detector leakage, a CR-RC shaper with gain forms a pulse that peaks near 45 ns and holds its mean at VBL through a slow baseline holder, whose input is held while an overload passes, and a latched discriminator compares it with the threshold pin VTH at 100 MHz. For production test, a 6-bit resistor-string DAC steps a 5 fF injection capacitor, and a SystemVerilog sequencer fires injections, counts hits and bisects the DAC code to the 50% point. The charge amplifier and the Krummenacher network are drawn as one core cell, `frontend`, and every bench simulates its extracted netlist. The channel runs from 1.62 to 1.98 V at 0 to 70 C.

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

## Results

The figures come from one run of `.ci/run` (that is, `make check`) on a clean clone of commit 94c69c1 with an empty HOME, signoff 1.6c. `signoff/frontend.toml` and `signoff/channel.toml` both end SIGNOFF PASS. A second whole run, on a clean clone of commit 86b7bdd beside the project's shared folder, so with the locked limits compared, ended the same way with the same figures in 37.3 minutes. `signoff/pending` holds one row of the project's own: the run took 39.3 minutes on 8 cores against the 30 that the project aims at (see CPU time below). Every row is met at every corner, and each of the five planted faults is caught by the row it is aimed at, bias_vbl_filter_to_vdd included. The charge amplifier and the Krummenacher network are the drawn core `frontend` (13,432 um2), and every bench that holds them simulates its extraction. The shaper, the discriminator, the injection DAC and the bias block are schematics with junction areas and estimated wire loads, and the kit's logic cells (clock gates, clock buffers and interface buffers) come from Magic's extraction of the kit's own layout. signoff's own table labels every row "on the schematic" in this kind of configuration, while its notes of the same run list the frontend as extracted. The datasheet (`doc/datasheet.md`) gives every row at every corner, the curves and the power by block.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| ENC at 30 fF, 1 nA, with shot noise (estimate from .noise) | at most 200 e | 122.4 e | slow | met |
| Gain at the shaper peak | 20 to 35 mV/ke | 32.19 mV/ke | fast | met |
| Peak nonlinearity, 1 to 20 ke | at most 3% | 0.982% | fast | met |
| Baseline shift, 0 to 5 nA at 70 C | at most 10 mV | 2.936 mV | fast | met |
| Supply rejection at 1 MHz | at least 30 dB | 36.42 dB | slow | met |
| Injected charge, deviation from its line, 5 mismatch samples | at most 2% of full scale | 0.263% | slow_cold | met |
| Smallest DAC step, 5 mismatch samples | at least 1 e | 351.4 e | fast | met |
| Charge at code 63, 5 mismatch samples | at least 20,000 e | 23,923 e | fast | met |
| Acquisition power, clock through a kit buffer on VDD | at most 60 uW | 56.80 uW | typical | met |
| ENC stretch goal | at most 130 e | 122.4 e | slow | met (stretch) |
| Return to baseline after 20 ke, stretch goal | at most 1 us | 1.358 us | slow | missed (stretch) |
| Whole channel with sequencer, wrong or missing hits | 0 | 0 | every corner | met |
| Charge amplifier peaking, Cdet 0 and 30 fF | at most 1 dB | 0.613 dB | slow, 30 fF | met |
| Shaper amplifier peaking | at most 1 dB | 0.5798 dB | slow | met |
| Compensation current overshoot, 1 to 3 nA step | at most 10% | 0.0399% | slow | met |
| Start-up from a 20 us supply ramp | at most 1000 us | 474.9 us | slow | met |
| Model against transistors, shaper peak at 10 ke | at most 5% | 1.98% | slow_cold | met |
| Bisection on transistors against the model's code, 5 ke | at most 1 code | 0 | every corner | met |
| Sequencer testbench around the model | 0 failures | 0 | typical | met |
| Icarus reset test with the kit's clock gates | 0 unknown outputs | 0 | typical | met |
| Setup slack of the routed sequencer, slow and fast Liberty, 5% derate | at least 0 | 1.522 ns | typical | met |
| Hold slack of the routed sequencer, same corners | at least 0 | 0.2025 ns | typical | met |
| Routing DRC and antenna violations | 0 | 0 | typical | met |
| False hits on the loaded pixel supply, 1 ke threshold (project) | 0 | 0 | every corner | met |
| Count at about 1.2 ke on the loaded pixel supply, errors (project) | 0 | 0 | every corner | met |
| The same count on the ideal supply, errors (project) | 0 | 0 | typical | met |
| Count of 20 ke pulses at a 1 ke threshold (project) | 0 errors | 0 | slow | met |
| Threshold met by shaped pulses at 1 and 12 ke (project) | within 3% | 2.11% | fast, 12 ke | met |
| Return current IK from the model bench (project) | 3.2 to 4.8 nA | 4.322 nA | typical | met |
| Baseline 10 us after a 100 ke hit (project) | within 2 mV | -0.896 mV | slow_cold | met |
| Bisection on transistors against the model's code, 2 ke (project) | at most 1 code | 0 codes | every corner | met |
| Supply rejection, 1 kHz to 100 MHz (project) | at least 30 dB | 32.06 dB | slow | met |
| Leakage shot noise against the CR-RC value (project) | 0.9 to 1.1 | 0.9161 | fast | met |
| Peaking time at 1 ke (project) | 31.5 to 58.5 ns | 56.35 ns | slow | met |
| Baseline shift, 30 mismatch samples (project) | at most 10 mV | 3.536 mV | fast | met |
| Discriminator trip point, 5 samples (project) | within 10 mV | 6.273 mV | fast, 1 ke | met |
| Discriminator decisions at 2 mV, 5 samples (project) | 0 errors | 0 | every corner | met |
| Threshold seen by a hit, 30 mismatch samples (project) | within 500 e | 256.2 e | slow_cold | met |

Start-up is judged from the 20 us supply ramp of the start-up bench. A 1 ms ramp takes longer than 1000 us and misses the row (see the datasheet's open items).

The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 70 C, res and cap high), fast (ff, 1.98 V, 0 C, res and cap low) and slow_cold (ss, 1.62 V, 0 C, res and cap high). The baseline rows run each corner at 70 C.

### Supply rejection over the band

The specification's 30 dB of supply rejection holds from 1 kHz to 100 MHz, and the project row supply_rejection_band reads the worst point of a sweep at 20 points a decade. Below the baseline holder's 25 kHz loop SHOUT follows VBL, so VBL and VFB are made from mirror gates filtered near 400 Hz. In the shaper's band the output stage's pull-up and its cascode share a gate that follows the supply, so the pull-up keeps its current while VDD moves. With the cascode's gate on VFB the pull-up sat in triode at slow_cold and the row read 23.9 dB there (the arrangements tried are in `doc/failures.md`).

| Corner | At 1 MHz (locked row) | Worst, 1 kHz to 100 MHz | At |
|---|---|---|---|
| typical | 44.5 dB | 34.2 dB | 100 MHz |
| slow | 36.4 dB | 32.1 dB | 32 MHz |
| fast | 46.4 dB | 34.6 dB | 100 MHz |
| slow_cold | 38.8 dB | 33.7 dB | 100 MHz |

The planted fault bias_vbl_filter_to_vdd, VBL's filter returned to VDD, reads 3.2 to 5.9 dB over the band in the same run and is caught.

### The shared supply under load

The bench `supply_loaded` feeds VDD through one pixel's share of a 64 x 64 array at 120 um pitch, every pixel drawing the same current at once as in a production test. The far pixel sees 20 ohm of its share of the met4 and met5 mesh and 10 ohm and 100 nH of its share of 40 bond wires and their package, with 15 pF of MIM decoupling over the sequencer behind 2 ohm. The comparator's clock passes a kit buffer on that supply, and the routed sequencer's switching current is drawn from it as a seeded current waveform sized from the flow's power report (`tools/supply_load.py`). The figures below are from the CI run of 94c69c1, with the extracted core, the other blocks as schematics and the kit cells extracted. In count mode with no charge no hit reaches a 1 ke threshold at any corner, and a charge of about 1.2 ke (code 3) is counted exactly as with the ideal supply.

| Corner | Supply droop | Supply ripple, peak to peak | SHOUT moved, largest | SHOUT mean shift | False hits | Hits at 1.2 ke |
|---|---|---|---|---|---|---|
| typical | 143 mV | 221 mV | 3.24 mV | 0.02 mV | 0 | 1 of 1 |
| slow | 142 mV | 220 mV | 3.78 mV | 0.02 mV | 0 | 1 of 1 |
| fast | 144 mV | 220 mV | 3.14 mV | 0.02 mV | 0 | 1 of 1 |
| slow_cold | 142 mV | 218 mV | 3.44 mV | 0.07 mV | 0 | 1 of 1 |
| typical, ideal supply | 8 mV | 8 mV | 0.25 mV | 0.00 mV | 0 | 1 of 1 |

### The threshold that shaped pulses meet

The bench `threshold_shaped` sets VTH from VBL and the corner's gain, as a tester would, injects the channel's own pulses 1.25 ns after a clock edge and bisects the charge that hits, with the comparator clocked at 100 MHz through its own clock gate and no mismatch, in the CI run of 94c69c1 with the extracted core and the other blocks as schematics. The project row holds the error within 3%, which keeps a 12 ke threshold within about the smallest DAC step and a 1 ke threshold within a quarter of the ENC.

| Corner | Gain | 1 ke: threshold met | error | 12 ke: threshold met | error |
|---|---|---|---|---|---|
| typical | 26.40 mV/ke | 1,002 e | +0.23% | 12,141 e | +1.17% |
| slow | 22.56 mV/ke | 1,012 e | +1.17% | 12,084 e | +0.70% |
| fast | 30.49 mV/ke | 1,002 e | +0.23% | 12,253 e | +2.11% |
| slow_cold | 22.66 mV/ke | 993 e | -0.70% | 12,084 e | +0.70% |

The preamplifier's pole sits near 33 MHz at slow. The baseline holder's mirror has self-cascodes, which took its offset at fast from 0.97 to 0.47 mV, and the 1 ke threshold at slow from +4.0% to within the row. The model's comparator is a gain and an offset on VTH fitted at 1 and 12 ke, and the bisection on transistors at 2 ke, a threshold that the fit did not use, agrees with the model within a code at every corner.

### Overload recovery

The baseline holder's input is held open while OUT is overloaded. The row overload_baseline holds SHOUT within 2 mV of its value before a 100 ke hit 10 us later, and reads -0.19 to -0.90 mV over the corners. `make overload` (`runs/overload/result.txt`, commit a9671fc, extracted core) records the recovery and a 5 ke hit 2 us after 100 ke, which rides on the charge amplifier's return at 29 to 36 mV against 114 to 154 mV alone (see the datasheet).

### Power by block

`make power-blocks` (`runs/power_blocks/result.txt`, commit 94c69c1, extracted core, the other blocks as schematics and the kit cells extracted) meters each block at typical, with the clock through a kit buffer on VDD as in the power bench: frontend 19.6 uW, shaper 15.5 uW, discriminator 9.9 uW, the clock buffer, clock gates and interface cells 6.9 uW, bias 4.5 uW and the idle DAC 0.4 uW, 56.8 uW in all against 60 uW. The clock gates are OR gates, each stopped by a NOR of its enables, which park a stopped clock high. A latch-based gate clocks its own latch on every edge of CLK, and with their layout capacitance the pair of them took the channel to 64.1 uW (the power deck on commit 2f3534c, extracted core, the other blocks as schematics).

### Noise budget

`make noise-budget` (`runs/noise_budget/result.txt`, commit 23f91ea) lists the integrated output noise by device, on the schematics, where the devices keep their names. ENC there is 104.1 e at typical and 118.1 e at slow, against 108.7 e and 122.4 e with the extracted core. The baseline holder's devices are listed whatever their share, and together they carry about 0.2% of the output noise power.

| Device | Share at typical | Share at slow |
|---|---|---|
| MKc, Krummenacher sink | 31.8% | 32.0% |
| M1, charge amplifier input | 16.5% | 13.8% |
| MPIA, shaper input pair | 8.0% | 8.6% |
| RSA and RSB, shaper mirror degeneration | 6.4% | 6.4% |
| MKb | 4.4% | 4.7% |
| Leakage shot noise | 3.8% | 3.7% |
| MP5, tail cascode | 3.2% | 3.3% |
| baseline holder, every device | 0.17% | 0.19% |

### Corner crossings

`make crossings` (`runs/crossings/result.txt`) was last run on commit 93c3920, the first with the baseline holder, and not run again since. It ran the shortest bench of each block once at the crossings of the specification's ranges, with the extracted core and no mismatch, and every row held there. Its thinnest margin was the nonlinearity at ss with res and cap low (2.66%), against 0.96% at fast now.

## Running it

```
make channel      # netlist, build the sequencer, run the whole channel at the typical corner
make check        # unit tests, signoff run on every configuration in signoff/, then the pending list
```

`channel_cosim` names its compiled sequencer `$ROOT/build/rtl/test_sequencer.vvp`, which `make rtl` builds. `$ROOT` stands for the repository's root and is replaced by signoff, so a deck of one's own must write the path out, in lower case or with the file copied beside the deck, because ngspice in the kit's compatibility mode lowers the case of the path.

`make check` is what CI runs (`.ci/run`). Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which `make check` prints at the end.

Longer records are make targets whose results are committed under `runs/`:

| Target | What it records |
|---|---|
| `make r2-segments` | gain at typical with R2 in 8 and in 16 segments (`runs/r2_segments/result.txt`) |
| `make cpu-slice` | CPU time of the first 2 us of the channel bench at the slow corner (`runs/cpu_slice/result.txt`) |
| `make crossings` | the shortest bench of each block at slow_cold and at the crossings of the specification's ranges (`runs/crossings/result.txt`) |
| `make noise-budget` | integrated output noise by device at typical and slow, on the schematics (`runs/noise_budget/result.txt`) |
| `make krummenacher-currents` | currents of MKa, MKb and MKc against leakage, on the schematics (`runs/krummenacher_currents/result.txt`) |
| `make pulses` | shaper output at 1, 5 and 20 ke and a 5 ke hit during the return from 20 ke, four corners (`runs/pulses/result.txt`) |
| `make overload` | recovery of SHOUT from 100 ke, alone and with a 5 ke hit 2 us after it, four corners (`runs/overload/result.txt`) |
| `make enc-cdet` | ENC against detector capacitance, 0 to 60 fF, at typical and slow (`runs/enc_cdet/result.txt`) |
| `make dac-codes` | injected charge at every code, four corners (`runs/dac/result.txt`) |
| `make power-blocks` | acquisition power by block at typical (`runs/power_blocks/result.txt`) |
| `make psrr-band` | supply rejection of SHOUT, VBL and VFB from 1 kHz to 100 MHz at typical and slow (`runs/psrr_band/result.txt`) |
| `make scurve` | S-curves of the model with noise, against DAC code and against threshold (`runs/scurve/result.txt`) |
| `make plots` | the datasheet's curves in `doc/plots/`, from the runs above (installs matplotlib from PyPI) |
| `make logic` | the sequencer testbench and the reset test in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow, with its slack and violations |
| `make doc/frontend_layout.png` | the picture of the drawn core, from its GDS with KLayout |

## Tools

The project needs these on the machine, as the image provides them:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command: runs every bench at every corner and holds each figure to the specification |
| ngspice 45 with XSPICE d_cosim | every bench; the sequencer is co-simulated through Icarus |
| xschem | netlists the leaf cells with the PDK's xschemrc |
| Magic and Netgen | build the drawn core from `layout/frontend.tcl`; signoff's DRC, LVS and extraction |
| KLayout | signoff's DRC, and the layout picture |
| Icarus Verilog 13 | compiles the sequencer for d_cosim, the model, the testbenches and the kit's models of the clock-gate cells |
| OpenROAD flow scripts in `$FLOW_HOME`, with OpenROAD and Yosys | the sequencer's place and route on sky130hd, and its timing at the slow and fast Liberty corners |
| Python 3 with pytest and NumPy | measurement code in `tools/` and its tests |
| matplotlib (PyPI) | the datasheet's curves, installed by `make plots` only |
| SKY130 PDK (sky130A) in `$PDK_ROOT` | device models and the sky130_fd_sc_hd transistor netlists |

## CPU time

Each ngspice run is single-threaded. The whole `.ci/run` of commit 94c69c1 took 39.3 minutes of wall time on 8 cores (2360 s), of which `signoff run signoff/channel.toml` spent 2257 s on its rows and 80 s on the planted faults. The co-simulated decks set ngspice's xtrtol to 7, because any XSPICE device otherwise lowers trtol from 7 to 1 for the whole circuit, and they use the KLU solver. signoff starts the benches of the locked rows in the order of those rows and the project's own benches after them, so the loaded-supply rows come first among the project rows. The times below are the spans of single runs in that run, with up to eight runs sharing the cores, and the model bench's CPU times as it prints them.

Benches whose circuit did not change since the run of 17ee45d (32.2 minutes) took up to twice as long in this one (linearity 148 to 162 s against 69 to 74 s), so the machine's load set most of the difference. Run side by side on an otherwise idle machine, the channel deck at typical took 396 CPU s on commit 94c69c1 and 479 CPU s on commit 0885899, which had the latch-based clock gates and the kit cells' transistor netlists.

| Bench | Simulated | Time per run |
|---|---|---|
| model, block runs beside two bisections on transistors (5 and 2 ke, about 20 us of the whole channel each) | | 1025 to 1129 s, of which 619 to 658 CPU s for each bisection |
| channel, whole channel with the sequencer at 100 MHz | 17.6 us | 630 to 701 s |
| supply_loaded, whole channel with the sequencer on the loaded pixel supply | 7.7 us | 343 to 623 s |
| compensation, with its DC sweeps of node C | 150 us | 166 to 452 s |
| flow, the sequencer through OpenROAD, two threads | | 364 s |
| count_high, whole channel with the sequencer | 7.3 us | 231 s |
| threshold_shaped, a gain run and seven bisection steps | 130 ns each | 87 to 130 s |
| model_return, the frontend's run of the model bench | | 76 s |
| linearity | 20 us | 148 to 162 s |
| power, whole channel with the sequencer | 2 us | 91 s |
| injection, one mismatch sample | 128 us | 56 to 103 s |
| sequencer testbench in Icarus | | 49 s |
| startup, CLK static | 1.5 ms | 43 to 47 s |
| overload, 100 ke | 11.1 us | 27 to 30 s |
| recovery | 6 us | 28 to 34 s |
| baseline, one sample | DC | 3 to 39 s |
| discriminator, one level and sample | clocked ramps | 13 to 20 s |
| threshold, one sample | DC and 120 ns | 5 to 11 s |
| reset test in Icarus | | under 1 s |

`make cpu-slice` timed the first 2 us of the channel bench at the slow corner at 108 CPU seconds (`runs/cpu_slice/result.txt`, before xtrtol and KLU). `make crossings` took about 2,300 CPU seconds over its four corners (`runs/crossings/result.txt`, commit 93c3920, with KLU for every deck).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: csa, krummenacher, shaper, discriminator, injection_dac, bias, and `frontend`, the drawn core that holds csa and krummenacher |
| `layout/` | the Magic script that draws `frontend` |
| `spice/` | `channel` (the analog blocks with wire loads) and `channel_cosim` (with the sequencer, its bridges and the kit's clock gates) |
| `bench/` | one ngspice deck per bench, with the shared fixture |
| `rtl/` | the test sequencer |
| `model/` | the real-number model of the channel, and the S-curve testbench around it |
| `tb/` | the sequencer's self-checking testbench and the reset test, with the kit's clock gates |
| `flow/` | the OpenROAD flow script of the sequencer, its configuration, SDC and timing script |
| `tools/` | line fits, settling, overshoot, ENC and the noise budget, used as the benches' post scripts; the model bench and its fits; the flow's report; the S-curve fits; the datasheet's plots and the layout picture |
| `tests/` | unit tests of `tools/`, and the planted faults in `tests/faults/` |
| `signoff/` | the channel's and the drawn core's configurations, the copies of the locked limits and the pending list |
| `doc/` | the datasheet with its curves, the design review table, the failure notes and the picture of the drawn core |
| `runs/` | recorded longer runs |
