# sram9t_16x16

sram9t_16x16 is a 256-bit static RAM macro in SKY130, organised as 16 words of 16 bits, for 1.62 to 1.98 V and -20 to 85 C. Each bit is a nine-transistor cell: a cross-coupled core written through WR onto a write bitline pair, and a read port of two storage-gated NMOS on one RD-gated foot, so a read never loads the storage nodes. Each column ends in a self-shutting sense amplifier. Its latch stays coupled to the read bitlines, and its tail switch is driven by the AND of SE, DB and DB#, so the tail opens as soon as the outputs split and the low bitline stops draining.

One column (sixteen cells, precharge, write driver, sense amplifier, AND and output latch) is drawn in Magic and signed off on its own: DRC clean, LVS matched, extracted capacitance only. Every bench of the macro simulates that extraction in place of the column's schematic. The rest of the periphery is transistors at schematic level, with estimated wire loads outside the drawn column.

A real-number SystemVerilog model of the macro (model/sram9t_16x16.sv) takes its parameters from block runs at each corner, and a March C- self-test (rtl/bist.sv), started from a TEST pin, returns a pass flag and the first failing address; it runs against the model in Icarus and goes through the kit's stock OpenROAD flow. The datasheet is in the doc folder.

![The drawn column, cut into three lengths and laid on its side: output latch, AND, sense amplifier and write driver at the left of the top band, the sixteen cells along the bands, the precharge at the right of the bottom band](doc/column.png)

## Block diagram

