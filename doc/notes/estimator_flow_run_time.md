# Run time of the estimator's flow

## What we saw

The estimator has about 5600 cells, 530 of them flip-flops, against some 50 for the sequencer. Its first flow runs took 14.4 min on two cores, 11 min of it in the detailed router, which began from 2500 to 3400 violations, most of them met1 shorts around crowded pins. Keeping signals off met1 (MIN_ROUTING_LAYER = met2) did not help, and the run was stopped with 3900 violations in its first iteration.

## Fix

The cells are spread more thinly and padded by two sites in global placement and one in detailed placement. At a utilisation of 30 % and a placement density of 0.35 the router began from 2251 violations, cleared them in five iterations, and took 5.7 min. The whole script took 10.6 min. Spreading them further, to 25 % and 0.25, gave 1938 violations to start with and 6.1 min in the router, so the block stays at 30 % and 0.35. The router's time now follows the block's size rather than its density.
