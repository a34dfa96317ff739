| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential voltage gain at 2.45 GHz, high range | at least 15 | 26.1 | dB | slow_hot temp=-40.0 vdd=1.08 | 26.1 | 26.1 | met on the schematic |
| whole circuit from power-up, high range | at least 15 | 25.9 | dB | slow_hot temp=-40.0 vdd=1.08 | 25.9 | 25.9 | met on the schematic |
| worst Sdd11, high range, pad range | at most -9 | -10.4 | dB | slow_hot temp=-40.0 vdd=1.08 cpad=1.1e-13 | -11.9 | -10.4 | met on the schematic |
| noise figure at 2.45 GHz, high range | at most 4.5 |  | dB | slow_hot temp=-40.0 vdd=1.08 |  |  | not measured: the post of bench noise exited with 1 |
