| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential voltage gain at 2.45 GHz, high range | at least 15 | 27.8 | dB | typ | 27.8 | 27.8 | met on the schematic |
| whole circuit from power-up, high range | at least 15 | 27.6 | dB | typ | 27.6 | 27.6 | met on the schematic |
| whole circuit from power-up, high range | at least 15 | 27.6 | dB | typ | 27.6 | 27.6 | met on the schematic |
| worst Sdd11, high range, pad range | at most -9 | -8.2 | dB | typ cpad=1.1e-13 | -12.5 | -8.2 | missed on the schematic |
| noise figure at 2.45 GHz, high range | at most 4.5 | 2.03 | dB | typ | 2.03 | 2.03 | met on the schematic |
| largest \|delta\|, 0.1 to 10 GHz, high range | at most 1 | 0.983 |  | typ | 0.983 | 0.983 | met on the schematic |
