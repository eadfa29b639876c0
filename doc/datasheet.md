# sram9t_16x16 datasheet

sram9t_16x16 is a 256-bit static RAM macro in SKY130, organised as 16 words of 16 bits, for 1.62 to 1.98 V and -20 to 85 C. Each bit is a nine-transistor cell: a cross-coupled core written through WR onto a write bitline pair, and a read port of two storage-gated NMOS on one RD-gated foot, so a read never loads the storage nodes. Each column ends in a self-shutting sense amplifier: a cross-coupled latch whose inner nodes stay coupled to the read bitlines, with a tail switch driven by the AND of SE, DB and DB#, so the tail opens as soon as the outputs split and the low read bitline stops draining. A March C- self-test (rtl/bist.sv) and a real-number model (model/sram9t_16x16.sv) come with the macro. The macro has no trim.

Every figure below names the run that made it and says whether it comes from the model, the schematic, or the drawn column's extraction with the other blocks as schematic ("extracted").

Runs named below:

- **CI run**: `bash .ci/run` on a clean clone of commit b496cfb, 2026-12-25, with an empty HOME: `signoff run -j 7` of the column's configuration (SIGNOFF PASS) and of the macro's (SIGNOFF OPEN, with read_energy_corners, sense_offset, sense_offset_mean and sense_offset_nominal missed and listed in signoff/pending). Every transistor figure of the macro's configuration in that run simulates the drawn column's capacitance-only extraction with the other blocks as schematic. Its circuit is that of the CI run of commit e6042b9 (2026-12-24), whose figures it repeats where both measured; its macro_corner bench sets gmin to 1e-15 (ngspice's default of 1e-12 puts about 2 pA on each junction), which lowered the standby figures, and the figures of the earlier run named here come from that bench with the default gmin.
- **Slice runs**: `signoff sim signoff/sram9t.toml slice --samples 0` at each corner, outside CI, on the code that added the loop measure, 2026-12-25 (extracted); their loop delays are not in the CI run's table.
- **Crossings run**: `make crossings`, recorded in the crossings note, on the circuit of commit 492619b, which the CI run's circuit equals; its ff at -20 C whole-macro run was made again later with the benches' present solver settings.
- **Pin-capacitance run**: `signoff sim signoff/sram9t.toml pin_cap --corner tt`, outside CI, on the code that added the bench, 2026-12-25; schematic blocks (the input latches, clock_gen and the delay line, none of them drawn). Not run at the other corners.
- **Plot runs**: `make -j2 plots`, signoff sim runs under build/plots on the circuit of commit e6042b9; each curve names its run.

## Pins

| Pin | Direction | Width | Function |
|---|---|---|---|
| CLK | input | 1 | A cycle starts on the rising edge. The low phase precharges |
| A | input | 4 | Word address |
| RE | input | 1 | Read enable |
| WE | input | 1 | Write enable. A cycle with RE and WE both high is a write |
| D | input | 16 | Write data. A write writes the whole word |
| Q | output | 16 | Read data, held until the next read. Unknown until the first read after power-up |
| VDD | supply | | Periphery |
| VDDA | supply | | The array's cells. Tie to VDD; a rail of its own so that the array's current can be measured apart |
| VSS | supply | | Ground |

The self-test's pins (TEST, RESET_N, DONE, PASS, FAIL_ADDR) are on the self-test block, not on the macro; the self-test note describes them.

### Input capacitance

The charge that a sky130_fd_sc_hd__buf_2 puts into the pin over an edge of 100 ps at its input, over VDD, at tt (1.8 V, 25 C). The pin-capacitance bench simulates only what the top netlist hangs on the input pins, with its wire loads: the 22 input latches on LG, clock_gen with the delay line, and the LG, PCH_B, SE and WD wires. Each of A, D, RE and WE drives one input latch and nothing else, so A0 stands for A1 to A3 and D0 for D1 to D15, and RE and WE read the same. CLK drives only clock_gen's gates.

| Pin | Capacitance, largest edge (fF) | Least edge (fF) | Edges measured | buf_2 delay into the pin, rise and fall (ns) | Run |
|---|---|---|---|---|---|
| CLK | 25.1 (falling, in a write) | 22.45 (rising, idle) | rise and fall in an idle, a read and a write cycle | 0.151 and 0.150 (idle) to 0.153 (write) | Pin-capacitance run, schematic |
| A (A0) | 1.54 (falling, latches open) | 1.37 (rising, latches closed) | rise and fall with the latches open (CLK low) and closed (CLK high) | 0.073 and 0.105 | Pin-capacitance run, schematic |
| D (D0) | 1.54 | 1.37 | as A | 0.073 and 0.105 | Pin-capacitance run, schematic |
| RE | 1.54 | 1.37 | as A | 0.073 and 0.105 | Pin-capacitance run, schematic |
| WE | 1.54 | 1.37 | as A | 0.073 and 0.105 | Pin-capacitance run, schematic |

The gates on PCH_B, SE, WD, RDEN and WREN in the columns and row drivers are not in the bench; they sit three or more stages behind CLK's gates. The pins have no wire of their own in the netlist, so the figures hold no wire from the macro's edge to the latches and clock_gen.

Setup and hold are referred to the pins: they are measured from CLK at the macro's CLK pin to A, D, RE and WE at their own pins. In the whole-macro run at tt (bench macro, extracted; the design review's run, not repeated here), a sky130_fd_sc_hd__buf_2 takes 0.22 ns to carry CLK to the macro's pin against 0.07 ns for A0, and a user must budget that difference in the hold: inputs that the user's logic moves 0.15 ns after its own clock edge reach the pins together with CLK and break the 0.1 ns hold. That bench's CLK net also clocks the 16 sky130_fd_sc_hd__dfxtp_1 that capture Q, 1.79 fF each by the kit's Liberty; with those flops on the pin-capacitance bench's CLK (a check outside its committed deck), the buffer's rising delay is 0.229 ns, and into the macro's CLK pin alone it is 0.151 ns. Either way CLK's 25 fF is sixteen times an input's, and a driver of CLK must be sized, or its delay budgeted, for it.

