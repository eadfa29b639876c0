Design review
=============

The plan was reviewed before any design work by readers who had only the specification and the plan. They worked concrete cases through it and reported the faults they could show (R1 to R8). A second reading of the plan raised three more cases (C1 to C3). The table keeps each finding with its fix, the run that covers it, and what that run printed for the first circuit.

In this first table every result is from the schematic with estimated wire loads, and "CI run" is the first circuit's clean-clone sign-off run, from commit ba1a9ce. "Slice" figures are from the slice bench of that run, at the corners given. Severity is the one stated when the finding was made. The second table, after it, carries the findings on the first circuit and on the revised plan with the results of the circuit that has the drawn column.

.. list-table::
   :header-rows: 1
   :widths: 6 24 10 20 18 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result in this circuit
   * - R1
     - Amplifier equalizers released by SE short RBL to RBLB while the cell develops the split, so the split settles near 50 to 100 mV at fs.
     - Breaks function (read_bits)
     - The equalizers and precharge of sense_amp are driven by PCH_B and release with the bitline precharge at the rising edge. SE drives only the AND.
     - read_bits over 20 mismatch samples at tt, ss and fs. The slice prints the split at SE (se_split_mv).
     - Met. CI run: read_bits 0 in each of 60 samples (20 each at tt, ss, fs). Split at SE without mismatch: tt 234, ss 275, ff 293, sf 353, fs 125 mV; least over the samples: tt 200, ss 221, fs 109 mV.
   * - R2
     - The cell drains the low read bitline before SE, so the self-shutting amplifier saves almost nothing.
     - Breaks read_energy
     - A slow read port (0.42/1.0 um pair, 50 uA at tt, 30 uA at fs), a two-stage firing delay, SE_IN ending RDEN, and an AND whose lvt pull-ups hold its threshold up.
     - read_energy. The slice and energy benches print the lowest read bitline (low_rbl_v, low_rbl_self_v).
     - Met, below plan. CI run: read_energy 30.3 % at tt (at least 20 %); lowest read bitline in the energy bench 0.863 V for the self-shutting amplifier against 0.008 V for the reference. In the slice the low line ends at tt 0.657, ss 0.476, ff 0.903, sf 0.648, fs 0.736 V. See the open points.
   * - R3
     - Dropping RDEN at SE also dropped the delay line's input, so the read path oscillated about 20 times a read.
     - Breaks function, sense_stability and active_current
     - READ (CLK, RE and not WE) starts the delay line and is never gated by SE. A latch in clock_gen, set by SE_IN and cleared while CLK is low, ends RDEN once.
     - sense_stability, active_current. The slice counts RD and SE pulses in each read (rd_pulses, se_pulses).
     - Met. CI run: one RD pulse and one SE pulse in each read at every corner; sense_stability 0 at every corner; active_current 29.0 uA at tt.
   * - R4
     - At the falling edge, precharge and the open input latches acted before WR and WD fell, so a write was shorted or overwritten.
     - Breaks function
     - PCH_B is CLK OR a delayed CLK (six long-channel inverters), so WR, WD, RD and SE fall first. The input latches are transparent on PCH_B.
     - function and function_tt, with A and D moving 1 ns after every rising edge. The slice prints the margin from the last wordline, WD or SE fall to PCH_B falling (pch_margin_ns).
     - Met. CI run: pch_margin_ns tt 0.97, ss 1.50, ff 0.75, sf 1.39, fs 1.18 ns; function_tt 0 bits wrong and function 0 at every corner.
   * - R5
     - A long or stopped high phase lets leakage lift the floating low line back to the AND's threshold, and the restart count at VDD/2 could not see it.
     - Breaks function in an allowed clock state
     - SE is a fixed-width pulse from the delay line, the output latch is open only while SE is high, the read precharge is hvt and the amplifier's PMOS are 0.5 um long (pA of leakage). Restarts are counted at 0.3 V on the tail gate.
     - sense_stability at every corner, with CLK held high for 2 us after the last read.
     - Met. CI run: tail_restarts 0 at every corner, counted at 0.3 V on the tail gate with CLK held high for 2 us after the last read.
   * - R6
     - The slice loaded clock_gen with one column instead of sixteen.
     - Minor
     - The slice bench carries the gates that the other fifteen columns and latches hang on PCH_B, SE, WD and every wordline, as kit devices in m copies, plus the full estimated wires.
     - The slice netlist, and the slice's access time against the whole macro's at tt.
     - Met. CI run: access time at tt 1.47 ns in the slice against 1.50 ns in the whole macro.
   * - R7
     - The CI budget did not close, and one macro run would pass the 30-minute run limit.
     - Breaks CI
     - The full checkerboard runs once, at tt. Every corner runs four words and the standby tail. Faults aim at the energy bench. Five runs in parallel.
     - The measured cost of each bench in the README, and CI's wall time.
     - Partly met. CI run: the whole of .ci/run took 37 minutes of wall time with -j 5 and at most 3.0 GB in one process. One macro run at tt took 29.6 CPU-minutes, inside its 30 minutes, but macro_corner (11.1 min against 10) and slice (54 s against 40 s) are over their budgets; listed in signoff/pending.
   * - R8
     - The skewed corners were assigned backwards, so no locked corner held the slowest NMOS against the fastest PMOS.
     - Breaks the coverage of binding rows
     - fs is 1.62 V and 85 C (slow cell, fast pull-up and delay line) and sf is 1.62 V and -20 C (slowest PMOS). The mismatch run sits at tt, ss and fs.
     - Every row at the corrected corners.
     - Met. The locked corners are the corrected ones. CI run: the smallest split is at fs (125 mV, 109 mV over mismatch); at sf and fs read_access is 2.15 and 1.87 ns, write_time 0.90 and 0.84 ns, function 0 bits wrong, sense_stability 0. ss binds read_access (2.37 ns) and write_time (1.03 ns), ff binds standby (1.29 uA).
   * - C1
     - The input latches close on the loaded PCH_B, about 0.3 ns after CLK. Logic on the same clock that moves A or D 0.3 ns after the edge could write the wrong word or data. No figure covered setup or hold.
     - Breaks function with a same-clock driver
     - Not fixed yet. Setup and hold are now measured at every corner by bisection on a reduced slice (bench input_timing, rows input_setup and input_hold, recorded without a bound). The fix, closing the latches on an earlier, lightly loaded copy of PCH_B, waits for the self-test's launch delay.
     - input_timing at every corner. The slice prints the CLK to PCH_B delay (latch_close_ns).
     - Still open, listed in signoff/pending. CI run: setup tt -0.061, ss -0.014, ff -0.067, sf +0.015, fs -0.120 ns; hold tt 0.243, ss 0.362, ff 0.187, sf 0.329, fs 0.263 ns; CLK to PCH_B tt 0.31, ss 0.45, ff 0.26, sf 0.42, fs 0.36 ns. Hold passes 0.3 ns at ss and sf.
   * - C2
     - The promised 5 ns high and 3 ns low phases were never simulated, and bit_errors looked only at the end of the cycle.
     - Breaks read_bits at the promised cycle
     - The slice bench runs at 5 ns high and 3 ns low, with opposite values read back to back, and judges each bit 6 ns after its edge and again at the end of its cycle, over the mismatch samples too.
     - read_bits, read_access, write_time in the slice bench.
     - Met. CI run: read_bits 0 in each of 60 samples at 5 ns high and 3 ns low, judged 6 ns after each edge and at the end of the cycle; read_access at most 2.37 ns (ss), inside the 5 ns high phase.
   * - C3
     - The self-test had no defined interface, so a tester could read PASS before the test ended.
     - Breaks the self-test's use
     - Not built yet. The port table with CLK, RESET_N, TEST, DONE, PASS and FAIL_ADDR, and the rule that PASS is low until DONE, are fixed in the self-test interface note.
     - The self-test's bench (bist_bench) and reset test (bist_reset).
     - Met. CI run of commit e6042b9: PASS stays low until DONE in every case of the bench, and FAIL_ADDR names the address that March C-'s order predicts for each fault.

