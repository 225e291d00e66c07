| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read margin of a cell that is not in the configuration | at least 140 | 260.84 | mV | ss_cold_bcs | 260.84 | 260.84 | met on the schematic |
