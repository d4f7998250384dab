| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit from power-up: the 916 MHz line above every other line from 900 to 932 MHz, at typical | at least 20 | 23.413 | dB | typical | 23.413 | 23.413 | met on the schematic |
| whole circuit from power-up: the 916 MHz line above every other line from 900 to 932 MHz | at least 20 | 23.413 | dB | typical | 23.413 | 23.413 | met on the schematic |
