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

The figures below come from one `signoff run signoff/channel.toml` of `make check` (RESULTS_RUN). Every figure is from the schematic netlists of the six leaf cells, with junction areas and estimated wire loads; no block is drawn yet, so nothing here comes from an extracted layout. The worst value over the corners is given.

RESULTS_TABLE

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

CPU_TABLE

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
