# VCMI after reset

VCMI is a resistive divider of res_high_po in the bias block, decoupled by a PMOS capacitor of about 11 pF. It sits at 0.42 V at 1.8 V and follows the supply (0.397 V at ss_cold, 0.444 V at ff_hot). While a path tracks, its S2 switches tie both top plates of Cs to VCMI.

## What we saw

With the power bench's stimulus (full-scale 9 MHz input) run for 1.2 us at tt on the schematic, VCMI rose from 0.420 V to 0.53 V within 100 ns of reset and then fell slowly. It was still at 0.48 V 0.5 us after reset and at 0.448 V after 1.2 us, a decay of about 0.8 us.

Two suspects were ruled out:

- Gate leakage of the decoupling capacitor. The kit's BSIM4 models give the device no gate current (igs, igd and igb are zero in the operating point of the bias alone at tt), and the bias alone settles at 0.420 V.
- A switched-capacitor load in steady state. With VCMI held at 0.42 V by a source in a copy of the top level, the circuit draws 20 nA from it on average (full-scale 9 MHz input, tt), which moves a 57 kOhm divider by about 1 mV.

## Cause

Before reset is released the bottom plates of Cs sit near ground and the top plates float near ground. The first tracking phase of each path pulls the bottom plates up to the input common mode (0.9 V) with the top plates tied to VCMI, which pushes about 1 pC per path into VCMI. The divider saw 57 kOhm from VCMI, so the 11 pF decoupling capacitor and the tracking Cs recharged with a time constant near 0.8 us. Every bench that reads the circuit in its first microsecond (settling, function, power) saw VCMI high.

## Fix

The divider now has 10 kOhm Thevenin resistance (41.9 um and 12.1 um of res_high_po_0p35, 56 kOhm in all), so the recovery time constant is about 0.13 us. The decoupling capacitor is kept, because it holds the kick of each S2 closing to a few millivolts. The divider draws 32 uA instead of 5.6 uA, about 48 uW more at tt. The resistor lengths include about 1 um of equivalent contact resistance per resistor, found from two dividers of different length at tt.

## Results

VCMI is read in the power bench from 0.5 us after reset to its end (1.32 us), on the schematic. The DC value is that of the bias alone.

| Corner | DC (mV) | Mean (mV) | Lowest (mV) | Highest (mV) | Power (mW) |
|---|---|---|---|---|---|
| tt | 420.5 | 421.2 | 418.3 | 424.1 | 1.365 |
| ss_cold | 397.5 | 398.6 | 395.5 | 403.0 | 1.154 |
| ff_hot | 443.7 | 444.0 | 441.0 | 445.9 | 1.601 |

With the same stimulus run for 1.2 us, VCMI stays within 10 mV of its DC value from 0.36 us after reset at tt and from 0.40 us at ss_cold. The start-up bench (tt, ramp_us=1, schematic) settles in 0.50 us.
