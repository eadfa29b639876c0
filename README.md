# sram9t_16x16

sram9t_16x16 is a 256-bit static RAM macro in SKY130, organised as 16 words of 16 bits, for 1.62 to 1.98 V and -20 to 85 C. Each bit is a nine-transistor cell: a cross-coupled core written through WR onto a write bitline pair, and a read port of two storage-gated NMOS on one RD-gated foot, so a read never loads the storage nodes. Each column ends in a self-shutting sense amplifier. Its latch stays coupled to the read bitlines, and its tail switch is driven by the AND of SE, DB and DB#, so the tail opens as soon as the outputs split and the low bitline stops draining.

The circuit is at its first cut. Every block is transistors at schematic level, with estimated wire loads and junction areas. Nothing is drawn yet.

## Block diagram

```
A[3:0] --> input_latch x4 --> predecoder x2 --> row_driver x16 --> RD[15:0], WR[15:0]
RE, WE --> input_latch x2 --> clock_gen --> RDEN, WREN ----------------^
CLK ------------------------> clock_gen --> PCH_B, WD, SE (to 16 columns, PCH_B also to the latches)
                              clock_gen --> READ --> delay_line --> SE_IN --> clock_gen
D[15:0] -> input_latch x16 -> D, D_B --+
                                       v
column x16: precharge, bitcell x16, write_driver, sense_amp, and3, dout_latch --> Q[15:0]
```

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK | input | 1 | A cycle starts on the rising edge. The low phase precharges |
| A | input | 4 | Word address |
| RE | input | 1 | Read enable |
| WE | input | 1 | Write enable. A cycle with RE and WE both high is a write |
| D | input | 16 | Write data |
| Q | output | 16 | Read data, held until the next read. Unknown until the first read |
| VDD, VSS | supply | | 1.62 to 1.98 V |

The input latches are transparent while PCH_B is low and close when it rises, about 0.3 ns after CLK at tt.

## Results

Every figure below comes from the schematic (no layout exists yet), from the run named in the last column. "CI run" is `signoff run -j 5 signoff/sram9t.toml` as `.ci/run` calls it, made on 2026-12-24 from commit ba1a9ce, on a clean clone with an empty HOME. Its verdict was SIGNOFF OPEN: every binding row that is built is met, and what failed (the six rows of the model and the self-test, which are not built) stands in signoff/pending.

