# Convergence of the skew estimator with short blocks

## What we saw

The estimator's testbench runs most of its cases with blocks of 256 pairs (PAIRS_LOG2 = 8) to keep the run short. With the product's block length the reference moves the code from 0 or 31 to the optimum on a near full-scale sine, but with 64 to 1024 pairs and sines at 1 to 9.06 MHz it held at the start code on the synthetic model, even with a skew slope of 100 ps per code.

## Cause

Each of the eight parts sees one pair couple in every sixteen samples, so in a short block it samples the input's phase at only a few points. The part's balance then carries a share of the input's own step power that does not cancel, and the spread test rightly finds the sum no larger than the spread of the parts.

## Fix

The short cases use a sine of 29 cycles in one block (2.27 MHz at 256 pairs). Every part then sees its pairs at sixteen equally spaced phases, the input's share cancels in each part, and the reference runs from code 0 and from code 31 to code 16 in 32 and 30 decisions on a model with 20 ps per code. The logic itself was not changed, and the case at the product's block length keeps the 9.06 MHz sine.
