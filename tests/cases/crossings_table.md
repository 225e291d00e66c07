| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read static noise margin, no mismatch | at least 140 | 260.84 | mV | ss_cold_bcs | 260.84 | 260.84 | met on the schematic |
| Energy per read access | at most 2 | 2.9 | pJ | ff_hot_wcs | 2.9 | 2.9 | missed on the schematic |
