| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest gate-oxide voltage | at most 1.95 | 1.7303 | V | garbled | 1.7303 | 1.7303 | met on the schematic |
