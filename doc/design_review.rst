Design review
=============

The plan was reviewed before any design work by readers who had only the specification and the plan. They worked concrete cases through it and reported the faults they could show (R1 to R8). A second reading of the plan raised three more cases (C1 to C3). The table keeps each finding with its fix, the run that covers it, and what that run printed for the first circuit.

Every result is from the schematic with estimated wire loads. "CI run" is the whole sign-off run named in the README. "Slice" figures are from the slice bench of that run, at the corners given. Severity is the one stated when the finding was made.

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
     - The self-test's bench, when it is built. Listed in signoff/pending.
     - Not built.

Open points
-----------

The first circuit meets every binding row that it measures, but it departs from the plan in places that the table shows:

- SE comes about 0.4 ns after RD at tt, against the planned 0.2 to 0.3 ns, and RD falls 0.13 to 0.17 ns after SE rather than within tens of picoseconds. The cell therefore keeps draining the low bitline after sensing starts, and the saving is 30 % against the planned 35 %.
- When SE falls, the large lvt inputs of dout_latch couple their falling detector outputs onto the floating low DB and its bitline (about -40 mV at tt). With other data patterns the energy bench saw the reference's low line pushed below VSS.
- Hold reaches 0.36 ns at ss (case C1).
- The slice reads a 1 against at most one cell of the opposite value, because the middle rows hold 1 throughout the sequence.
- The stretch standby current of 0.5 uA is missed at ff: 1.29 uA in the CI run. Operating-point runs of single blocks in their standby state at ff (not part of CI) put about 57 nA in each of the 16 and3 gates and 80 pA in each cell, so the gates that drive the amplifier tails carry most of it.