## Timing

```
            |<------ high phase >= 5 ns ------>|<- low >= 3 ns ->|
 CLK   _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________/‾‾‾‾
            ^ edge (50 % of VDD)
 A, D, ==X=====stable=====X==========================================
 RE, WE    |<- tSU ->|<- tH ->|
              (before)  (after the edge)
 Q     ===============old Q===========X=====new Q (read)==============
            |<------------ tACC ----------->|
 cell  ==========old=========X===new (write)===========================
            |<------- tWR ------->|
```

The inputs go through latches that are open while LG is low (from shortly after CLK falls, once the wordlines are off) and close on CLK's rising edge. Setup and hold are given against that edge. Q changes only in a read, and holds through write and idle cycles and a stopped clock.

| Symbol | Parameter | Limit | Worst over the five corners | Netlist | Run |
|---|---|---|---|---|---|
| tSU | Setup of A, D, RE and WE before CLK rises | at most 0.5 ns | 0.191 ns at sf (tt 0.101, ss 0.178, ff 0.073, fs 0.079) | extracted | CI run, bench input_timing |
| tH | Hold of A, D, RE and WE after CLK rises | at most 0.1 ns | 0.084 ns at sf (tt 0.031, ss 0.071, ff 0.016, fs 0.005) | extracted | CI run, bench input_timing |
| tACC | CLK rising (50 %) to Q within 10 % of its rail, a read that changes Q | at most 6 ns (4 ns stretch) | 2.69 ns at ss (tt 1.74, ff 1.39, sf 2.44, fs 2.17) | extracted | CI run, bench slice |
| tWR | CLK rising (50 %) to both nodes of the written cell within 10 % of their rails | at most 2.5 ns | 1.31 ns at ss (tt 0.83, ff 0.67, sf 1.13, fs 1.03) | extracted | CI run, bench slice |
| tCH, tCL | CLK high and low phases | at least 5 ns and 3 ns | every bench of the slice and column runs at 5 ns and 3 ns | extracted | CI run, benches slice and column |

