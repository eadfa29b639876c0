# Self-test

rtl/bist.sv runs March C- over the sixteen words with whole-word backgrounds 0x0000 and 0xFFFF. It sits ahead of the macro's input pins, takes the macro's Q, and tells a tester whether every read came back as written.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK | input | 1 | The macro's clock |
| RESET_N | input | 1 | Reset, active low, asserted asynchronously and released synchronously. Clears DONE, PASS and FAIL_ADDR and returns the macro's pins to the user at once; its release may come at any time, CLK's edge included |
| TEST | input | 1 | Level. A rising CLK edge that sees TEST high after it was low starts one run. Held high, it keeps the macro under the self-test |
| DONE | output | 1 | Low from the start of a run until its last read is checked, then high until TEST falls or reset |
| PASS | output | 1 | High only while DONE is high and no read of the run mismatched. Low at reset, while running, and after a failing run |
| FAIL_ADDR | output | 4 | Address of the first mismatching read of the run, in march order, while DONE is high and PASS is low. Zero otherwise |
| A_USER, D_USER, RE_USER, WE_USER | input | 4, 16, 1, 1 | The user's address, data and enables, passed to the macro while the self-test does not hold it |
| A, D, RE, WE | output | 4, 16, 1, 1 | To the macro's pins |
| Q | input | 16 | From the macro's Q |

## Rules

- PASS is low until DONE is high. A tester waits for DONE and only then samples PASS and FAIL_ADDR.
- TEST is sampled on the rising edge. Lowering TEST clears DONE, PASS and FAIL_ADDR at once, through gates on TEST. The rising edge that sees TEST low stops the march; an operation launched before that edge still acts on it, and the falling edge after it gives A, D, RE and WE back to the user. Raising TEST again starts a new run from the first operation.
- A reset clears the outcome and gives the pins back to the user at once. Its release passes through a synchroniser of two flops on the rising edge, so the self-test leaves reset on the second rising edge after RESET_N rises. If TEST is high then, the third rising edge after RESET_N rises starts a new run. A release inside the setup or hold window of an edge may be taken on that edge or the next one, so the run then starts one edge earlier or later, from its first operation either way.
- While the self-test holds the macro, the user's values are ignored.

## March

| Element | Order | Operations |
|---|---|---|
| M0 | up | write 0 |
| M1 | up | read 0, write 1 |
| M2 | up | read 1, write 0 |
| M3 | down | read 0, write 1 |
| M4 | down | read 1, write 0 |
| M5 | up | read 0 |

Up runs from word 0 to word 15, down from 15 to 0, and 0 and 1 stand for 0x0000 and 0xFFFF. That is 160 operations, one a cycle, of which 80 are reads. A write drives RE and WE high together, as the macro's write is; a read drives RE alone.

## Timing

The state machine, the compare and the outcome run on the rising edge. Every flop but the synchroniser's two is reset by the synchroniser's output, which changes only just after a rising edge: the rising-edge flops see its release a whole cycle before their next edge, and the falling-edge flops half a cycle, so their recovery and removal checks are timed paths on CLK, and RESET_N itself reaches only the synchroniser. A, D, RE and WE come from flops on the falling edge, through a multiplexer whose select is itself a falling-edge flop. The macro's input latches close on the rising edge, so a launch on the falling edge changes the macro's pins a whole high phase after the edge that last sampled them: the hold margin is the high phase, in simulation as in silicon, where a launch on the rising edge would race the macro's 0.1 ns hold. Setup is the low phase less the flop, the multiplexer and the output buffer.

A read acts on the rising edge after its launch. Its Q is sampled on the next rising edge, 8 ns after the read against the macro's 6 ns access bound, and compared with the background in the cycle after that, so the compare has a whole cycle of its own. An unknown Q counts as a mismatch. The rising edge that starts a run is followed by 162 rising edges until DONE rises: one for each of the 160 operations, one that samples the last read's Q and one that compares it. At the 8 ns cycle a run takes 1.30 us.

## Layout flow

flow/run.tcl runs the stock OpenROAD flow on sky130hd into a work folder outside the sources (build/flow by default), with flow/config.mk and flow/bist.sdc. It times two corners, the slow library at 1.60 V and 100 C, beyond the macro's slow end of 1.62 V and 85 C, and the fast one at 1.95 V and -40 C, the kit's nearest to its fast end of 1.98 V and -20 C, with a 5% derate on cells and nets early and late. The SDC gives the macro's setup and hold as output delays of 0.5 ns and -0.1 ns on A, D, RE and WE, and Q an input delay of 6 ns at most and 1 ns at least, the fastest access of the read after, since Q holds until then. RESET_N is a false path: it reaches only the reset synchroniser, whose release may come at any time, while the synchronised reset's recovery and removal on every other flop are timed on CLK. Port budgets count from the mean clock arrival at the block's registers, with which the macro's CLK pin is to be balanced where the two are placed. The flow writes each step's SDC without the derate, so every step that times reads the committed SDC again. The flow bench, benches/bist_flow.tcl, runs the flow and reads the router's violations and the worst setup and hold slack at each corner from the flow's own reports.

## Bench

benches/bist.tcl makes the model's typical parameters, compiles the self-test, the model and benches/bist_tb.sv in Icarus, and runs one scenario a simulation: a fault-free run from reset, in which any unknown on DONE, PASS, FAIL_ADDR, A, D, RE or WE counts; five faults placed in the model's storage by the bench (a cell stuck at 0, one stuck at 1, a cell that cannot fall, a rise of one cell that clears another, a write to one word that also writes another); TEST dropped in a run and after it; a reset in a run, released in a low phase, and one released 0.05 ns after a rising edge, inside its hold window, for each of which the bench predicts a clean run that starts on the third rising edge after the release; and a run in which A moves 0.05 ns after a read's edge, inside the model's hold, which must leave Q unknown and the run failing. The bench predicts each first failing address from the march's order, on a memory of its own with the same fault.
