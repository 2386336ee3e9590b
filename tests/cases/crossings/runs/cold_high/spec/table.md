| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2 GHz | at least 11, at most 14 | 14.0001 | dB | cold_high | 14.0001 | 14.0001 | missed on the schematic |
| highest S22 from 0.1 to 6 GHz | at most -10 | -10.0001 | dB | cold_high | -10.0001 | -10.0001 | met on the schematic |
| lowest of mu and mu' from 10 MHz to 40 GHz | at least 1.05 | 1.0501 |  | cold_high | 1.0501 | 1.0501 | met on the schematic |
| noise figure at 2 GHz from .noise, 290 K source | at most 5.5 | 3.5 | dB | cold_high | 3.5 | 3.5 | met on the schematic |
| DC power, enabled, no RF drive, taken from a transient | at most 95 | 66.5 | mW | cold_high | 66.5 | 66.5 | met on the schematic |
