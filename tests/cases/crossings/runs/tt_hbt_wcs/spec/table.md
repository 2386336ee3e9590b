| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2 GHz | at least 11, at most 14 | 12.2 | dB | tt_hbt_wcs | 12.2 | 12.2 | met on the schematic |
| highest S22 from 0.1 to 6 GHz | at most -10 | -11.7 | dB | tt_hbt_wcs | -11.7 | -11.7 | met on the schematic |
| lowest of mu and mu' from 10 MHz to 40 GHz | at least 1.05 | 1.052 |  | tt_hbt_wcs | 1.052 | 1.052 | met on the schematic |
| noise figure at 2 GHz from .noise, 290 K source | at most 5.5 | 4.5 | dB | tt_hbt_wcs | 4.5 | 4.5 | met on the schematic |
| DC power, enabled, no RF drive, taken from a transient | at most 95 | 60.7 | mW | tt_hbt_wcs | 60.7 | 60.7 | met on the schematic |
