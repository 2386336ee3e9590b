| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2 GHz | at least 11, at most 14 | 10.9999 | dB | hot_low | 10.9999 | 10.9999 | missed on the schematic |
| highest S22 from 0.1 to 6 GHz | at most -10 | -9.9999 | dB | hot_low | -9.9999 | -9.9999 | missed on the schematic |
| lowest of mu and mu' from 10 MHz to 40 GHz | at least 1.05 | 1.0499 |  | hot_low | 1.0499 | 1.0499 | missed on the schematic |
| noise figure at 2 GHz from .noise, 290 K source | at most 5.5 |  | dB |  |  |  | not measured |
| DC power, enabled, no RF drive, taken from a transient | at most 95 | 60.0 | mW | hot_low | 60.0 | 60.0 | met on the schematic |
