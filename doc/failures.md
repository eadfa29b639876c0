# Design failures

Each entry is a failure met while bringing up the first circuit, with its cause and the fix. Figures come from schematic runs of the slice bench at tt unless stated.

## Read bitline drained before SE
The first slice run read nothing right. The cell's read stack (0.42/0.15 um pair on a 0.84 um foot) sank 133 uA at tt, so the low read bitline reached 0 V about 0.6 ns after RD rose, while SE came 0.6 ns after RD. The AND saw one input already low and never turned the tail on.
Fix: the read pair is 0.42/1.0 um (50 uA at tt, 30 uA at fs, 60 uA at ff, probed at 1.8, 1.62 and 1.98 V), and the delay line fires after two stages instead of four.

## PMOS coupling stopped the reference amplifier short of ground
DB and RBL were joined by one always-on PMOS, which cannot carry a node below its threshold (about 0.75 V was seen on DB). The reference amplifier would then have drained its bitline only to that level, which understates its energy.
Fix: each side is joined by an always-on transmission gate (PMOS gate at VSS, NMOS gate at VDD).

## Output latch never set
With a standard-Vt PMOS of 1.5/0.25 um against a 0.42/0.5 um NMOS, the skewed input inverters of dout_latch switched near 0.82 V at tt and 0.63 V at sf, below where the low side stops, so Q never moved. The kit's pfet_01v8 has a threshold near 1 V, far higher than the first sizing assumed.
Fix: each input is a detector with an lvt PMOS (3.0/0.35 um) against a long NMOS, gated by EN through an hvt header so that the lvt device leaks nothing in standby, and the latch is a NOR set-reset pair.

## Model bin missing for a short lvt PMOS
A pfet_01v8_lvt of L = 0.15 um stopped ngspice with "could not find a valid modelname". The kit bins this device from L = 0.35 um only.
Fix: the lvt devices of and3 and dout_latch are 0.35 um long.

## Slow tail turn-on
With a long (0.5 um) NMOS stack in the NAND3, the tail rose 0.3 ns after SE, and the low side was already near the AND's threshold.
Fix: the stack is 0.84/0.15 um on a 1.5 um SE foot, and the threshold is held up by lvt PMOS of 4.0/0.35 um on DB and DB#. The tail now rises about 0.15 ns after SE.

## RD ended half a nanosecond after SE
RDEN was cleared by the buffered SE through hvt NAND pull-ups, so RD fell 0.5 ns after SE and the cell kept draining the low bitline.
Fix: the SE latch is set from SE_IN, and the NAND pull-ups on the RD path are standard-Vt (their output is high in standby, so they never leak). RD now falls about 0.17 ns after SE at tt.

## Slice run did not finish
The first slice run stopped at signoff's 10-minute limit. With a 10 ps step and no tmax, ngspice capped its step at 10 ps over the 2 us that CLK is held high.
Fix: the bench asks for a 50 ps step with a 0.5 ns maximum. A run now takes about 45 s at tt.

## Integer arithmetic in the waveform measures
The first run of the project's tests found crossing times and interpolated values of 0 and 1 where 0.5 and 1.5 were due. Tcl divided integers when a test gave whole-number samples.
Fix: the interpolations divide by a double.

## A stretch row listed as pending failed the sign-off
The missed standby stretch (1.29 uA at ff against 0.5 uA) was first listed in signoff/pending under its spec row. A stretch row gates nothing, so nothing failed under that pending row, and signoff failed the run and asked for the row to be removed.
Fix: the miss stays on the pending list under a key of its own, standby_leakage, and signoff prints the stretch row as missed in every run.

## Standby held up by PMOS that were off
At ff, 1.98 V and 85 C the macro drew 1.29 uA with the clock stopped. Three standard PMOS were off in standby with their drains low: clock_gen's 8 um PCH_B driver, each and3's 1 um tail-driver pull-up and the delay line's output PMOS. The kit bins pfet_01v8 by width, so these leak tens to hundreds of nA where a 0.42 um device leaks 3.7 nA.
Fix: all three are pfet_01v8_hvt, widened for the edge they carry (PCH_B driver 10 um, tail driver 2 um, delay line output 1 um). Standby at ff fell to 0.061 uA (macro_corner at ff on the schematic), of which the array on VDDA draws 0.002 uA. The tail driver adds about 10 ps to the AND's delay in a single-gate run at ss.