The input timing bench finds setup and hold by bisection on the slice's netlist, for a write to land in the new word and not the old. The input latches close on LG, a copy of PCH_B that rises 0.085 ns (ff) to 0.178 ns (ss) after CLK in the slice, and reopen after the last wordline, WD and SE have fallen, with at least 0.73 ns of margin (ff).

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD, VDDA | 1.62 to 1.98 V (1.8 V typical) |
| Temperature | -20 to 85 C |
| Clock | High phase at least 5 ns and low phase at least 3 ns; any longer high phase, a stopped clock included, is allowed. The specification's operating rate is 10 MHz |
| Load on each Q | The D input of a sky130_fd_sc_hd__dfxtp_1 and 10 fF of wire, as in every bench |
| Input drive | A sky130_fd_sc_hd__buf_2 with 100 ps edges, as in every bench |

| Corner | Process | Supply | Temperature | What it binds |
|---|---|---|---|---|
| tt | typical | 1.80 V | 25 C | active current, read energy, the whole-macro checkerboard |
| ss | slow NMOS and PMOS | 1.62 V | -20 C | read access, write time, hold margin (with 85 C) |
| ff | fast NMOS and PMOS | 1.98 V | 85 C | standby current |
| sf | fast NMOS, slow PMOS | 1.62 V | -20 C | precharge and the amplifier's pull-up |
| fs | slow NMOS, fast PMOS | 1.62 V | 85 C | the smallest read split, the mismatch rows |

Resistors and capacitors of the kit follow the corner (high at ss, low at ff). The mismatch run uses signoff's fixed seeds: 20 samples each at tt, ss and fs for the slice, 50 at fs for the offset, and 50 at each temperature for the hold margin.

## Results at every corner

Every binding row of the specification, every own row, and their figure at each corner where the row is judged there. "Extracted" is the drawn column's extraction with the other blocks as schematic.

| Row | Limit | tt | ss | ff | sf | fs | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| read_access (ns) | at most 6 | 1.74 | 2.69 | 1.39 | 2.44 | 2.17 | extracted | CI run, slice |
| read_access_stretch (ns) | at most 4 | 1.74 | 2.69 | 1.39 | 2.44 | 2.17 | extracted | CI run, slice |
| read_bits over mismatch (bits wrong) | 0 | 0 in 20 samples | 0 in 20 samples | | 0 in 20 samples (read_bits_sf) | 0 in 20 samples | extracted | CI run, slice |
| sense_stability (tail restarts) | 0 | 0 | 0 | 0 | 0 | 0 | extracted | CI run, slice |
| write_time (ns) | at most 2.5 | 0.83 | 1.31 | 0.67 | 1.13 | 1.03 | extracted | CI run, slice |
| function_tt, whole macro (bits wrong) | 0 | 0 | | | | | extracted | CI run, macro |
| function, whole macro, four words (bits wrong) | 0 | 0 | 0 | 0 | 0 | 0 | extracted | CI run, macro_corner |
| active_current (uA) | at most 60 | 46.5 | | | | | extracted | CI run, macro |
| standby (uA) | at most 3 at ff | 0.020 | 0.018 | 0.053 | 0.015 | 0.035 | extracted | CI run, macro_corner |
| standby_stretch (uA) | at most 0.5 at ff | | | 0.053 | | | extracted | CI run, macro_corner |
| hold_snm, least over mismatch (mV) | at least 200 at ss | | 578 (-20 C), 592 (85 C) | | | | schematic, the cell alone | CI run, snm |
| read_energy (% saving) | at least 20 | 22.2 | | | | | extracted, both paths | CI run, energy |
| read_energy_corners (% saving) | at least 20 | | 25.9 | 12.5, missed | 23.5 | 18.8, missed | extracted, both paths | CI run, energy |
| read_energy_stretch (% saving) | at least 38 | 22.2, missed | | | | | extracted, both paths | CI run, energy |
| model_access (%) | at most 15 | 0.11 | 0.77 | 0.33 | 0.13 | 0.05 | model against extracted | CI run, model |
| input_setup (ns) | at most 0.5 | 0.101 | 0.178 | 0.073 | 0.191 | 0.079 | extracted | CI run, input_timing |
| input_hold (ns) | at most 0.1 | 0.031 | 0.071 | 0.016 | 0.084 | 0.005 | extracted | CI run, input_timing |
| sense_offset, sigma over 50 samples (mV) | at most 15 | | | | not measured: 4 searches leave Q at 0.95 V | 19.06, missed | extracted | CI run, offset |
| sense_offset_mean (mV) | within 5 of zero | | | | not measured, as above | +4.52 | extracted | CI run, offset |
| sense_offset_nominal, without mismatch (mV) | within 5 of zero | -27.4, missed | -58.7, missed | -28.1, missed | -31.4, missed | -54.2, missed | extracted | CI run, offset |
| read_split, mean less 3 sigma over 20 samples (mV) | at least 75 | | | | | 98.0 | extracted | CI run, slice |
| bist_bench (failures) | 0 | 0 | | | | | model and RTL in Icarus | CI run, bist |
| bist_reset (unknown outputs) | 0 | 0 | | | | | model and RTL in Icarus | CI run, bist |
| bist_routing (violations) | 0 | 0 | | | | | stock flow, sky130hd | CI run, bist_flow |
| bist_setup (ns of slack) | at least 0 | +0.257, worst of slow and fast | | | | | stock flow, sky130hd | CI run, bist_flow |
| bist_hold (ns of slack) | at least 0 | +0.052, worst of slow and fast | | | | | stock flow, sky130hd | CI run, bist_flow |

