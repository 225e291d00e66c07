| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sense amplifier offset after trim, every mismatch sample, extracted column slice | at most 4 | 3.279 | mV | tt sample 70002 | 0.816 | 3.279 | met |
| Sense amplifier offset after trim, stretch | at most 2 | 6.939 | mV | fs_hot sample 70001 | 0.816 | 6.939 | missed (stretch) |
| Sense amplifier offset before trim, sigma (reported) | no limit | 24.426 | mV | tt, sigma of 2 samples | 24.426 | 27.326 | measured (stretch) |
