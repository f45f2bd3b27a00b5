| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bitline split at sense enable, farthest cell, mismatch sampled | at least 100 | 163.92 | mV | ss_cold sample 3 | 163.92 | 241.74 | met on the schematic |
