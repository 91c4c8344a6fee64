# Trim bits are not additive

## What we saw

The first version of the model measured the clock skew only at codes 0, 1, 2, 4, 8 and 16 and summed the bit weights for the other codes, which would have cut the clock block from 3.3 us to 0.9 us. A check at codes 15 and 31 in the same run (tt, schematic clock generator) missed the sum by 10.2 ps and 25.9 ps.

| Code | Measured skew (ps) | Sum of the bit weights (ps) |
|---|---|---|
| 15 | -4.40 | -14.57 |
| 31 | 98.11 | 72.23 |

## Cause

Each unit load delays the edge by more when the slewing node already carries more load, because the node then reaches the output threshold later in the input edge's own ramp. The step grows from 4.3 ps at code 0 to 6.4 ps near code 31 (the trim bench's step_min_ps and step_max_ps), and a bit weighs more when other bits are set.

## Fix

The model now takes its clock skew at all 32 codes from the trim bench's own deck, run inside the model bench at the same corner, and uses the table as measured.
