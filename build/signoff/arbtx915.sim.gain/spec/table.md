| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal conversion gain at 916 MHz, over the available power of the I and Q sources | at least 8 | 12.141 | dB | typical | 12.141 | 12.141 | met on the schematic |
