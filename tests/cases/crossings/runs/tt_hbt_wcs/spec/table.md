| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2 GHz | at least 11, at most 14 | 12.169 | dB | tt_hbt_wcs | 12.169 | 12.169 | met on the schematic |
| highest S22 from 0.1 to 6 GHz | at most -10 | -11.697 | dB | tt_hbt_wcs | -11.697 | -11.697 | met on the schematic |
| lowest of mu and mu' from 10 MHz to 40 GHz | at least 1.05 | 1.0521 |  | tt_hbt_wcs | 1.0521 | 1.0521 | met on the schematic |
| noise figure at 2 GHz from .noise, 290 K source | at most 5.5 | 4.4818 | dB | tt_hbt_wcs | 4.4818 | 4.4818 | met on the schematic |
| DC power, enabled, no RF drive, taken from a transient | at most 95 | 60.738 | mW | tt_hbt_wcs | 60.738 | 60.738 | met on the schematic |
