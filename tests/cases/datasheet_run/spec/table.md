| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PSRR at 100 kHz | at least 20 | 25.1 | dB | ss_cold vdd=1.8 | 25.1 | 28.1 | met on the schematic |
| Output, lowest | at least 1.17 | 1.1758 | V | tt, 3sigma of 20 samples | 1.1758 | 1.2058 | missed on the schematic |
