# Convergence of the skew estimator with short blocks

## What we saw

The estimator's testbench runs most of its cases with blocks of 256 pairs (PAIRS_LOG2 = 8) to keep the run short. With the product's block length the reference moves the code from 0 or 31 to the optimum on a near full-scale sine, but with short blocks and sines at 1 to 9.06 MHz it held at the start code on the synthetic model. After the parts became consecutive eighths of a block, a sine of 29 cycles per block still stopped at code 8 of 16, and one of 28 cycles held from code 28.

## Cause

Every pair's square carries a term at twice the input frequency. In a part of only 32 pairs that term does not cancel, and without noise the quantised samples of a coherent sine repeat with the same errors, so the parts disagree by more than the skew's share and the spread test rightly holds. A skew table of 20 ps per code also put the start codes beyond the ceiling, at up to 326 ps.

## Fix

The short cases use a sine of 24 cycles per block (1.875 MHz at 256 pairs), so that every eighth of a block holds three whole cycles and the parts see the same samples, and a skew table of 6 ps per code, which keeps every code of the range under the ceiling. The reference then runs from code 0 and from code 31 to code 16 in 32 and 30 decisions. The logic itself was not changed for this, and the case at the product's block length keeps the 9.06 MHz sine.
