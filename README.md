# consort-charge

consort-charge is a charge-sensitive readout channel for one pixel of a pixelated X-ray sensor, in SKY130. A cascoded NMOS charge amplifier integrates the hit on a 10 fF MIM capacitor, a Krummenacher network returns its output to baseline at a constant 4 nA and sinks up to 5 nA of detector leakage, a CR-RC shaper with gain forms a pulse that peaks near 45 ns, and a latched discriminator compares it with the threshold pin VTH at 100 MHz. For production test, a 6-bit resistor-string DAC steps a 5 fF injection capacitor, and a SystemVerilog sequencer fires injections, counts hits and bisects the DAC code to the 50% point. The channel runs from 1.62 to 1.98 V at 0 to 70 C.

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

The figures below come from one `signoff run signoff/channel.toml` of `make check` (`.ci/run` on a clean clone of commit b9a9004, signoff 1.6c, verdict SIGNOFF OPEN). Every figure is from the schematic netlists of the six leaf cells, with junction areas and estimated wire loads; no block is drawn yet, so nothing here comes from an extracted layout. The worst value over the corners is given.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| ENC at 30 fF, 1 nA, with shot noise (estimate from .noise) | at most 200 e | 141.9 e | slow | met |
| Gain at the shaper peak | 20 to 35 mV/ke | 23.1 to 32.4 mV/ke | slow, fast | met |
| Peak nonlinearity, 1 to 20 ke | at most 3% | 0.46% | fast | met |
| Baseline shift, 0 to 5 nA at 70 C | at most 10 mV | 1.34 mV | fast | met |
| Supply rejection at 1 MHz | at least 30 dB | 45.5 dB | slow | met |
| Injected charge INL, 5 mismatch samples | at most 2% of full scale | 0.19% | slow_cold | met |
| Smallest DAC step, 5 mismatch samples | at least 1 e | 351 e | fast | met |
| Charge at code 63, 5 mismatch samples | at least 20,000 e | 23,948 e | fast | met |
| Acquisition power | at most 60 uW | 52.5 uW | typical | met |
| Whole channel with sequencer, wrong or missing hits | 0 | 0 | every corner | met |
| Charge amplifier peaking, Cdet 0 and 30 fF | at most 1 dB | 0.36 dB | slow | met |
| Shaper amplifier peaking | at most 1 dB | 0.59 dB | slow | met |
| Compensation current overshoot, 1 to 3 nA step | at most 10% | 0.005% | slow | met |
| Start-up from a supply ramp | at most 1000 us | 427 us | slow | met |
| Count of 20 ke pulses at a 1 ke threshold (project row) | 0 errors | 0 | slow | met |
| ENC stretch goal | at most 130 e | 141.9 e | slow | missed (stretch) |
| Return to baseline after 20 ke, stretch goal | at most 1 us | 2.39 us | fast | missed (stretch) |
| Model agreement, bisection, sequencer bench, reset test, slack, routing | | | | not built yet, pending |

The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 70 C, res and cap high), fast (ff, 1.98 V, 0 C, res and cap low) and slow_cold (ss, 1.62 V, 0 C, res and cap high). The baseline row runs each corner at 70 C. The gain sits 2.6 mV/ke under its upper limit at the fast corner, where the low cap corner makes Cf smaller. With R2 split into 16 segments in place of 8, the gain at typical moves from 27.42 to 27.62 mV/ke (0.7%, `make r2-segments`).

The Krummenacher loop is visible in the baseline bench at 70 C and typical: MKC sinks 5.5 nA at 1 nA of leakage and 9.5 nA at 5 nA, the pair is out of balance by only 0.13 and 0.16 nA, and OUT sits 1.9 mV from VFB.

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

## Tools

The project needs these on the machine, as the image provides them:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command: runs every bench at every corner and holds each figure to the specification |
| ngspice 45 with XSPICE d_cosim | every bench; the sequencer is co-simulated through Icarus |
| xschem | netlists the leaf cells with the PDK's xschemrc |
| Icarus Verilog 13 | compiles the sequencer for d_cosim |
| Python 3 with pytest | measurement code in `tools/` and its tests |
| SKY130 PDK (sky130A) in `$PDK_ROOT` | device models and the sky130_fd_sc_hd transistor netlists |

## CPU time

Each ngspice run is single-threaded. The times below are the wall times of the runs in the same `.ci/run`, with eight runs sharing eight cores, so each is close to its CPU time. The whole `signoff run` took 19.5 minutes and 117 CPU-minutes. Run again on the same clone with `-j 2` on two cores, it took 54 minutes and ended in the same verdict.

| Bench | Simulated | Time per run |
|---|---|---|
| channel, whole channel with the sequencer at 100 MHz | 16.4 us | 815 to 882 s |
| count_high, whole channel with the sequencer | 6.7 us | 304 s |
| startup, CLK static | 1.5 ms | 176 to 207 s |
| linearity | 20 us | 154 to 162 s |
| power, whole channel with the sequencer | 2 us | 140 s |
| injection, one mismatch sample | 128 us | 59 to 85 s |

`make cpu-slice` timed the first 2 us of the channel bench at the slow corner at 112 CPU seconds (`runs/cpu_slice/result.txt`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: csa, krummenacher, shaper, discriminator, injection_dac, bias |
| `spice/` | `channel` (the analog blocks with wire loads) and `channel_cosim` (with the sequencer, its bridges and the kit's clock gates) |
| `bench/` | one ngspice deck per bench, with the shared fixture |
| `rtl/` | the test sequencer |
| `tools/` | line fits, settling, overshoot and ENC from the noise spectrum, used as the benches' post scripts |
| `tests/` | unit tests of `tools/` |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `doc/` | the design review table and the failure notes |
| `runs/` | recorded longer runs |