Findings on the first circuit and the revised plan
--------------------------------------------------

The first circuit was read as a designer reads it, and the revised plan by two readers who looked for faults between its parts (R9 to R22). Results below come from the clean-clone CI run of commit e6042b9 (2026-12-24), with the drawn column extracted in every bench of the macro's configuration and every other block as schematic, unless another run is named; the circuit is the same as that of the CI run of commit cafb4a8 before it, whose figures were the same except where named.

.. list-table::
   :header-rows: 1
   :widths: 6 24 10 20 18 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result in this circuit
   * - R9
     - The leaf schematics were typed out by a program as grids of labelled devices, and the column and top netlists by another.
     - Style; no figure moves
     - Every leaf is drawn in xschem with wires, the kit's symbols (which compute junction areas and perimeters), devices placed by function and a reason beside each size. The column and top netlists are written by hand. Both writers are gone.
     - The schematics; netgen compared each drawn leaf with the netlist of its typed-out form; LVS of the drawn column against the netlists the schematics give.
     - Met. All eleven leaves matched their former netlists uniquely in netgen (the circuit changes of this round applied to both). Column and column_ref LVS: match (CI run, column configuration).
   * - R10
     - Three standard PMOS that are off in standby held the standby current at 1.29 uA at ff.
     - Misses a stretch row
     - The PCH_B driver, each AND's tail-driver pull-up and the delay line's output PMOS are hvt, widened for their edges. The array sits on its own rail VDDA, so macro_corner prints the array's and the periphery's standby apart.
     - standby and standby_stretch at ff.
     - Met. CI run: standby 0.060 uA at ff (array on VDDA 0.001, periphery 0.059 uA), against 1.29 uA before; standby_stretch met.
   * - R11
     - The input latches closed on the loaded PCH_B and needed 0.36 ns of hold at ss.
     - Breaks function with same-clock logic
     - The latches close on LG, PCH_B's copy taken one stage after clock_gen's NOR through a 20 um hvt inverter that drives only the 22 latches; each latch's gate inverter is 0.84 um. input_setup and input_hold are own rows with bounds.
     - input_setup (at most 0.5 ns) and input_hold (at most 0.1 ns) at every corner; the slice prints CLK to LG (latch_close_ns) and the margin from the last WR, RD, WD or SE fall to LG's fall (lg_margin_ns).
     - Met. CI run: hold tt 0.031, ss 0.071, ff 0.016, sf 0.084, fs 0.005 ns; setup tt 0.101, ss 0.178, ff 0.073, sf 0.191, fs 0.079 ns. CLK to LG in the slice: tt 0.109, ss 0.178, ff 0.085, sf 0.159, fs 0.132 ns; margin from the last WR, RD, WD or SE fall to LG falling at least 0.73 ns (ff).
   * - R12
     - A row of kind analog cannot pass while any block of its bench is undrawn.
     - Breaks sign-off of the drawn column
     - The column's own configuration holds one row, function, on a bench of the drawn column and kit cells only, with the slice's edges at ss.
     - function of the column configuration at five corners.
     - Met. CI run: 0 bits wrong at tt, ss, ff, sf and fs on the extracted column; DRC clean in Magic's full rules and the kit's KLayout deck; SIGNOFF PASS for the column's configuration.
   * - R13
     - The whole-macro run set CI past 30 minutes, half of its points forced by a 1 ns maximum step.
     - CI's aim
     - The whole-macro benches take a 5 ns maximum step, the slice a 2 ns one in its 2 us hold, and the macro bench runs first.
     - CI's wall time and each bench's cost in the README.
     - Not met. The CI run took 43 minutes of wall time; the whole-macro run at tt alone took 37 minutes with KLU (77 with Sparse 1.3 in the CI run of commit cafb4a8, where macro_corner at sf also stuck in its operating point until the benches started from their initial conditions). Listed in signoff/pending as bench_cost.
   * - R14
     - Zero errors in twenty samples showed no read margin.
     - Read margin not shown
     - An offset bench finds the split at which Q turns over on the column's own ports, over 50 samples at fs. read_split holds the split at SE at fs to mean less three sigma of at least 75 mV.
     - sense_offset, sense_offset_mean, read_split.
     - Partly met. CI run, extracted column: read_split 98.0 mV at fs (mean 114.6, sigma 5.5 mV over 20 samples; at least 75); sense_offset_mean +4.5 mV (within 5); sense_offset sigma 19.1 mV over 50 samples against at most 15 mV, missed and listed in signoff/pending.
   * - R15
     - LG was neither light nor of PCH_B's polarity where the plan took it.
     - Breaks the own hold row
     - LG is one stage after the NOR (PCH_B's polarity), with the NOR's pull-down widened to 6 um and its pull-up to 4 um standard-Vt PMOS, which are on in standby.
     - input_hold at every corner; lg_margin_ns in the slice.
     - See R11.
   * - R16
     - Read lines side by side would halve their own split, and a wrong bitline estimate would let the delay line fall behind unnoticed.
     - Erodes the read margin
     - The lines run WBL, RBL, VSS, RBLB, WBLB with a grounded shield between the read lines. The extracted read line is 21.0 fF of wiring against the 8 fF estimate, so the delay line was re-timed: firing stages of 1.0 um PMOS fired SE later and raised the saving, but let the low line fall below the AND's threshold before SE at ss, where the first read failed, so the original timing stands.
     - read_split and read_bits on the extracted column; the bitline capacitance in the README.
     - Met. CI run: split at SE at fs 113 mV without mismatch (156 mV with the first clock_gen, 208 mV on the schematic); read_split 98.0 mV; read_bits 0 in 60 samples.
   * - R17
     - The model's hold check and the self-test's flops race in Icarus.
     - Breaks bist_bench or hides a fault
     - The self-test launches A, D, RE and WE from falling-edge flops through its multiplexer, so its hold margin is the high phase; its state machine and compare stay on the rising edge. The model records each CLK edge's time before it compares any input, and catches an input that moves in the same time step as the edge whichever order Icarus runs them in. A bench case moves A 0.05 ns after a read's edge.
     - bist_bench, with that case; bist_setup and bist_hold in the flow.
     - Met. CI run: the hold case gives an unknown Q and a failing run, as predicted (bist_bench 0 failures of 9 cases); flow slack +0.091 ns setup and +0.039 ns hold at the slow corner with a 5 % derate.
   * - R18
     - The CI budget did not add up once the new benches land.
     - CI's aim
     - As R13; command benches hold one interactive ngspice each (input_timing, offset, and the model bench's block runs); the benches solve with KLU.
     - CI's wall time and each bench's cost in the README.
     - See R13. CI run: the model bench 2 min a corner, bist 1.5 min, bist_flow 3.4 min, offset 21 to 54 s a sample.
   * - R19
     - Nothing measured the drawn amplifier's built-in offset.
     - A read margin that passes every row and fails on silicon
     - The offset bench drives the extracted column's own RBL and RBLB through kit switches that let go before SE, and its mean is an own row. On the schematic the whole read path turned over at +43 mV because both output detectors fired near balance; they are now interlocked and buffered.
     - sense_offset_mean and sense_offset on the extracted column.
     - Partly met. CI run: mean +4.5 mV over 50 samples at fs (met); sigma 19.1 mV (missed, listed with three attempts). On the schematic the same bench gave -2.8 and 10.9 mV. 45 samples have a sigma of 11.8 mV and five sit near -40 mV; resizing devices on the extracted netlist moved which samples fall in that group, which points to a race between the output latch's detectors and the pair's regeneration (signoff/pending).
   * - R20
     - The planted amplifier fault stopped reaching the simulation once the column was drawn.
     - Breaks CI's fault check
     - The fault patches the layout script and the netlist alike (the product column's AND left on the reference's VDD straps) and rebuilds the layout. Benches that a layout fault reruns set their start state by write cycles and judge ports only (column, energy). A planted layout fault (the via from RBL down to the amplifier left out) aims at the column's LVS.
     - The faults checks of both configurations.
     - Met. CI run: the layout fault is caught by the column configuration's LVS (SIGNOFF PASS for the column), and the amplifier fault by read_energy on the extracted column (0 % with the fault, 22.2 % without). The energy bench now writes every row and sets both Q by a read before it measures, since a start state left to the operating point gave 15.7 % with one solver and 22.9 % with the other.
   * - R21
     - Command benches named the column's inner nets as the schematic does.
     - Breaks CI or judges the schematic silently
     - Command benches list the column in their cells, drop their own include once it is drawn, and name inner nets through benches/nets.tcl, tested in tests/nets.test. The slice's measure and the whole macro's start state use the same helper.
     - input_setup, input_hold and the offset rows on the extracted column; the helper's tests.
     - Met. CI run: the input timing and offset benches ran on the extracted column (their netlist form is read from the netlist signoff hands them).
   * - R22
     - The self-test bench has no model parameters of its own.
     - Breaks bist_bench and bist_reset
     - The self-test bench lists the model's blocks in its cells and first runs the model bench's characterisation at typical (benches/model.tcl params) through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; the model stops without its parameter file.
     - bist_bench, bist_reset; the model's tests of a missing or garbled file.
     - Met. CI run: bist_bench 0 failures, bist_reset 0 unknown outputs, on parameters made in the same run.

Open points of the first circuit
--------------------------------

The first circuit meets every binding row that it measures, but it departs from the plan in places that the table shows:

- SE comes about 0.4 ns after RD at tt, against the planned 0.2 to 0.3 ns, and RD falls 0.13 to 0.17 ns after SE rather than within tens of picoseconds. The cell therefore keeps draining the low bitline after sensing starts, and the saving is 30 % against the planned 35 %.
- When SE falls, the large lvt inputs of dout_latch couple their falling detector outputs onto the floating low DB and its bitline (about -40 mV at tt). With other data patterns the energy bench saw the reference's low line pushed below VSS.
- Hold reaches 0.36 ns at ss (case C1).
- The slice reads a 1 against at most one cell of the opposite value, because the middle rows hold 1 throughout the sequence.
- The stretch standby current of 0.5 uA is missed at ff: 1.29 uA in the CI run. Operating-point runs of single blocks in their standby state at ff (not part of CI) put about 57 nA in each of the 16 and3 gates and 80 pA in each cell, so the gates that drive the amplifier tails carry most of it.

Open points of the drawn column as it first landed
---------------------------------------------------

- sense_offset's sigma is 19.1 mV on the extracted column against 15 mV (CI run), carried by five of fifty samples near -40 mV. The fix left is to open the output latch only once the pair has regenerated, a new stage in the column and its layout.
- The self-shutting path's low read line stops near the AND's threshold (0.71 V at tt), where the AND conducts while SE is high, so the saving is 22 % against the planned 35 %.
- PCH_B runs the column's height, 16.9 fF a column, and its buffer had to grow fourfold.
- The whole-macro run takes 37 minutes with KLU, and CI (43 minutes) does not meet its 30-minute aim.
- The self-test's hold slack at the slow corner is +0.039 ns, on the asynchronous reset's removal check; a reset synchroniser would widen it.

Review of the drawn column, the model and the self-test
--------------------------------------------------------

The drawn column, the model, the self-test and the datasheet were read as they landed, with the energy bench run at every corner and CI run on a clean clone; one reader then went through the revised plan (R30 to R33). Results below name their runs: "CI run" is the clean-clone run of commit b496cfb (2026-12-25, 23.7 minutes, column SIGNOFF PASS, macro SIGNOFF OPEN with the four own rows named below listed), "schematic energy runs" are `signoff sim signoff/sram9t.toml energy --schematic` at tt and ff on commit c5b5262, and "slice runs" `signoff sim signoff/sram9t.toml slice --samples 0` at each corner on the code that added the loop measure, all extracted unless named. The circuit of the column is that of the CI run of commit e6042b9 throughout; the redesign of the AND and output latch that R23, R24 and R36 call for was drawn and extracted as a trial and did not land (see the failures note, and the open points below).

.. list-table::
   :header-rows: 1
   :widths: 6 24 10 20 18 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result in this circuit
   * - R23
     - The self-shutting amplifier saves less than 20 % at ff and fs; both paths draw the same within 2 ns of CLK's rise, and the low line stops late.
     - A binding row held at tt by 2.2 points
     - Cut what both paths spend alike and stop the line higher; own rows for the other four corners and for 38 % at tt (stretch); the bench prints each path's energy by window, and by block on the schematic.
     - read_energy, read_energy_corners, read_energy_stretch; low_rbl_v in the energy and slice benches; loop_ps in the slice.
     - Not met. CI run: 22.24 % at tt, 25.94 ss, 12.45 ff, 23.49 sf, 18.78 fs; read_energy_corners missed at ff and fs and listed in signoff/pending. Schematic energy runs: the output latch and AND take 404 of the self-shutting path's 503 fJ at tt and 570 of 749 at ff. Lowest read line of the self-shutting path 0.706 V at tt (CI run, energy); in the slice runs 0.713 V tt, 0.551 ss, 0.879 ff, 0.409 sf, 0.758 fs, and the loop from the low output at 0.7 VDD to the tail below 0.3 V takes 229, 296, 198, 274 and 262 ps, against the 60 ps that the AND's budget allows. The trial redesign saved 27.3 % at tt on the schematic and 17.8 % extracted.
   * - R24
     - The drawn amplifier's offset is bimodal: the output latch, enabled on SE's rise, races the pair.
     - An own row missed
     - The output latch enabled by the tail's fall within SE, or by SE's fall.
     - sense_offset and sense_offset_mean at fs and sf; the offset spread (make offset-spread) prints the largest distance of a sample from the mean in sigmas.
     - Not met; not built in this circuit (the trial's comparator, whose searches mostly left Q undecided, is described in the failures note). CI run: at fs sigma 19.06 mV and mean +4.52 mV, largest distance from the mean 2.67 sigmas; at sf 4 of 50 searches end with Q at 0.95 V, neither high nor low, so sense_offset and sense_offset_mean are not measured there, and the other 46 have a mean of -36.6 mV and reach 3.19 sigmas.
   * - R25
     - A CI aim in minutes does not hold from one machine to the next.
     - A pending row decided by the machine
     - CI bounded at 60 minutes on 8 cores, no run over 45 minutes, at most 21 GB at once; each bench's cost measured again in the README.
     - CI's wall time and the README's cost table.
     - Met. CI run: 23.7 minutes on 8 cores (the whole-macro run 21.7 minutes, every other run done within 20), at most 3.3 GB a process with seven runs at once; the same code took 36.5 to 43 minutes on another machine of the kind. bench_cost left the pending list.
   * - R26
     - One layout file held six blocks.
     - Style; risk to every later redraw
     - One Magic script a block, a file of shared procedures, and column.tcl assembling column and column_ref.
     - The column's DRC, LVS and function rows; the layout fault.
     - Met. The split column's GDS is the former one's, its extraction identical (signoff run signoff/column.toml: SIGNOFF PASS, the RBL via fault caught by LVS); the trial redesign was drawn in the same scripts.
   * - R27
     - The energy bench's test inputs were edited once by hand, with no generator.
     - A test whose input goes stale silently
     - tests/cases/mkenergy.tcl types out every energy case from a short description with known charges per window; CI types them out again and fails on any difference or uncommitted file.
     - make test and CI's generated-file check.
     - Met. The generated cases match their generator; the energy tests pass.
   * - R28
     - The self-test's reset has no synchroniser, and its removal check is the worst hold path.
     - Risk at integration
     - Asynchronous assertion, release through two flops; RESET_N a false path in the flow; a bench case releases the reset 0.05 ns after a rising edge.
     - bist_hold, bist_reset, bist_bench with the new case.
     - Met. CI run: bist_bench 0 of 10 cases, bist_reset 0; bist_hold +0.052 ns (fast), bist_setup +0.257 ns (slow). Icarus has no metastability, so the case shows only that the run starts cleanly whenever the release comes.
   * - R29
     - Leakage figures carry ngspice's gmin floor.
     - A retention limit judged against a floor of several nA
     - macro_corner sets gmin to 1e-15 and says why beside the option.
     - standby (and retention_current once built).
     - Met for standby. CI run: 0.053 uA at ff (0.060 with the default gmin in the CI run of commit e6042b9), 0.020 at tt, 0.018 at ss, 0.015 at sf and 0.035 at fs, every run converged with its other options unchanged; the standby current was still settling in its 100 ns window at ss (a run outside CI). Retention is not built yet.
   * - R30
     - An hvt header of minimum length cannot meet both its drop and its off current.
     - Blocks retention_current or the header's drop
     - A long-channel pfet_01v8 header, or the bitline precharge on VDD beside the switch.
     - retention_current, vddp_drop_mv, and every row with the header in place.
     - Not built yet: the retention mode comes next in the order of work.
   * - R31
     - The retention rows cannot see a wordline glitch at wake.
     - Own rows pass with the fault CLAMP exists to prevent
     - wl_disturb_mv on all sixteen RD and WR in a wake bench, wake_ns measured, a planted fault in the wake's ordering.
     - wl_disturb_mv, wake_ns, retention_bits.
     - Not built yet.
   * - R32
     - The route to 38 % counted a saving twice and assumed an AND threshold that a static gate cannot reach.
     - A stretch row out of reach by the stated route
     - The arithmetic corrected; 38 % a stretch row; the output latch's window stated at fs and sf.
     - read_energy and its corner and stretch rows.
     - The stretch row is printed and missed (22.24 % at tt, CI run).
   * - R33
     - Retention adds to a CI budget that was already over.
     - CI's bound
     - The time step grows while RET is high; the 60-minute bound of R25.
     - CI's wall time.
     - Not built yet.
   * - R34
     - The README's first command failed on a fresh clone: the bench target built the netlists and not the layout.
     - Set-up does not set up
     - The bench target depends on the layout too; a test reads make's database for the target's prerequisites.
     - tests/makefile.test; the README's commands in a fresh clone.
     - Met. In a fresh clone with an empty HOME, `make bench BENCH=energy CORNER=tt` built the netlists and both GDS files and met read_energy, and `make test` passed; the 37-minute macro run was not tried that way.
   * - R35
     - The datasheet gave no pin capacitance, and CLK's is heavy.
     - A hold the user cannot budget
     - A pin-capacitance bench; the datasheet's pin table and the statement that setup and hold are referred to the pins.
     - The pin-capacitance bench's figures, quoted with their run.
     - Met. CLK 25.1 fF, each of A, D, RE and WE 1.54 fF at tt (largest edge, schematic blocks); RET's comes with retention.
   * - R36
     - Without mismatch the drawn amplifier turns over at -27 to -59 mV, which its mismatch mean hides.
     - Half the read margin at fs
     - DB and DB# loaded alike, the output latch enabled after regeneration, an own row for the offset without mismatch at every corner, and no search ending with Q undecided.
     - sense_offset_nominal at five corners; sense_offset and sense_offset_mean at fs and sf.
     - Not met. CI run: -27.4 mV at tt, -58.7 ss, -28.1 ff, -31.4 sf, -54.2 fs; listed in signoff/pending.

Open points of this circuit
---------------------------

- The saving is below 20 % at ff and fs (12.45 and 18.78 %, CI run), and 22.2 % at tt. The output latch and the AND are the larger part of what both paths spend; a redesign with a dynamic AND and a clocked comparator saved 27 % on the schematic but 17.8 % extracted, its gain lost to the wiring of its small inner nodes (failures note).
- The output latch is still enabled on SE's rise, so the offset stays bimodal at fs (sigma 19.1 mV), 4 of 50 searches at sf leave Q undecided, and the offset without mismatch is -27 to -59 mV.
- The tail loop takes 198 to 296 ps from the low output at 0.7 VDD to the tail below 0.3 V (slice runs), against 60 ps.
- PCH_B runs the column's height, 16.9 fF a column, and its buffer had to grow fourfold.
- Retention (R29 to R31, R33) is not built.
