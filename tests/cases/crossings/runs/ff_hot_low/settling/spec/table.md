| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold settling to within 1 mV after a 1 V differential step | at most 22 |  | ns |  |  |  | not measured |
