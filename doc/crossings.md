# Crossings

The slice, whole-macro corner and hold-margin benches ran once at the crossings of the specification's ranges that the locked corners do not reach. `make crossings` runs them (each crossing in folders of its own under build/crossings) and `tclsh benches/crossings.tcl build/crossings` prints every figure. The run recorded here was made on 2026-12-24 from the circuit of commit 492619b, with the drawn column extracted (capacitance only) and every other block as schematic. slice and macro_corner ran without mismatch; snm ran its 50 fixed-seed samples at each temperature it was given.

| Crossing | Condition | Why |
|---|---|---|
| ss-temp_85 | ss, 1.62 V, 85 C | slowest NMOS of all: cell read current, write driver |
| ff-vdd_1p62 | ff, 1.62 V, 85 C | fast and hot at low supply: cell leakage against a weak supply, earliest SE |
| ff-temp_-20 | ff, 1.98 V, -20 C | fast and cold: shortest hold, largest kick-back |
| tt-vdd_1p62 | tt, 1.62 V, 25 C | low supply alone |
| tt-vdd_1p98 | tt, 1.98 V, 25 C | high supply alone |

## Results

Every row that the crossings could judge was met. Access and write times are in ns, currents in uA, splits and margins in mV.

| Crossing | function (bits wrong) | read_access | write_time | sense_stability | standby (array, periphery) | split at SE | lowest read line (V) | CLK to LG | hold_snm, least over mismatch |
|---|---|---|---|---|---|---|---|---|---|
| ss-temp_85 | 0 | 2.618 | 1.273 | 0 | 0.033 (-0.007, 0.039) | 138 | 0.648 | 0.159 | 592 |
| ff-vdd_1p62 | 0 | 1.900 | 0.913 | 0 | 0.050 (-0.001, 0.052) | 157 | 0.715 | 0.123 | 559 (at -20 and 85 C) |
| ff-temp_-20 | 0 | 1.266 | 0.639 | 0 | 0.024 (-0.003, 0.026) | 288 | 0.757 | 0.075 | 668 |
| tt-vdd_1p62 | 0 | 2.165 | 1.028 | 0 | 0.025 (-0.006, 0.031) | 213 | 0.614 | 0.141 | 570 (at -20 and 85 C) |
| tt-vdd_1p98 | 0 | 1.481 | 0.711 | 0 | 0.028 (-0.004, 0.032) | 232 | 0.787 | 0.091 | 669 (at -20 and 85 C) |

Each slice read its six reads right (bit_errors 0), with one RD pulse and one SE pulse a read. The margin from the last WR, RD, WD or SE fall to LG's fall was at least 0.64 ns (ff-temp_-20) and to PCH_B's fall at least 0.76 ns.

## What was not run

- The first macro_corner run of ff-temp_-20 was stopped after 34 CPU-minutes, because it and the CI run that had started beside it would have passed the machine's 24 GB. It ran again later on the same circuit, started from its initial conditions (uic) and solved with KLU as the whole-macro benches now are: `signoff sim signoff/sram9t.toml macro_corner --corner ff --at temp=-20 --samples 0`, about 13 CPU-minutes, 0 bits wrong, standby 0.024 uA. Its log is build/crossings/ff-temp_-20-macro.log, which the summary reads with the others.
- No crossing ran the mismatch run of the slice, the energy, offset or input timing benches.

## Notes

- The array's own current on VDDA is slightly negative at every crossing. The write bitlines are held at VDD by the periphery's precharge, and the off access devices leak from them into each cell's high node, which returns the charge to VDDA through its on pull-up. The periphery's figure carries that leakage, and the sum is the macro's standby.
- The split at SE is smallest at ss and 85 C (138 mV), above the 113 mV that the locked fs corner gives.
