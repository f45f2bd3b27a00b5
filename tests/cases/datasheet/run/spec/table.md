| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read access, clock to dout | at most 6 | 4.6 | ns | ss_cold | 2.9 | 4.6 | met |
| Bitline split at sense enable | at least 100 | 120 | mV | ss_cold sample 2 | 120 | 210.5 | met on the schematic |
| Read access of the model | at most 6 | 4.55 | ns | ss_cold | 4.55 | 4.55 | met |