## Input hold of 0.36 ns
The input latches closed on PCH_B, which carries 16 columns and rises 0.45 ns after CLK at ss, so A, D and WE had to be held 0.36 ns.
Fix: the latches close on LG, a copy of PCH_B taken one stage after clock_gen's NOR through a 20 um hvt inverter that drives the 22 latches alone, and each latch's gate inverter is 0.84 um so that the input stage shuts soon after G rises. In the CI run from commit cafb4a8 on the extracted column LG rises 0.11 ns after CLK at tt and 0.18 ns at ss, and hold is at most 0.084 ns (sf). A first sizing (10 um inverter, 3 um NOR pull-down, 0.42 um latch inverter) left hold at 0.109 ns at ss; a second (14 um, 4 um, 0.84 um) left 0.097 ns at sf, too close to the 0.1 ns bound.

## Offset bench drove the read lines while the amplifier sensed
The first offset bench held RBL and RBLB through 3 kohm kit resistors from their sources for the whole read. The sources fought the latch as it drained its low side, which cut its gain, and the turnover point (-16 mV at fs without mismatch) moved with the orientation of a single off equalizer.
Fix: the lines are set through kit PMOS switches that let go 0.5 ns before SE, so the amplifier senses floating lines as in a read, and the offset is taken as the split at the ports when SE rises.

## Both output detectors fired on a small split
With floating lines and no mismatch, the whole read path turned over at a split of +43 mV at fs instead of near zero. Near balance the latch's two sides sag together below the 1.2 V detector threshold before it has regenerated, so both SET and RESET of dout_latch fired and the NOR latch took the forbidden state, which its own uneven load then decided. Swapping DB and DB# at the output latch swapped the sign; swapping them at the AND did not.
Fix: the two detectors are interlocked, so the first to fire cuts the other's pull-up and holds it low, and they reach a NAND set-reset latch through inverters that keep the latch's edges off the race. The turnover at fs without mismatch is now -1.5 mV; over 10 samples its mean is -1.3 mV and its sigma 9.4 mV. The interlock alone left -5.9 mV, since the latch's edges coupled back onto SET and RESET.

## Magic wrote an empty GDS
Saving the column as build/layout/column.mag renamed the cell to that path, so a later load opened an empty cell and the GDS held nothing.
Fix: the script writes GDS only, and make checks that both files are there and not empty.

## Port labels missing from the GDS
Labels placed in the top cell over metal that belonged to subcells were dropped from the GDS, so LVS saw no pins.
Fix: each port label sits on a small patch of its own metal in the top cell.

## Poly notches, contact and implant spacing in the first DRC runs
Hand-drawn poly contact pads stopped 0.01 um short of the generators' gate ends (poly.2); a poly contact 0.19 um from the bitcell's p-tap broke licon.9 and psdm.5a; an hvt header and an lvt detector in series on one diffusion broke lvtn.9; the generators' nwell tabs left gaps under 1.27 um; metal-3 pads in the via stacks were under the 0.24 um2 minimum area.
Fix: connector poly from each gate to its pad, the tap's half-height cut to 0.125 um, the header and detector in two rows joined on li, the drawn nwell covering the tabs, and 0.5 um metal-3 pads.

## YB shorted to DB without a DRC error
The AND's YB column on li ran over the DB gate pad. The shapes merged, DRC was clean, and only LVS showed YB and DB as one net.
Fix: YB steps outward below the B device.

## Narrower AND pull-ups opened the column's wiring
Halving the AND's lvt pull-ups (2.0 to 1.0 um a finger) in the layout script left the painted wires ending where the wider device's contacts had been, and LVS found DB, DBB and YB open.
Fix: reverted; the script's sizes are not free parameters where wires attach at the device's edge.

## PCH_B too heavy for its driver once drawn
The drawn column carries PCH_B the full height of the column, from the amplifier's equalizers to the precharge: 16.9 fF a column, 270 fF over the macro, where the estimate was 18 fF in all. In the slice at ss, PCH_B fell 2.85 ns after CLK and missed the precharge window.
Fix: the PCH_B buffer is 4, 12 and 32 um of hvt PMOS (2, 6 and 14 um NMOS), SE's is doubled to 10 um, and the NOR that makes PCHN uses 4 um standard-Vt PMOS, which are on in standby. PCH_B now falls 2.23 ns after CLK falls at ss on the extracted slice.

## Column bench drove its lines through minimum buffers
The first column bench fed PCH_B and SE, which carry the other fifteen columns' gates and wire, from a sky130_fd_sc_hd__buf_2. PCH_B never fell far enough to precharge, and three reads failed at ss, sf and fs on the schematic.
Fix: PCH_B through a buf_16, SE through a buf_8, the written and read wordlines and WD through buf_4, with the edges of the slice at ss. The offset bench drives PCH_B and SE the same way.

## Writing many rows at once
The column and energy benches first set their start state by raising several write wordlines at once. Where cells held the opposite value, they pulled the undriven write bitline down together, and the write failed on the extracted column.
Fix: the start state is written one row at a time, as the macro writes.