The drawn column alone (the column's configuration, bench column) wrote and read both values in rows 0 and 15 with 0 bits wrong at all five corners in the CI run. The missed rows, read_energy_corners, sense_offset, sense_offset_mean and sense_offset_nominal, stand in signoff/pending with their recorded attempts and analysis.

Inner figures of the slice at each corner (CI run, extracted):

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Split of RBL and RBLB as SE crosses half the supply (mV) | 218 | 254 | 193 | 414 | 113 |
| Lowest read line in a read, self-shutting (V) | 0.71 | 0.55 | 0.88 | 0.41 | 0.76 |
| CLK to LG, the input latches closing (ns) | 0.109 | 0.178 | 0.085 | 0.159 | 0.132 |
| Last wordline, WD or SE fall to LG's fall (ns) | 0.97 | 1.46 | 0.73 | 1.39 | 1.18 |
| Last wordline, WD or SE fall to PCH_B's fall (ns) | 1.10 | 1.66 | 0.84 | 1.57 | 1.34 |
| RD pulses and SE pulses a read | 1 and 1 | 1 and 1 | 1 and 1 | 1 and 1 | 1 and 1 |
| Tail loop: lower of DB and DB# through 0.7 VDD to the tail below 0.3 V (ps; slice runs) | 229 | 296 | 198 | 274 | 262 |

The architecture gives the AND 60 ps for the tail loop; the drawn column's loop is three to five times longer, and the low line falls on past the AND's threshold for that time.

## Crossings

The crossings run (the crossings note; slice and macro_corner without mismatch, hold margin over 50 samples at each temperature given, extracted column) met every row that it judged:

| Crossing | function (bits wrong) | read_access (ns) | write_time (ns) | standby (uA) | split at SE (mV) | hold_snm, least (mV) |
|---|---|---|---|---|---|---|
| ss, 1.62 V, 85 C | 0 | 2.618 | 1.273 | 0.033 | 138 | 592 |
| ff, 1.62 V, 85 C | 0 | 1.900 | 0.913 | 0.050 | 157 | 559 |
| ff, 1.98 V, -20 C | 0 | 1.266 | 0.639 | 0.024 | 288 | 668 |
| tt, 1.62 V, 25 C | 0 | 2.165 | 1.028 | 0.025 | 213 | 570 |
| tt, 1.98 V, 25 C | 0 | 1.481 | 0.711 | 0.028 | 232 | 669 |

No crossing ran the slice's mismatch samples, the energy, offset, input timing or model benches.

## Mismatch and read margin

| Figure | Value | Samples | Run |
|---|---|---|---|
| Read bits wrong | 0 | 20 each at tt, ss and fs | CI run, slice (extracted) |
| Split at SE at fs | mean 114.6 mV, sigma 5.5 mV, least 106.4 mV; mean less three sigma 98.0 mV (at least 75) | 20 at fs | CI run, slice (extracted) |
| Amplifier input offset at fs | sigma 19.06 mV (at most 15, missed), mean +4.52 mV (within 5), largest distance from the mean 2.67 sigmas (sample 23), none beyond 3; 45 samples at mean +9.6 and sigma 11.8 mV, five between -35 and -46 mV | 50 at fs | CI run, offset (extracted) |
| Amplifier input offset at sf | 4 of 50 searches end with Q at 0.95 V, neither high nor low, so the rows are not measured; the other 46: mean -36.57 mV, sigma 11.94 mV, largest distance 3.19 sigmas (sample 35) | 50 at sf | CI run, offset (extracted) |
| Amplifier input offset without mismatch | -27.4 mV at tt, -58.7 ss, -28.1 ff, -31.4 sf, -54.2 fs | one run a corner | CI run, offset (extracted) |
| Hold margin at ss | least 578 mV at -20 C (mean 611, sigma 14.2) and 592 mV at 85 C (mean 629, sigma 14.6) | 50 at each temperature | CI run, snm (schematic cell) |

Read margin at fs: the least split of the mismatch run (106.4 mV) is 5.6 offset sigmas of the extracted amplifier (19.06 mV), and the mean split (114.6 mV) is 6.0. Against the offset without mismatch at fs (-54.2 mV) the least split leaves 52 mV, 2.7 sigmas. Against the main group's sigma (11.8 mV) the least split is 9.0 sigmas; against the farthest offset sample (-46.3 mV) it leaves 60 mV. The amplifier's offset is measured on the column's own read-line ports, driven apart through kit switches, by bisection for the split at which Q turns over.

## Currents and energy

| Figure | Value | Condition | Netlist | Run |
|---|---|---|---|---|
| Active current | 46.5 uA | tt, 10 MHz, alternating reads and writes of alternating data (the whole checkerboard sequence) | extracted | CI run, macro |
| Standby, whole macro | 0.053 uA (0.060 with the default gmin, CI run of commit e6042b9) | ff (1.98 V, 85 C), CLK low, mean of the last 100 ns of 600 ns | extracted | CI run, macro_corner |
| Standby of the array (VDDA) | -0.0004 uA | ff | extracted | CI run, macro_corner |
| Standby of the periphery (VDD) | 0.054 uA | ff | extracted | CI run, macro_corner |
| Standby at the other corners, whole macro (array, periphery) | tt 0.020 (-0.007, 0.027), ss 0.018 (-0.007, 0.025), sf 0.015 (-0.006, 0.022), fs 0.035 (-0.008, 0.043) uA | CLK low | extracted | CI run, macro_corner |
| Energy of a read and its precharge, self-shutting amplifier | 766 fJ for a read of 1 and a read of 0 together, 383 fJ a read | tt, amplifier, AND, output latch and read-line precharge of one column | extracted | CI run, energy |
| The same, reference amplifier | 985 fJ for the two reads, 493 fJ a read | tt | extracted | CI run, energy |
| Saving | 22.2 % | tt | extracted | CI run, energy |
| Lowest read line, self-shutting against reference | 0.71 V against -0.18 V | tt | extracted | CI run, energy |

The array's standby current is slightly negative at every corner but ff: the write bitlines are held at VDD by the periphery's precharge, and the off access devices leak from them into each cell's high node, which returns the charge to VDDA. The periphery's figure carries that leakage, and the sum is the macro's standby.

### Where the read energy goes

The energy bench splits each path's energy over the two measured reads (a read of 1 and a read of 0, each with its precharge) into three windows: the read, from CLK's rise to 2 ns after it, the rest of the high phase, and the precharge, from CLK's fall to the next rise. Run on the schematic leaves (--schematic), it also sums what each block of the path draws from the path's supply, from the channel currents of the devices that connect to it. The windows come from the CI run (extracted), and the blocks from the schematic energy runs, the same command with --schematic at tt and ff on commit c5b5262. The circuit did not change after them: the redesign of the AND and output latch that these figures called for was drawn and extracted as a trial, saved less than the column it would have replaced, and did not land (failures note).

| Corner | Path | Read (fJ) | Rest of high phase (fJ) | Precharge (fJ) | Total (fJ) | Saving | Lowest read line |
|---|---|---|---|---|---|---|---|
| tt | self-shutting | 445.2 | 99.2 | 221.9 | 766.3 | 22.2 % | 0.706 V |
| tt | reference | 462.9 | 116.3 | 406.2 | 985.4 | | -0.179 V |
| ss | self-shutting | 180.5 | 217.3 | 194.4 | 592.2 | 25.9 % | 0.533 V |
| ss | reference | 143.2 | 306.3 | 350.0 | 799.6 | | |
| ff | self-shutting | 769.2 | 30.1 | 256.6 | 1055.9 | 12.5 % | 0.854 V |
| ff | reference | 743.1 | 14.0 | 449.0 | 1206.1 | | |
| sf | self-shutting | 203.2 | 205.3 | 209.8 | 618.2 | 23.5 % | 0.368 V |
| sf | reference | 192.6 | 259.4 | 356.0 | 808.0 | | |
| fs | self-shutting | 314.4 | 168.3 | 163.3 | 646.0 | 18.8 % | 0.763 V |
| fs | reference | 297.6 | 202.7 | 295.0 | 795.4 | | |

| Corner | Path | Read-line precharge (fJ) | Amplifier (fJ) | AND (fJ) | Output latch (fJ) | Total (fJ) | Saving |
|---|---|---|---|---|---|---|---|
| tt | self-shutting | 58.4 | 35.6 | 152.8 | 251.1 | 502.7 | 28.6 % |
| tt | reference | 189.8 | 121.5 | 110.6 | 276.1 | 703.6 | |
| ff | self-shutting | 101.0 | 72.3 | 224.0 | 345.6 | 748.8 | 14.3 % |
| ff | reference | 207.9 | 146.4 | 146.8 | 365.8 | 874.2 | |

The blocks add up to each path's total within 1 % (the rest, 5 to 7 fJ, is what the supply gives that the devices' channel currents do not carry, such as the charge of the PMOS bodies' junctions). Both paths spend about the same in the read window; the saving is made in the precharge, where the self-shutting path restores a read line that stopped at 0.7 to 0.85 V. The output latch and the AND are the larger part of both paths' energy, and at ff, where the latch's 3 um detectors and the AND's static stack conduct while the low output rests between the rails, the AND of the self-shutting path costs 77 fJ more than the reference's. On the schematic, whose read lines carry only the estimated wire, the saving is 28.6 % at tt; with the extracted column's 21 fF read lines, 22.2 %.

## Areas and parasitics

| Figure | Value | Budget |
|---|---|---|
| Cell | 3.44 x 5.16 um, 17.75 um2 | at most 20 um2 |
| Column at its pitch | 3.44 x 135.1 um, 465 um2 (532.6 um2 as signoff measures it, with the edge rails and vias that overhang by 0.25 um) | at most 600 um2 |
| Array and column periphery, sixteen columns | about 7,440 um2 at pitch | |
| Read bitline, extracted wiring | 21.0 fF each of RBL and RBLB | 8 fF estimated |
| Read bitline that a cell discharges, wiring and devices | 50.3 fF at tt (model bench) | |
| Write bitline, extracted wiring | 20.0 fF each | 8 fF estimated |

The areas are those of layout/column.tcl's column as Magic draws it; the capacitances are Magic's capacitance-only extraction of that column. Only the column is drawn: the row drivers, predecoders, clock generator, delay line and input latches are schematic, so the macro's whole area is not given.

![The drawn column](column.png)

## Model

model/sram9t_16x16.sv is a real-number SystemVerilog model with the macro's ports. It reads its parameters from a file that the model bench writes at each corner from block runs (clock_gen, the delay line, a row driver into its wordline load, a cell's read current into the extracted bitline, the amplifier with its output latch), and refuses to run without it. It computes a read stage by stage: CLK to RDEN, RDEN to RD, the low read bitline falling by the cell's current over the bitline capacitance, SE from the delay line, the split that the amplifier resolves, and Q. It checks setup (0.5 ns) and hold (0.1 ns) in its own code and makes Q unknown after a violation.

