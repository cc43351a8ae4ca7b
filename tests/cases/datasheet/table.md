| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the same at every corner | at least 1 | 0 |  | ss_cold | 0 | 1 | missed |
| avalanche onset to anode within 0.3 V of vq | at most 4 | 3.25 | ns | ss_cold | 2.5 | 3.25 | met |
| energy | at most 100 | 40.5 | pJ | tt | 40.5 | 40.5 | met |
| self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| VQ alone first | at least 1 | 1 |  | tt | 1 | 1 | met |
