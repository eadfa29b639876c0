# Self-test interface

The March C- self-test is not built yet. This note fixes its interface now, so that the logic, its testbench and a tester agree on it from the start.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK | input | 1 | The macro's clock. The self-test changes its outputs only on the rising edge |
| RESET_N | input | 1 | Asynchronous reset, active low. Clears DONE, PASS and FAIL_ADDR and returns control of the macro to the user |
| TEST | input | 1 | Level. A rising edge seen on CLK starts one run. Held high, it keeps the macro under the self-test |
| DONE | output | 1 | Low from the start of a run until its last read is checked, then high until TEST falls or reset |
| PASS | output | 1 | High only while DONE is high and no read of the run mismatched. Low at reset, while running, and after a failing run |
| FAIL_ADDR | output | 4 | Address of the first mismatching read of the run, valid while DONE is high and PASS is low. Zero otherwise |

## Rules

- PASS is low until DONE is high. A tester must wait for DONE and only then sample PASS and FAIL_ADDR. A PASS that is high at reset or during a run is a design error.
- A run starts on the first rising CLK edge with TEST high after TEST was low. Lowering TEST ends the run at once, clears DONE and PASS, and gives the macro's inputs back to the user on the next edge.
- While TEST is high, the self-test drives A, D, RE and WE through a multiplexer ahead of the macro's input pins. The user's values are ignored.
- The self-test launches A, D, RE and WE from flops on the same clock as the macro. Their clock-to-output delay must exceed the macro's hold time at every corner, which the flow's SDC states as an output delay.