| Row | Limit | Result | Corners of the result | Run |
|---|---|---|---|---|
| function_tt: bits wrong, whole macro, checkerboard and its inverse | 0 | 0 | tt | CI run, bench macro |
| function: bits wrong, whole macro, words 0, 5, 10 and 15 | 0 | 0 at every corner | tt, ss, ff, sf, fs | CI run, bench macro_corner |
| active_current: average supply current at 10 MHz | at most 60 uA | 29.0 uA | tt | CI run, bench macro |
| standby: supply current, clock stopped | at most 3 uA | 1.29 uA at ff (tt 0.035, ss 0.028, sf 0.023, fs 0.385) | ff binds | CI run, bench macro_corner |
| standby_stretch (stretch) | at most 0.5 uA | 1.29 uA at ff, missed, listed in signoff/pending | ff | CI run, bench macro_corner |
| read_access: clock to valid Q | at most 6 ns | 2.37 ns at ss (tt 1.47, ff 1.22, sf 2.15, fs 1.87) | every corner | CI run, bench slice |
| read_access_stretch (stretch) | at most 4 ns | 2.37 ns at ss, met | every corner | CI run, bench slice |
| read_bits: bits read wrong over mismatch | 0 | 0 in each of 60 samples (20 each at tt, ss, fs) | tt, ss, fs | CI run, bench slice |
| sense_stability: tail restarts in a read, clock held high | 0 | 0 at every corner | every corner | CI run, bench slice |
| write_time: clock to cell settled | at most 2.5 ns | 1.03 ns at ss (tt 0.67, ff 0.54, sf 0.90, fs 0.84) | every corner | CI run, bench slice |
| hold_snm: hold noise margin, least over mismatch | at least 200 mV | 578 mV (least of 100 samples, at -20 C) | ss at -20 and 85 C | CI run, bench snm |
| read_energy: saving of the self-shutting amplifier against the reference | at least 20 % | 30.3 % (one column over a read of 1 and a read of 0: 485 fJ against 696 fJ) | tt | CI run, bench energy |
| input_setup (the project's own row, no bound) | none | +0.015 ns at sf (tt -0.061, ss -0.014, ff -0.067, fs -0.120) | every corner | CI run, bench input_timing |
| input_hold (the project's own row, no bound) | none | 0.362 ns at ss (tt 0.243, ff 0.187, sf 0.329, fs 0.263), listed in signoff/pending | every corner | CI run, bench input_timing |
| model_access, bist_bench, bist_reset, bist_routing, bist_setup, bist_hold | | not built yet, listed in signoff/pending | | |

The planted fault (tests/faults/amp_tail_on_se.patch, the amplifier's tail driven by SE alone) is caught by the energy bench in the same CI run: its saving falls to 7.0 %.

## Set-up

Two commands do all the set-up on a fresh machine of the project's kind. The first writes a checkerboard and its inverse into the whole macro and reads them back at typical (about 30 CPU-minutes and 3.0 GB). The second runs the project's own tests.

```
make bench BENCH=macro CORNER=tt
make test
```

`bash .ci/run` does what CI does: it installs Tcl, make and GNU time, types out the generated files again and checks that they match the committed ones, builds every netlist from the xschem schematics, runs `make test`, runs the whole sign-off and prints the pending list.

`signoff` is a required tool that this repository does not contain. It is installed on the project's machines and judges every bench against the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. Today the run ends in `SIGNOFF OPEN`, because the model, the self-test and the layout are still to come. Everything that is not met or not built stands in `signoff/pending` with its reason.

## Files

| Path | Contents |
|---|---|
| xschem/src/*.tcl | Leaf block descriptions, with the reason for each size beside the device |
| xschem/*.sch | Leaf schematics, typed out from those descriptions by xschem/mksch.tcl |
| netlist/column.spice, netlist/sram9t_16x16.spice | Column and top, typed out by netlist/mktop.tcl |
| netlist/wires.spice | Estimated wire loads, with the estimate beside each |
| benches/*.sp | ngspice testbenches, one a bench |
| benches/*.tcl | Measurements of the benches, and benches/mkstim.tcl, which types out the input sequences |
| signoff/ | Sign-off configuration, the copy of the locked limits, and the pending list |
| tests/ | The project's tests of its own measurements, with their inputs in tests/cases, and the planted fault in tests/faults |
| doc/ | Design review, failures met on the way, and the self-test interface |

## Measured cost

One run of each bench at tt on this machine (8 cores, 24 GB), measured with GNU time around `signoff sim signoff/sram9t.toml BENCH --corner tt --samples 0`, the six benches at once, on 2026-12-24 from commit ba1a9ce. Times are user and system CPU seconds of the single ngspice thread and its post script.

| Bench | Runs in CI | CPU of one run at tt | Peak memory | Architecture's budget a run |
|---|---|---|---|---|
| macro | 1 | 1776 s (29.6 min) | 3.0 GB | 30 min: met |
| macro_corner | 5 | 669 s (11.1 min) | 3.0 GB | 10 min: over |
| slice | 65 (5 corners and 60 mismatch samples) | 54.3 s | 0.59 GB | 40 s: over |
| snm | 100 (50 samples at each temperature) | 2.5 s | 0.10 GB | 6 s: met |
| energy | 2 (the bench and the planted fault) | 10.1 s | 0.44 GB | 2 min: met |
| input_timing | 5 | 130 s | 0.75 GB | none set (the project's own bench) |

macro_corner and slice take longer than their budgets, and this is listed in signoff/pending (bench_cost). The whole of `.ci/run` on a clean clone of ba1a9ce took 37 minutes of wall time (2220 s, of which `signoff run -j 5` took 2212 s), with a peak of 3.0 GB in any one process. A later clean-clone run, from commit bfd7437, whose changes since ba1a9ce touch only the README, the design review and the pending list, printed the same figures and took 27 minutes (1644 s, of which `signoff run -j 5` took 1640 s).
