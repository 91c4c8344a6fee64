| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest gate-oxide voltage of any bootstrap-switch device | at most 1.95 | 1.7303 | V | ff_hot_low | 1.7303 | 1.7303 | met on the schematic |
| On-resistance of a bootstrapped switch | at most 300 | 160.92 | Ohm | ff_hot_low | 160.92 | 160.92 | met on the schematic |
