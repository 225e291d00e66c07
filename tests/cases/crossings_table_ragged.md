| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read static noise margin, no mismatch | at least 140 | 260.84 | mV | ss_cold_bcs | met on the schematic |
