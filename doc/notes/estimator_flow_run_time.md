# Run time of the estimator's flow

## What we saw

The estimator synthesises to about 5600 cells, some 540 of them flip-flops, against a few dozen for the sequencer. Its first two flow runs spent 11.0 and 9.3 min in the detailed router, on two cores, and the second took 14.4 min in all. The router began from 2500 to 3400 violations, most of them met1 shorts around crowded pins. Keeping signals off met1 (MIN_ROUTING_LAYER = met2) did not help, and that run was stopped with 3900 violations in its first iteration.

## Fix

The cells are spread more thinly and padded by two sites in global placement and one in detailed placement. At a utilisation of 30 % and a placement density of 0.35 the router began from 2251 violations, cleared them in five iterations and took 5.7 min, and the whole script now takes about 10 min. Spreading the cells further, to 25 % and 0.25, gave 1938 violations to start with and 6.1 min in the router, so the block stays at 30 % and 0.35. Most of the remaining time appears to follow the block's size rather than its density.