Its parameters at each corner, from the model bench's block runs on the extracted column (CI run, bench model):

| Parameter | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| CLK to RDEN (ns) | 0.302 | 0.480 | 0.244 | 0.420 | 0.369 |
| RDEN to RD (ns) | 0.224 | 0.344 | 0.191 | 0.310 | 0.273 |
| Cell read current (uA) | 49.8 | 38.3 | 60.0 | 48.6 | 29.6 |
| Read bitline that the cell discharges, wire and devices (fF) | 50.3 | 51.5 | 49.6 | 50.6 | 52.6 |
| Delay line, READ to SE_IN (ns) | 0.505 | 0.811 | 0.381 | 0.773 | 0.587 |
| SE buffer (ns) | 0.195 | 0.298 | 0.164 | 0.282 | 0.221 |
| SE to Q rising at 100 mV of split (ns) | 0.966 | 1.376 | 0.794 | 1.202 | 1.207 |
| Write time (ns) | 0.806 | 1.283 | 0.647 | 1.118 | 1.022 |
| Access, model (ns) | 1.731 | 2.705 | 1.379 | 2.422 | 2.158 |
| Access, transistors (ns) | 1.733 | 2.685 | 1.383 | 2.418 | 2.157 |
| access_error_pct (at most 15) | 0.11 | 0.77 | 0.33 | 0.13 | 0.05 |

