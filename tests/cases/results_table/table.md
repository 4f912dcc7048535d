| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Erase rail while VDD is in range, \|whole run\| | at most 50 | 1275.9 | mV | tt sample 2 | 5.0033 | 1275.9 | missed on the schematic |
| Erase level while erasing | at least 1.15 | 1.153 | V | ss_cold | 1.153 | 1.171 | met on the schematic |
| Trip window | at least 0.95, at most 1.05 | 1.031 | V | ff_hot | 0.861 | 1.031 | missed on the schematic |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Erase ceiling | at most 1.32 |  | V |  |  |  | not measured |