## Initial conditions two levels down
signoff renames an inner net of the drawn column in a deck (xcolumn.xcell0.q to xcolumn.xcell0_q), but not one a level further down, so the whole-macro benches' .ic lines on xmacro.xcolumn0.xcell0.q stopped ngspice.
Fix: benches/mkstim.tcl types the start state out in the extracted names through the nets helper.

## Whole-macro operating point at sf
In the clean-clone CI run from commit cafb4a8, the macro_corner run at sf (1.62 V, -20 C) never left its operating point: ngspice fell back to dynamic gmin stepping on the macro with its sixteen extracted columns and was stopped at the bench's 40-minute limit. The other corners found their operating point at once.
Fix: the whole-macro benches start from their initial conditions with uic, which the cells and output latches already have. The same bench at sf then ran in 12 CPU-minutes with 0 bits wrong and 0.020 uA standby (signoff sim macro_corner at sf, outside CI). macro_corner's limit is now 90 minutes.

## Read energy taken from the operating point's start state
The energy bench wrote rows 0 and 15 only, and left rows 1 to 14 and both output latches in whatever state ngspice's operating point gave them. With the drawn column, Sparse 1.3 and KLU found different operating points (KLU's after gmin stepping held every unwritten cell and both Q at about 0.7 to 1.6 V), and the saving came out at 15.7 % with one solver and 22.9 % with the other, each steady under tighter tolerances (signoff sim energy at tt, reltol 1e-5 and a 20 ps step). Most of the gap was the first read turning one path's Q over and not the other's. read_energy was listed as missed on the figure from Sparse.
Fix: the bench writes every row, one row a cycle, and reads row 15 once before the measured reads, so each measured read turns Q over in both paths. The two solvers then agree: 22.1 % with Sparse and 22.2 % with KLU (signoff sim energy at tt, extracted column and column_ref). The benches use KLU, which solves the whole macro's matrix in less than half of Sparse's time (macro_corner at tt: 8.5 against 19.1 minutes, the same figures).

## Amplifier fit of the model at ss
The model bench fits the amplifier's SE-to-Q delay as a fixed part plus a time constant times the logarithm of the split, from two runs at 0.6 and 1.5 times the nominal split. At ss the run with the larger split (489 mV) was slower than the one with the smaller (218 mV), 1.40 against 1.38 ns, so the fitted time constant came out negative and the bench stopped.
Cause: at ss, and for Q falling at sf, the SE-to-Q delay is set by the AND and the output latch, not by the latch's regeneration.
Fix: a fit that is flat within 5 % gives a time constant of zero and the mean delay; a fit that is truly reversed still fails the bench.

## Model block deck at sf
The model bench's block deck at sf was still in gmin stepping for its operating point at the bench's 10-minute limit.
Fix: the deck starts from its initial conditions (uic), with 4 ns before the first edge and the bitlines set to VDD, and uses KLU.

## Model fault candidates that only a mismatch row saw
The first candidates for the circuit fault that moves a model figure were delay-line slips. Firing stages at the kit's minimum length cut the split at SE to 1.2 mV at tt, yet the nominal read stayed right and got faster (1.62 ns), so only the mismatch row would have caught it, and faults never aim at a mismatch row. Pulse-width stages at minimum length kept SE below half the supply, so the slice's measure failed and the row read as not measured rather than missed.
Fix: the planted fault is clock_gen's WD pull-up drawn at a tenth of its width, which moves write_time from 1.31 to 4.42 ns at ss on the slice and the model's write time from 1.28 to 4.12 ns.

## Self-test compare straight from Q
The first self-test compared the sixteen bits of Q in the cycle of the read, and missed setup by 0.24 ns at the slow corner: after the 6 ns access bound the compare had 2 ns, and its or4 alone took 1.12 ns.
Fix: Q is registered one edge after the read and compared in the cycle after that, so a run takes 162 cycles.

## Derate lost after synthesis
The stock flow's write_sdc drops set_timing_derate, and each step reads the written SDC, so the 5 % derate held only at the first step.
Fix: the flow's hooks before floorplan, global placement, resizing, the clock tree, global routing and the final report source the committed SDC again.

## Half-cycle paths to the macro's pins at the slow corner
The falling-edge launch of A, D, RE and WE missed setup by 0.46 ns at the slow corner: the budgets counted from the ideal clock source, so the 0.7 ns clock tree came out of the 3 ns low phase. With the budgets taken from the built tree, the placer's choice of a delay cell (0.46 ns) as port buffer still left -0.02 ns.
Fix: the SDC times the ports against the built tree once it exists, the flow skips timing repair straight after the tree, and the port buffers are sky130_fd_sc_hd__buf_2. Setup slack is then +0.091 ns at the slow corner.

## Per-corner slack report
The flow's last hook asked OpenSTA for report_worst_slack -corner, which this version does not have, and the report was empty.
Fix: sta::worst_slack_scene for each corner.

