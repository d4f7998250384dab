| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output reflection, worst from 902 to 928 MHz | at most -10 | -19.353 | dB | fast_hot | -19.353 | -19.353 | met on the schematic |
| least Rollett K from 0.1 to 5 GHz, of the folded-cascode driver alone and of both stages | at least 1 | 15.283 |  | fast_hot | 15.283 | 15.283 | met on the schematic |
| greatest \|Delta\| from 0.1 to 5 GHz, of the folded-cascode driver alone and of both stages | at most 1 | 0.97548 |  | fast_hot | 0.97548 | 0.97548 | met on the schematic |
