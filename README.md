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

The figures come from one run of `.ci/run` (that is, `make check`) on a clean clone of commit 8c6c507 with an empty HOME, signoff 1.6c. `signoff/frontend.toml` ends SIGNOFF PASS. `signoff/channel.toml` ends SIGNOFF OPEN. Every row is met, and the one open item, listed in `signoff/pending`, is the planted fault bias_vbl_filter_to_vdd, which the supply rejection row no longer catches since the shaper gained its baseline holder (see below). The charge amplifier and the Krummenacher network are the drawn core `frontend`, and every bench that holds them simulates its extraction. signoff's own table labels every row "on the schematic" in this kind of configuration, while its notes of the same run list the frontend as extracted. The datasheet (`doc/datasheet.md`) gives every row at every corner, the curves and the power by block. Since that run the supply rejection is also held over its whole band, 1 kHz to 100 MHz (below), and the pending list has changed with it.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| ENC at 30 fF, 1 nA, with shot noise (estimate from .noise) | at most 200 e | 127.3 e | slow | met |
| Gain at the shaper peak | 20 to 35 mV/ke | 22.30 to 31.07 mV/ke | slow, fast | met |
| Peak nonlinearity, 1 to 20 ke | at most 3% | 1.95% | fast | met |
| Baseline shift, 0 to 5 nA at 70 C | at most 10 mV | 1.25 mV | typical | met |
| Supply rejection at 1 MHz | at least 30 dB | 43.0 dB | slow | met |
| Injected charge, deviation from its line, 5 mismatch samples | at most 2% of full scale | 0.19% | slow_cold | met |
| Smallest DAC step, 5 mismatch samples | at least 1 e | 351 e | fast | met |
| Charge at code 63, 5 mismatch samples | at least 20,000 e | 23,948 e | fast | met |
| Acquisition power | at most 60 uW | 57.5 uW | typical | met |
| Whole channel with sequencer, wrong or missing hits | 0 | 0 | every corner | met |
| Charge amplifier peaking, Cdet 0 and 30 fF | at most 1 dB | 0.668 dB | slow, 30 fF | met |
| Shaper amplifier peaking | at most 1 dB | 0.48 dB | slow | met |
| Compensation current overshoot, 1 to 3 nA step | at most 10% | 0.053% | slow | met |
| Start-up from a supply ramp | at most 1000 us | 445 us | slow | met |
| Model against transistors, shaper peak at 10 ke | at most 5% | 1.31% | slow_cold | met |
| Bisection on transistors against the model's code | at most 1 code | 0 | every corner | met |
| Sequencer testbench around the model | 0 failures | 0 | logic | met |
| Icarus reset test with the kit's clock gates | 0 unknown outputs | 0 | logic | met |
| Setup and hold slack of the routed sequencer, 5% derate | at least 0 | 4.12 ns, 0.20 ns | slow, fast Liberty | met |
| Routing DRC and antenna violations | 0 | 0 | routed | met |
| Core loop peaking, core alone (`signoff/frontend.toml`) | at most 1 dB | 0.50 dB | slow, 30 fF | met |
| Count of 20 ke pulses at a 1 ke threshold (project) | 0 errors | 0 | slow | met |
| Leakage shot noise against the CR-RC value (project) | 0.9 to 1.1 | 0.913 | fast | met |
| Peaking time at 1 ke (project) | 31.5 to 58.5 ns | 36.4 to 56.2 ns | fast, slow | met |
| Baseline shift, 30 mismatch samples (project) | at most 10 mV | 2.04 mV | fast | met |
| Discriminator trip point, 5 samples (project) | within 10 mV | 3.99 mV | fast | met |
| Discriminator decisions at 2 mV, 5 samples (project) | 0 errors | 0 | slow_cold, fast | met |
| Threshold seen by a hit, 30 mismatch samples (project) | within 500 e | 235 e | slow_cold | met |
| Return current IK from the model bench (project) | 3.2 to 4.8 nA | 4.21 nA | typical | met |
| ENC stretch goal | at most 130 e | 127.3 e | slow | met (stretch) |
| Return to baseline after 20 ke, stretch goal | at most 1 us | 1.77 us | fast | missed (stretch) |

