# Setup failure of the estimator's first flow run

## What we saw

The first routed estimator met DRC and LVS but failed setup at slow_cold by 1.145 ns, with 18 slew and capacitance violations at that corner alone. slow_hot had 3.9 ns of slack. The worst path ran from adc_code through the step, its magnitude and the squarer into the balance adder, about 42 ns of logic after the 10 ns input delay.

## Cause

- The ADC code entered the squarer straight from the port, so the period also had to cover the integrator's launch.
- The flow repaired and sized the block against its slow library, ss at 100 C. At 1.60 V the deep arithmetic of this block is slower at -40 C, and nothing in the flow looked at that corner. The sequencer has so little logic that the same setting left it 16 ns of slack.

## Fix

- The code and PHASE are registered first, and the estimator works on them at the next edge. The enable synchroniser gained a third stage to stay aligned, and the testbench's cycle model adds the edge.
- The estimator's flow takes ss at -40 C and 1.60 V as its slow library. The check script still times both slow corners.

The next run met timing with 9.4 ns of setup slack at slow_cold and 0.096 ns of hold slack at fast, and no electrical violation at any corner.
