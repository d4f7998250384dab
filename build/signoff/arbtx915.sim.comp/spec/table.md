| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain compression at the drive giving pout_lin_dbm of linear output (+2 dBm typical, 0 dBm slow and fast) | at most 1 | 1.6311 | dB | typical | 1.6311 | 1.6311 | missed on the schematic |
| largest line from 0.1 to 5 GHz that is no m*914 +- n*2 MHz product, at the large drive (an oscillation under drive) | at most -40 | -73.953 | dBc | typical | -73.953 | -73.953 | met on the schematic |
