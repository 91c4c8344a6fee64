# Sequencer constraints against the clock generator and the tester pins

## What we saw

Two of the sequencer's constraints did not hold once they were checked.

- The constraints took PHASE to change at least 0.5 ns after the falling CLK edge. The clock timing bench, with the clock generator on transistors and its real loads, gave 0.47 ns at tt and 0.37 ns at ff_hot.
- With the tester pins test_en, mode[0] and mode[1] under a false path, OpenSTA listed the first stages of their synchronisers as unconstrained endpoints. Those registers had no timing at all, so a long wire to one of them would have gone unseen.

## Cause

The earliest PHASE was an estimate written before the clock generator existed. PHASE is the divider's output through two inverters, and at the fast corner that path is shorter than the estimate.

A false path removes every check from a port, and an input without an input delay has no clock, so OpenSTA treats the registers it feeds as unconstrained.

## Fix

- The earliest PHASE in the constraints is now 0.2 ns, and the clock timing bench judges the measured value against it at every corner (clock_phase_early). PHASE launches on the falling edge and is taken at the next rising edge, so hold at the sequencer keeps about 25 ns of slack either way, and the setup figures do not move.
- The tester pins get an input delay of 0 on CLK, a maximum delay of 20 ns to the registers they reach, and a false path for hold. The skew between them then stays under one period, which is what the sequencer needs to show an intermediate mode for at most one period. Setup stays at 16.200 ns at slow_cold, since the tester-pin paths have about 19.4 ns of slack.