The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 70 C, res and cap high), fast (ff, 1.98 V, 0 C, res and cap low) and slow_cold (ss, 1.62 V, 0 C, res and cap high). The baseline rows run each corner at 70 C. Five faults are planted in the two configurations, and four are caught. The threshold row read -598 e at slow in the run before, because the shaper amplifier's input offset (4.7 mV sigma at slow) reached SHOUT at unity DC gain. Larger devices in that amplifier cost its loop bandwidth at slow (`doc/failures.md` records the attempts), so the shaper now holds a slow baseline holder that sets the fast amplifier's reference, and the row reads -196 to 235 e over its 120 samples. With the holder, VBL's filter decoupled to VDD (the planted fault bias_vbl_filter_to_vdd) leaves 30.2 dB of supply rejection at slow, inside the 30 dB row, so that fault is listed as not caught. The holder has a planted fault of its own, which is caught. The injection bench is back at 2 us a code, and its worst deviation is 0.19%.

### Supply rejection over the band

The specification's 30 dB of supply rejection holds from 1 kHz to 100 MHz, and the project row supply_rejection_band reads the worst point of the sweep. The bias references, the shaper's output stage and the injection DAC's rest state were reworked for it (see the datasheet). `signoff sim` of the supply rejection bench on commit 2a500ee, with the extracted core, gives:

| Corner | At 1 MHz (locked row) | Worst, 1 kHz to 100 MHz | At |
|---|---|---|---|
| typical | 48.3 dB | 24.8 dB | 40 MHz |
| slow | 46.0 dB | 24.9 dB | 35 MHz |
| fast | 49.2 dB | 23.6 dB | 45 MHz |
| slow_cold | 46.3 dB | 26.3 dB | 40 MHz |

The band row is missed and stands in `signoff/pending`. At 35 to 45 MHz the drawn core's own supply gives -26.2 to -29.8 dB at SHOUT and the comparator's about -34 dB, while the bias, the shaper and the DAC each give -40 dB or less. The planted fault bias_vbl_filter_to_vdd is caught again on a patched copy, by the band row and by the 1 MHz row, but signoff cannot count a catch on a row that is already open, so it is listed as well.

### Peaking time

From the same run, the noise bench (1 ke) and the recovery bench (20 ke), measured from the start of the charge:

| Corner | 1 ke | 20 ke |
|---|---|---|
| typical | 45.2 ns | 44.1 ns |
| slow | 56.2 ns | 57.1 ns |
| fast | 36.4 ns | 31.1 ns |
| slow_cold | 53.4 ns | 54.1 ns |

The spread follows the res and cap corners, which move both time constants together. At fast the 20 ke pulse peaks early because the shaper's output stage slews on its rising edge and the peak flattens.

### Overload recovery

A 100 ke hit used to pump the baseline holder, and SHOUT's baseline was still 2.2 to 3.5 mV high 10 us later (the overload bench on the first holder, commit 0dae25e, typical, slow and fast). The holder's input is now held open while OUT is overloaded (see the datasheet), and the project row overload_baseline bounds the baseline 10 us after a 100 ke hit within 2 mV at every corner. The rows that the shaper touches were run again one bench at a time with `signoff sim` on commit 2560ce6, with the extracted core. The whole CI was not run, so the table above is still that of 8c6c507.