The transistor read is the slice's netlist with the drawn column extracted, simulated in the same command. The model's read is within 0.8 % of it at every corner.

## Self-test

rtl/bist.sv runs March C- over the sixteen words with all-zero and all-one data, started by TEST, and returns DONE, PASS and the first failing address. The self-test note gives its interface and timing.

| Figure | Value | Run |
|---|---|---|
| March | M0 up w0; M1 up r0 w1; M2 up r1 w0; M3 down r0 w1; M4 down r1 w0; M5 up r0, with 0 and 1 as 0x0000 and 0xFFFF | |
| Length of a run | 160 operations and 2 cycles to sample and compare the last read, 162 rising edges from the start to DONE, 1.30 us at an 8 ns cycle | |
| Launch of A, D, RE and WE | flops on CLK's falling edge through a multiplexer ahead of the macro's pins, so the macro's hold is met by the whole high phase | |
| Bench | 10 cases in Icarus around the model with typical parameters made in the same run: fault-free (the reset test), a cell stuck at 0, one stuck at 1, a cell that cannot fall, a coupled pair, a write that also writes a second word, TEST dropped in a run, a reset in a run released in a low phase, one released 0.05 ns after a rising edge (inside its hold window), and an input moved inside the model's hold; 0 failures, first failing addresses 6, 11, 4, 12, 10 and 3 as March C-'s order predicts, and both reset releases start a clean run on the third rising edge after RESET_N rises | CI run, bist |
| Reset | Asserted asynchronously, released through a synchroniser of two flops on the rising edge; 0 unknown outputs from reset through a whole run | CI run, bist |
| Stock flow, sky130hd, slow (1.60 V, 100 C) and fast (1.95 V, -40 C) libraries, 5 % derate, 8 ns clock | 0 routing violations; worst setup slack +0.257 ns (slow) and hold slack +0.052 ns (fast, the synchronised reset's removal check on a rising-edge flop); +0.091 and +0.039 ns, both slow, before the synchroniser | CI run, bist_flow |

## Planted faults

Each is a patch that the faults check of signoff applies to a copy of the project; its first lines say that it is a deliberate test bug.

| Fault | Slip | Caught by | Figure with the fault |
|---|---|---|---|
| tests/faults/amp_tail_on_se.patch | The product column's AND left on the reference's VDD straps, in the layout script and the netlist alike | read_energy (macro configuration) | 0 % saving at tt against 22.2 % (signoff sim energy on a patched copy, extracted) |
| tests/faults/wd_driver_decimal.patch | clock_gen's WD pull-up drawn 0.5 um wide instead of 5.0 um | write_time (macro configuration) | 4.42 ns at ss against 1.31 ns (slice on a patched copy, extracted); the model's write time moves from 1.28 to 4.12 ns |
| tests/faults/bist_m3_upward.patch | The self-test's fourth march element run upward instead of down | bist_bench (macro configuration) | The coupled-pair case reports address 0 where March C- predicts 12 |
| tests/faults/rbl_via_missing.patch | The via from RBL down to the amplifier left out of the layout | LVS (column configuration) | LVS fails on the copy |

In the CI run the faults check caught all three of the macro's configuration and the one of the column's.

## Curves

![A read at tt](read_tt.png)

![Read energy at tt](energy_tt.png)

![Hold butterfly at ss](butterfly_ss.png)

![Read access over corners and crossings](access_corners.png)

The curves are drawn by doc/plots.tcl (`make -j2 plots`) from signoff sim runs under build/plots; each names its run in its title and footer.
