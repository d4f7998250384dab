| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current with the LO running and no baseband, taken from a transient | at most 5 | 4.2456 | mA | typical | 4.2456 | 4.2456 | met on the schematic |