| Row | Limit | typical | slow | fast | slow_cold |
|---|---|---|---|---|---|
| Baseline 10 us after 100 ke (project) | within 2 mV | -0.15 mV | -0.21 mV | -0.14 mV | -0.97 mV |
| Supply rejection at 1 MHz | at least 30 dB | 44.5 dB | 43.1 dB | 45.6 dB | 43.2 dB |
| Shaper amplifier peaking | at most 1 dB | 0.05 dB | 0.60 dB | 0.07 dB | 0.20 dB |
| Charge amplifier peaking, Cdet 0 and 30 fF | at most 1 dB | 0.63 dB | 0.67 dB | 0.54 dB | 0.58 dB |
| ENC at 30 fF, 1 nA (estimate) | at most 200 e | 111.6 e | 126.3 e | 101.1 e | 113.0 e |
| Gain at the shaper peak | 20 to 35 mV/ke | 26.02 mV/ke | 22.30 mV/ke | 31.89 mV/ke | 22.31 mV/ke |
| Peak nonlinearity, 1 to 20 ke | at most 3% | 0.35% | 0.13% | 2.77% | 0.14% |
| Peaking time at 1 ke (project) | 31.5 to 58.5 ns | 45.5 ns | 56.7 ns | 36.5 ns | 53.7 ns |
| Threshold seen by a hit, 30 samples (project) | within 500 e | -215 to 231 e | -277 to 241 e | -165 to 221 e | -246 to 274 e |
| Return to baseline after 20 ke, stretch | at most 1 us | 1.25 us | 1.50 us | 1.73 us | 1.46 us |
| Start-up from a supply ramp | at most 1000 us | 366 us | 444 us | 314 us | 395 us |
| Baseline shift, 0 to 5 nA at 70 C | at most 10 mV | 1.23 mV | 1.16 mV | 1.32 mV | 1.16 mV |
| Baseline shift, 30 mismatch samples (project) | at most 10 mV | 0.72 to 1.44 mV | 0.69 to 1.36 mV | 0.95 to 1.53 mV | 0.69 to 1.36 mV |
| Acquisition power | at most 60 uW | 57.49 uW | | | |
| Whole channel with sequencer, wrong or missing hits | 0 | 0 | 0 | not run | not run |
| Count of 20 ke pulses at a 1 ke threshold (project) | 0 errors | | 0 | | |

The res_high_po filter resistor loads SHOUT with its substrate capacitance, which the old res_xhigh_po did not have in ngspice at all. That took shaper peaking at slow from 0.48 to 0.60 dB and the nonlinearity at fast from 1.95% to 2.77%, the thinnest margin now (see `doc/failures.md`). The crossing at ss with res and cap low, which read 2.66% before, was not run again. The planted fault shaper_holder_inputs_swapped was applied to a copy of commit 2560ce6 and reads 12.0 dB of supply rejection at typical, so it is still caught. Not run again with the new holder: the channel bench at fast and slow_cold, compensation, the model benches, `make crossings`, `make pulses` and `make enc-cdet`.

### Noise budget

