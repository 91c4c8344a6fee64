| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Alias spur at 10 MHz minus fin, fin near 9 MHz, after trim, with fixed-seed mismatch | at most -60 | -75.7 | dBc | tt sample 2 | -76.2 | -75.7 | met on the schematic |
| SFDR without the alias spur and the fs/2 offset tone, fin near 9 MHz, after trim | at least 60 | 86.6 | dB | tt | 86.6 | 86.6 | met on the schematic |