## Icarus quirks in the self-test bench
$isunknown over a concatenation counted 60 unknown bits in a run whose every signal printed known, and a case statement on strings and an identifier named before (a SystemVerilog keyword) did not compile.
Fix: each signal is checked with its own $isunknown, string choices are if/else chains, and the identifier is renamed.

## Energy bench past its time limit on a loaded machine
With sixteen write cycles and a read ahead of the measured reads, the energy bench takes about 90 s. A plot run beside a CI run (signoff sim energy at tt, into build/plots) stopped at the bench's 2-minute limit and drew no curve, although the same bench finished in the CI run itself.
Fix: the energy bench's limit is 6 minutes in the macro's configuration.

## Self-test reset released near CLK's edge
RESET_N cleared and released every flop of the self-test directly. The flow timed its release as a synchronous input, and the reset's removal check was the worst hold path (+0.039 ns at the slow corner); a tester that released it asynchronously, near CLK's rising edge, could start the march from an unknown state.
Fix: the release passes through two flops on the rising edge, whose output resets the rest; RESET_N is a false path in the flow and the synchronised reset's removal is timed (+0.052 ns at the fast corner). A run started by the release begins on the third rising edge after it.

## make bench in a fresh clone
The bench target depended on the netlists alone, so in a fresh clone `make bench` built them and stopped at the missing build/layout/column.gds, which every bench of the macro simulates.
Fix: the bench target depends on the layout too, and a test reads make's database for the target's prerequisites.

## Output latch and AND spent more than the saving
Not fixed in this circuit. The energy bench's block figures on the schematic (signoff sim energy --schematic on commit c5b5262) put 251 fJ of the self-shutting path's 503 fJ at tt in the output latch and 153 fJ in the AND, against 58 fJ in its read-line precharge; at ff the latch took 346 fJ of 749 and the saving was 14.3 % (12.5 % extracted). Each read switches the latch's 3 um detectors and their hvt headers, the detectors and the static NAND conduct while the low output rests between the rails, and the AND's 4 um lvt pull-ups make its YB node heavy. The redesign below was drawn and extracted, and lost its gain to its own wiring, so the column keeps its first AND and latch and the saving at ff and fs stands in the pending list.

## A redesigned AND and output latch lost their saving to their own wiring
The trial replaced the AND by a dynamic gate: one lvt PMOS (2.0/0.35 um) on each of DB and DB# charges a node X under an hvt header while SE is high, X is cleared while SE is low and holds once charged, so the tail cannot restart, and X and SE drive the tail through a NOR whose X-gated pull-up is minimum so that the tail rises gently. The output latch became a clocked comparator of 0.42 um devices with a NAND latch, enabled by two arms that TAIL and SE set and PCH_B clears, once the tail has fallen within SE or SE has fallen where the tail never rose. Three steps on the way failed in trial decks of the energy bench's sequence (the schematic leaves, the drawn column's wire loads as capacitors, a supply for each block; not committed):
- SE delayed through an inverter chain inside the latch, as its enable, drew 140 to 170 fJ over the two reads at tt in the chain and its gate, as much as the old latch, since each slow edge drove a crowbar in the next gate.
- A static pull-down on X (long weak NMOS) held X low until the low side was near 0.7 V at tt, since the lvt PMOS gives only 4 to 8 uA at 0.5 to 0.6 V of overdrive; the line ended at 0.32 V.
- A 1 um X-gated pull-up raised the tail within about 50 ps, and the latch drained its low side past the threshold (0.65 V at tt, saving 21 to 24 %); at 0.42 um the trial decks gave 30 to 33 % at every corner.
On the schematic leaves in the energy bench the redesign saved 27.3 % at tt, 26.9 % at ss, 22.7 % at ff, 26.2 % at sf and 25.5 % at fs. Drawn in Magic (DRC clean, LVS matched) and extracted, it saved 17.8 % at tt and 16.4 % at ff (energy bench on the extracted trial column). With the extracted capacitance of the AND's inner nets taken out of that netlist the saving at tt was 25.1 %, and with the output latch's taken out 19.9 %: the wiring of X, SEB, EN, SB and RB (1 to 4 fF each) had become the larger part of what both paths switch, and X's wire slowed the loop. The offset bench found a worse fault in the same trial column: 81 of the 90 searches that finished (50 samples at fs, 50 at sf and one without mismatch at each corner, stopped part way) ended with Q between the rails, since near balance both outputs dip together as the tail turns on, the lower one charges X before the pair has split, and the tail shuts with DB and DB# still together, leaving the comparator a split of a few millivolts. The trial column is not part of this repository.
Fix left: an AND drawn so that X's wire is short and its data-input pair sits under DB and DB#, a latch with fewer enable nodes, and the extraction's energy checked block by block before the schematic is taken as the guide.