`make noise-budget` (`runs/noise_budget/result.txt`, run again on commit 2318493 with the holder's filter in res_high_po) lists the integrated output noise by device, on the schematics, where the devices keep their names. ENC there is 105.3 e at typical and 120.1 e at slow, against 111.6 e and 126.3 e with the extracted core (the noise bench on commit 2560ce6). The baseline holder's devices are listed whatever their share, and the record also holds their per-source lines, where both segments of RF make thermal noise. Together they carry about 0.2% of the output noise power, the most of it in the mirror MNHA and MNHB (0.05% and 0.07%) and in RFA (0.03%).

| Device | Share at typical | Share at slow |
|---|---|---|
| MKc, Krummenacher sink | 31.4% | 31.0% |
| M1, charge amplifier input | 15.8% | 13.2% |
| MPIA, shaper input pair | 7.7% | 8.2% |
| RSA and RSB, shaper mirror degeneration | 6.0% | 6.0% |
| MKb | 4.4% | 5.2% |
| Leakage shot noise | 3.7% | 3.6% |
| MP5, tail cascode | 2.8% | 2.8% |
| baseline holder, every device | 0.18% | 0.20% |

### Corner crossings

`make crossings` (`runs/crossings/result.txt`, run on commit 93c3920, the first with the baseline holder) ran the shortest bench of each block once at the crossings of the specification's ranges, with the extracted core and no mismatch. Every row holds there.

| Crossing | ENC | Gain | Nonlinearity | Supply rejection | Charge amplifier peaking |
|---|---|---|---|---|---|
| slow_cold (ss, 1.62 V, 0 C) | 113.6 e | 22.31 mV/ke | 0.12% | 43.0 dB | 0.58 dB |
| fast and hot at low supply (ff, 1.62 V, 70 C) | 109.9 e | 30.13 mV/ke | 0.88% | 42.4 dB | 0.74 dB |
| ss with res and cap low (1.62 V, 70 C) | 114.7 e | 33.08 mV/ke | 2.66% | 47.6 dB | 0.79 dB |
| ff with res and cap high (1.98 V, 0 C) | 116.9 e | 22.11 mV/ke | 0.14% | 42.4 dB | 0.44 dB |

Before CT the charge amplifier's peaking read 1.014 dB at ss with res and cap low. The peak sat at 1.6 MHz, in the return loop, where the capacitance of the Krummenacher pair's own well on TAIL adds a pole. CT, about 4 fF from OUT to TAIL, damps it and moved the gain at slow_cold by 0.2% (see the drawn core in `doc/failures.md`, which also records the two earlier attempts). The nonlinearity at that crossing is the thinnest margin left. It read 2.13% before CT, 2.43% with CT (commit ce1f652) and 2.66% with the baseline holder, where the 20 ke peak came out 1.4% higher and the 1 ke peak unchanged.

## Running it

```
make channel      # netlist, build the sequencer, run the whole channel at the typical corner
make check        # unit tests, signoff run on every configuration in signoff/, then the pending list
```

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
| Icarus Verilog 13 | compiles the sequencer for d_cosim, the model, the testbenches and the kit's clock-gate models |
| OpenROAD flow scripts in `$FLOW_HOME`, with OpenROAD and Yosys | the sequencer's place and route on sky130hd, and its timing at the slow and fast Liberty corners |
| Python 3 with pytest and NumPy | measurement code in `tools/` and its tests |
| matplotlib (PyPI) | the datasheet's curves, installed by `make plots` only |
| SKY130 PDK (sky130A) in `$PDK_ROOT` | device models and the sky130_fd_sc_hd transistor netlists |

## CPU time

Each ngspice run is single-threaded. The whole `.ci/run` of commit 8c6c507 took 24.6 minutes of wall time on 8 cores (1475 s), of which `signoff run signoff/channel.toml` spent 1322 s on its benches and 139 s on the planted faults. Its runs add up to about 9,600 s. The co-simulated decks set ngspice's xtrtol to 7, because any XSPICE device otherwise lowers trtol from 7 to 1 for the whole circuit, and they use the KLU solver. That more than halved their time against the run of commit 85926d5, which took 37.5 minutes. The times below are the spans of single runs in the run of 8c6c507, with up to eight runs sharing the cores.

| Bench | Simulated | Time per run |
|---|---|---|
| model, block runs beside the bisection on transistors (about 20 us of the whole channel) | | 479 to 499 s, of which 402 to 419 CPU s is the bisection |
| channel, whole channel with the sequencer at 100 MHz | 17.6 us | 379 to 395 s |
| compensation, with its DC sweeps of node C | 150 us | 187 to 524 s |
| startup, CLK static | 1.5 ms | 165 to 262 s |
| count_high, whole channel with the sequencer | 7.3 us | 232 s |
| flow, the sequencer through OpenROAD, two threads | | 195 s |
| linearity | 20 us | 137 to 159 s |
| model_parameters, block runs only | | 136 s |
| injection, one mismatch sample | 128 us | 50 to 65 s |
| power, whole channel with the sequencer | 2 us | 53 s |
| sequencer testbench in Icarus | | 26 s |
| discriminator, one level and sample | clocked ramps | 8 to 11 s |
| baseline, one sample | DC | 2 to 12 s |
| overload, 100 ke (`signoff sim`, not the CI run) | 11.1 us | 29 to 35 s |
| threshold, one sample | DC and 120 ns | 3 to 7 s |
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
