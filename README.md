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

Every figure below comes from the schematic (no layout exists yet), from the run named in the last column. "CI run" is `signoff run -j 5 signoff/sram9t.toml` as `.ci/run` calls it, made on 2026-12-24 from commit RESULTS_COMMIT.

RESULTS_TABLE

## Set-up

Two commands do all the set-up on a fresh machine of the project's kind. The first writes a checkerboard and its inverse into the whole macro and reads them back at typical (about 40 CPU-minutes and 4.5 GB). The second runs the project's own tests.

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

One run of each bench at tt on this machine (8 cores, 24 GB), measured with GNU time around `signoff sim ... --corner tt --samples 0`. Times are CPU seconds of the single ngspice thread and its post script.

COST_TABLE
