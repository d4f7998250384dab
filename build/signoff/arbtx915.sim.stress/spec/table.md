| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| greatest voltage between any two terminals of any sg13_lv device, from power-up through full-scale drive | at most 1.32 | 1.1936 | V | typical | 1.1936 | 1.1936 | met on the schematic |
| greatest voltage between any two terminals of any sg13_hv device, from power-up through full-scale drive | at most 3 | 2.2459 | V | typical | 2.2459 | 2.2459 | met on the schematic |
