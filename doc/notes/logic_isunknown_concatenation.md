# Unknown check on a concatenation in Icarus

## What we saw

The first run of the skew estimator's testbench counted every check as an unknown output, although the trim code and the status printed as known bits (trim 10000, holding 1). Icarus 13 returns 1 from `$isunknown` applied directly to a concatenation such as `{trim, holding}`, whatever its bits are. The same call on a variable holding that concatenation gives the right answer.

## Fix

- The testbench assigns the outputs, and every group of registers it watches after reset, to a variable and applies `$isunknown` to that variable.
- The sequencer's testbench already checked variables, so its figures were not affected.
