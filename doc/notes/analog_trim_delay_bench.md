# Strobe timing of the trim delay bench

## What we saw

The first trim delay bench strobed both delay cells at every rising CLK edge, with the select tied high. At tt it gave a range of 74.0 ps below code 16 and 80.4 ps above it, against 86.7 and 96.3 ps from the trim deck of the whole clock generator.

## Cause

Both cells draw their slewing current from mirrors on the same VBD node. Fired together, their kicks onto VBD add, and the delay of path B's cell then depends on how long path A's cell slews beside it. In the clock generator the paths take turns, 50 ns apart, and VBD has settled between them.

## Fix

The bench now drives both cells from the clock generator's own front end (input buffer, divider, enable flip-flops and strobe gates), so they take turns as in the clock generator, and each drives its token-latch input. The table then agrees with the trim deck within 0.15 ps at code 16, at both ends of the range and in the largest and smallest steps, at tt, ss_cold and ff_hot (`signoff sim signoff/outphase_hold.toml trim_delay --corner CORNER -j 1` on commit 82e08ad, against the trim deck at tt on the same commit and at ss_cold and ff_hot in the CI runs of c0508bc and 041e5b6). It takes about 2 CPU min a corner, against 8 for the trim deck.
