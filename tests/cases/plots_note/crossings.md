# Crossings

The run recorded here was made from the circuit of commit 0123abc, with the drawn column extracted (capacitance only).

| Crossing | Condition | Why |
|---|---|---|
| ss-temp_85 | ss, 1.62 V, 85 C | slowest NMOS |
| tt-vdd_1p98 | tt, 1.98 V, 25 C | high supply alone |

## Results

| Crossing | function (bits wrong) | read_access | write_time |
|---|---|---|---|
| ss-temp_85 | 0 | 2.618 | 1.273 |
| tt-vdd_1p98 | not run | 1.481 | 0.711 |
