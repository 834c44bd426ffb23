| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| function_typical_row | at least 30.4, at most 33.6 | 32.1 | kHz | tt | 32.1 | 32.1 | met |
| drift_row | at most 150 | 210 | ppm/C | ss_cold | 95 | 210 | missed |