```
A[3:0] --> input_latch x4 --> predecoder x2 --> row_driver x16 --> RD[15:0], WR[15:0]
RE, WE --> input_latch x2 --> clock_gen --> RDEN, WREN ----------------^
CLK ------------------------> clock_gen --> PCH_B, WD, SE (to 16 columns)
                              clock_gen --> LG (to the 22 input latches)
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
| VDD | supply | | Periphery, 1.62 to 1.98 V |
| VDDA | supply | | The array's cells, tied to VDD in use. A rail of its own, so that the array's current can be measured apart |
| VSS | supply | | Ground |

The input latches are transparent while LG is low. LG is a lightly loaded copy of PCH_B, so they close about 0.11 ns after CLK at tt, and A, D, RE and WE need at most 0.084 ns of hold.

## Layout

| Figure | Value | Budget |
|---|---|---|
| Cell | 3.44 x 5.16 um, 17.75 um2 | at most 20 um2 |
| Column at its pitch | 3.44 x 135.1 um, 465 um2 (532.6 um2 as signoff measures it, with the edge rails and vias that overhang by 0.25 um) | at most 600 um2 |
| Read bitline, extracted wiring | 21.0 fF each of RBL and RBLB | 8 fF estimated |
| Write bitline, extracted wiring | 20.0 fF each of WBL and WBLB | 8 fF estimated |
| Wordline across one column | WR 1.46 fF, RD 1.32 fF | 11 fF for sixteen columns estimated |
| PCH_B, SE, WD across one column | 16.9, 4.1 and 1.0 fF | 18 fF for sixteen columns estimated |

The capacitances are Magic's capacitance-only extraction of the column (`signoff extract signoff/column.toml column`, the same that the CI run simulates). The read lines are 2.6 times the estimate; their largest parts are the grounded shield and substrate (7.1 fF) and the neighbouring write line (6.3 fF). PCH_B runs the column's height from the amplifier's equalizers to the precharge, which is why its buffer in clock_gen was widened.

The layout scripts place the kit's device generators and paint the wires between them, one script a block, and column.tcl assembles the blocks. The bitlines run WBL, RBL, VSS, RBLB, WBLB. The amplifier's pairs, coupling gates and equalizers, the AND's two data inputs and the output latch's two detectors are mirror images about the column's centre line, and the tail sits on the axis. column_ref differs only in the two straps that tie the AND's data inputs to VDD.

The cells' n-wells, one to each mirrored pair of cells, join VDDA; the precharge's, the amplifier's, the AND's (shared with the output latch's enable inverter) and the output latch's two join VDD. The nearest wells at different potential, those of cells 14 and 15 and of the precharge, are 4.26 um apart, against the 1.27 um of nwell.2a. These come from the GDS that `make layout` writes, with Magic naming the net under a point of each merged well.

## Results

"CI run" is `bash .ci/run` on a clean clone of commit b496cfb with an empty HOME, made on 2026-12-25: `signoff run -j 7 signoff/column.toml`, then `signoff run -j 7 signoff/sram9t.toml`. The column's configuration ended in SIGNOFF PASS. The macro's ended in SIGNOFF OPEN: 20 of its 24 rows passed, and read_energy_corners, sense_offset, sense_offset_mean and sense_offset_nominal, all own rows, stand in signoff/pending with their attempts. The run exited 0. Its circuit is that of the CI run of commit e6042b9 (2026-12-24), whose figures it repeats wherever both measured; macro_corner now sets gmin to 1e-15 (ngspice's default of 1e-12 puts about 2 pA on each junction, a floor under a leakage figure), which lowered the standby figures.

"Slice runs" are `signoff sim signoff/sram9t.toml slice --samples 0` at each corner, outside CI, on the code that added the loop measure, 2026-12-25 (the CI run does not print that figure's table). "Trial" figures come from a redesign of the AND and output latch that was drawn and extracted outside this repository and did not land (failures note).

"Extracted" means the drawn column's extraction with the other blocks as schematic (signoff's table says "on the schematic" for these rows, since the other blocks are schematic); "schematic" means no block drawn; "model" means the real-number model.

| Row | Limit | Result | Netlist | Run |
|---|---|---|---|---|
| function (column configuration): bits wrong, drawn column alone | 0 | 0 at tt, ss, ff, sf and fs | extracted | CI run, bench column |
| function_tt: bits wrong, whole macro, checkerboard and its inverse | 0 | 0 | extracted | CI run, bench macro |
| function: bits wrong, whole macro, words 0, 5, 10 and 15 | 0 | 0 at tt, ss, ff, sf and fs | extracted | CI run, bench macro_corner |
| active_current: average supply current at 10 MHz | at most 60 uA | 46.5 uA | extracted | CI run, bench macro |
| standby: supply current, clock stopped | at most 3 uA | 0.053 uA at ff (array -0.0004, periphery 0.054); tt 0.020, ss 0.018, sf 0.015, fs 0.035 (gmin 1e-15; 0.060 at ff with the default gmin, CI run of commit e6042b9) | extracted | CI run, bench macro_corner |
| standby_stretch (stretch) | at most 0.5 uA | 0.053 uA at ff, met | extracted | CI run, bench macro_corner |
| read_access: clock to valid Q | at most 6 ns | 2.69 ns at ss (tt 1.74, ff 1.39, sf 2.44, fs 2.17) | extracted | CI run, bench slice |
| read_access_stretch (stretch) | at most 4 ns | 2.69 ns at ss, met | extracted | CI run, bench slice |
| read_bits: bits read wrong over mismatch | 0 | 0 in each of 60 samples (20 each at tt, ss, fs) | extracted | CI run, bench slice |
| read_bits_sf (own row): bits read wrong over 20 samples at sf | 0 | 0 in each of 20 samples | extracted | CI run, bench slice |
| sense_stability: tail restarts in a read, clock held high | 0 | 0 at every corner | extracted | CI run, bench slice |
| write_time: clock to cell settled | at most 2.5 ns | 1.31 ns at ss (tt 0.83, ff 0.67, sf 1.13, fs 1.03) | extracted | CI run, bench slice |
| hold_snm: hold noise margin, least over mismatch | at least 200 mV | 578 mV (least of 100 samples, at -20 C) | schematic (the cell alone) | CI run, bench snm |
| read_energy: saving of the self-shutting amplifier against the reference | at least 20 % | 22.2 % (766 fJ against 985 fJ over a read of each value and its precharge) | extracted, both paths | CI run, bench energy |
| read_energy_corners (own row): the saving at ss, ff, sf and fs | at least 20 % | 12.45 % at ff and 18.78 % at fs, missed, listed in signoff/pending with three attempts; ss 25.94, sf 23.49 | extracted, both paths | CI run, bench energy |
| read_energy_stretch (stretch) | at least 38 % at tt | 22.24 %, missed | extracted, both paths | CI run, bench energy |
| model_access: model against transistors, nominal read | at most 15 % | 0.77 % at ss (model 2.705 ns, transistors 2.685 ns); tt 0.11, ff 0.33, sf 0.13, fs 0.05 % | model against extracted | CI run, bench model |
| bist_bench: failures of the self-test's bench | 0 | 0 of 10 cases | model and RTL in Icarus | CI run, bench bist |
| bist_reset: unknown outputs from reset through a run | 0 | 0 | model and RTL in Icarus | CI run, bench bist |
| bist_routing: routing violations | 0 | 0 | stock flow, sky130hd | CI run, bench bist_flow |
| bist_setup: worst setup slack, slow and fast, 5 % derate | at least 0 ns | +0.257 ns (slow; +0.091 before the reset synchroniser, CI run of commit e6042b9) | stock flow, sky130hd | CI run, bench bist_flow |
| bist_hold: worst hold slack, slow and fast, 5 % derate | at least 0 ns | +0.052 ns (fast, the synchronised reset's removal check; +0.039 at slow before the synchroniser, on RESET_N's own) | stock flow, sky130hd | CI run, bench bist_flow |
| input_setup (own row) | at most 0.5 ns | 0.191 ns at sf (tt 0.101, ss 0.178, ff 0.073, fs 0.079) | extracted | CI run, bench input_timing |
| input_hold (own row) | at most 0.1 ns | 0.084 ns at sf (tt 0.031, ss 0.071, ff 0.016, fs 0.005) | extracted | CI run, bench input_timing |
| sense_offset (own row): offset sigma, 50 samples at fs and at sf | at most 15 mV | 19.06 mV at fs (mean +4.52, largest distance from the mean 2.67 sigmas, sample 23); at sf 4 of 50 searches end with Q at 0.95 V, so the row is not measured there (the other 46: sigma 11.94 mV, mean -36.57); missed, listed in signoff/pending; 10.9 mV at fs on the schematic | extracted | CI run, bench offset; the statistics of the samples that decided, by offset_spread.tcl's figures on the run's sample logs |
| sense_offset_mean (own row), fs and sf | within 5 mV of zero | +4.52 mV at fs; not measured at sf, as above; listed | extracted | CI run, bench offset |
| sense_offset_nominal (own row): offset without mismatch at every corner | within 5 mV of zero | -27.4 mV at tt, -58.7 ss, -28.1 ff, -31.4 sf, -54.2 fs, missed, listed | extracted | CI run, bench offset |
| read_split (own row): split at SE, mean less three sigma, 20 samples at fs | at least 75 mV | 98.0 mV (mean 114.6, sigma 5.5) | extracted | CI run, bench slice |

The read margin at fs: the least split over the samples (106 mV, CI run) is 5.6 offset sigmas of the extracted amplifier (19.1 mV), and the mean split (114.6 mV) is 6.0. Against the offset without mismatch at fs (-54.2 mV, CI run) the least split leaves 52 mV, 2.7 sigmas, so half of the split that the sigma figures count is taken by the built-in offset. Without the five outlying offset samples (see signoff/pending), the offset sigma is 11.8 mV and the least split 9.0 sigmas.

The slice prints where the self-shutting path's low read line stops and how long its tail loop takes, from the lower of DB and DB# falling through 0.7 VDD (which stands in for the AND's threshold) to the tail below 0.3 V (slice runs, without mismatch):

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Lowest read line (V) | 0.713 | 0.551 | 0.879 | 0.409 | 0.758 |
| Tail loop (ps) | 229 | 296 | 198 | 274 | 262 |

The architecture gives the AND 60 ps for that loop; the loop here is three to five times longer, and the line falls on past the threshold for as long as the loop takes (at tt it stops 0.55 V below 0.7 VDD).

The read_energy figure of the CI run before (commit cafb4a8, 15.7 %) came from a start state that the operating point set: the energy bench wrote only the two rows it reads and left the other cells and both output latches where ngspice's operating point put them, and Sparse 1.3 and KLU put them differently (15.7 and 22.9 %). The bench now writes every row and reads once before the measured reads, and the two solvers agree within 0.2 % (see the failures note in the doc folder).

The input pins' capacitance (CLK 25.1 fF, each of A, D, RE and WE 1.54 fF, the largest edge at tt) has no limit and so no row; the pin-capacitance bench prints it and the datasheet quotes it with its run.

The crossings outside CI (ss at 85 C, ff at 1.62 V, ff at -20 C, tt at 1.62 and 1.98 V) are recorded in the crossings note (doc folder): every row that they judged was met, with the drawn column extracted.

Planted faults, each a patch applied to a copy by signoff's faults check (CI run: all three of the macro's configuration caught, and the column's):

| Fault | Slip | Caught by | Figure with the fault |
|---|---|---|---|
| tests/faults/amp_tail_on_se.patch | The product column's AND left on the reference's VDD straps, in the layout and the netlist alike | read_energy | 0 % saving at tt (signoff sim energy on a patched copy, extracted) |
| tests/faults/wd_driver_decimal.patch | clock_gen's WD pull-up drawn 0.5 um wide instead of 5.0 um | write_time | 4.42 ns at ss against 1.31 (slice on a patched copy); the model's write time moves from 1.28 to 4.12 ns |
| tests/faults/bist_m3_upward.patch | The self-test's fourth march element run upward instead of down | bist_bench | the coupled-pair case reports address 0 where March C- predicts 12 |
| tests/faults/rbl_via_missing.patch | The via from RBL down to the amplifier left out of the layout | LVS of the column | LVS fails on the copy |

## Set-up

Two commands do all the set-up on a fresh machine of the project's kind. The first builds the netlists from the schematics and the column's layout from its script, then writes a checkerboard and its inverse into the whole macro, with the drawn column extracted, and reads them back at typical (about 37 CPU-minutes and 3.3 GB). The second runs the project's own tests; one of them draws a plot and needs gnuplot (`apt-get install -y gnuplot-nox`).

```
make bench BENCH=macro CORNER=tt
make test
```

In a fresh clone with an empty HOME (2026-12-25, on the code that made the bench target build the layout), `make bench BENCH=energy CORNER=tt`, the same target with a bench of 25 s in place of the macro's, built the eleven netlists and both GDS files and ended with read_energy met (22.24 %), and `make test` passed every test. The macro's own 37-minute run was not tried that way.

`bash .ci/run` does what CI does: it installs Tcl, make, GNU time and gnuplot, types out the bench stimulus and the energy bench's test inputs (tests/cases/mkenergy.tcl) again and checks that they match the committed files, builds every netlist from the xschem schematics and the column's layout from its script, runs `make test`, runs the sign-off of the column and of the macro, and prints the pending list. `make offset-spread RUN=folder` prints, for each corner of an offset mismatch run that `signoff sim signoff/sram9t.toml offset --out folder` left, the offset's mean, sigma, the largest distance of a sample from the mean in sigmas and the samples beyond 3 sigma. `make crossings` runs the crossings, `make flow` runs the self-test through the stock OpenROAD flow into build/flow, and `make -j2 plots` draws doc/column.png from the layout and the datasheet's curves (doc/read_tt.png, doc/energy_tt.png, doc/butterfly_ss.png, doc/access_corners.png) with doc/plots.tcl from its own signoff sim runs under build/plots (about 7 CPU-minutes; it needs gnuplot, `apt-get install -y gnuplot-nox`).

`signoff` is a required tool that this repository does not contain. It is installed on the project's machines and judges every bench against the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. Everything that is not met or not built stands in `signoff/pending` with its reason.

## Files

| Path | Contents |
|---|---|
| xschem/*.sch | Leaf schematics, drawn in xschem, with the reason for each size beside the device |
| netlist/column.spice, netlist/sram9t_16x16.spice | Column (and its reference form) and top, written by hand |
| netlist/wires.spice | Wire loads outside the drawn column, with the estimate or extracted figure beside each |
| layout/ | Magic scripts, one a block (bitcell, precharge, write_driver, sense_amp, and3, dout_latch), each drawing its block in a cell of its own; common.tcl, the drawing procedures they share; column.tcl, which places the blocks, draws the lines through the periphery and writes column and column_ref |
| benches/*.sp | ngspice testbenches, one a bench |
| benches/*.tcl | Measurements of the benches, the command benches (input_timing, offset, model, bist, bist_flow), the inner-net helper, and benches/mkstim.tcl, which types out the stimulus |
| benches/bist_tb.sv | The self-test's bench around the model, with the faults that it places in the model's storage |
| model/sram9t_16x16.sv | Real-number model of the macro, its equations beside each stage |
| rtl/bist.sv | March C- self-test |
| flow/ | The stock OpenROAD flow's configuration, SDC and script for the self-test |
| signoff/ | The two configurations, the copies of the locked limits, and the pending list |
| tests/ | The project's tests of its own measurements, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | Datasheet, design review, failures met on the way, crossings, the self-test's interface and timing, and the curves and layout picture with their scripts (plots.tcl, layout_png.py) |

## Measured cost

CI is bounded at 60 minutes of wall time on 8 cores, with no single run over 45 minutes and at most 21 GB at once. The CI run (commit b496cfb) took 23.7 minutes on 8 cores: the column's configuration 21 s and the macro's 1391 s, with at most 3.3 GB in one process and `signoff run -j 7` (the six whole-macro runs and one small bench at a time). Every run but the whole-macro one had finished within 20 minutes; the whole-macro run set the wall time. A second clean-clone CI run, of commit 7ff8fbe (the same code, with the documents and the pending list's text taken from the first run), took 25.5 minutes (22.5 s and 1496 s) with the same verdicts. The same circuit's code took 24.8 minutes in another clean-clone CI run, tried as a new user would, and 36.5 to 43 minutes in the recorded runs of commits 0f40060 and e6042b9 (`-j 6`, 41 minutes for cef6284), so wall times differ by almost a factor of two between machines of the project's kind. Times below are each run's wall time in the CI run, from its run folders' file times, with the machine loaded by the other runs:

| Bench | Runs | Each run | Earlier (CI run of commit e6042b9) |
|---|---|---|---|
| macro | 1 | 21.7 min | 37 min |
| macro_corner | 5 | 5.2 to 6.1 min | 8.4 to 9.7 min |
| slice | 85 | 19 to 37 s | 45 to 93 s (65 runs) |
| snm | 100 | 0.8 to 1.2 s | 1 to 4 s |
| energy | 5 | 38 to 51 s | 90 s (1 run) |
| input_timing | 5 | 2.1 to 3.5 min | 4.6 to 12 min |
| offset | 105 | 5 to 12 s | 21 to 54 s (50 runs) |
| model | 5 | 1.2 to 1.4 min | 2 min |
| bist | 1 | 1.2 min | 1.5 min |
| bist_flow | 1 | 1.5 min | 3.4 min |
| pin_cap | no row, not run by CI | 13 s at tt, outside CI | new |

The benches solve with KLU. The whole-macro run at tt took 77 minutes with Sparse 1.3 in the CI run before; on macro_corner at tt KLU took 8.5 minutes against Sparse's 19.1 with the same figures (signoff sim outside CI). The energy bench now writes all sixteen rows and reads once before it measures, which made it nine times longer.
