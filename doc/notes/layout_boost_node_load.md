# SFDR lost to the wiring of the boosted nodes in the drawn sampler

## What we saw

Drawing the sampler cost 10 dB of SFDR at tt (91.6 dB on the schematic, 81.2 dB extracted), all of it in HD3. At ss_cold the loss is larger. On commit 82e08ad, without mismatch (`signoff sim signoff/outphase_hold.toml spectrum --corner ss_cold --samples 0 -j 1`, with `--schematic` for the schematic figure):

| Figure at ss_cold | Schematic sampler | Extracted sampler |
|---|---|---|
| SFDR (dB) | 96.5 | 73.1 |
| SNDR (dB) | 82.8 | 72.7 |
| Alias spur (dBc) | -83.0 | -82.9 |
| Worst spur | bin 23 (HD3) | bin 23 (HD3) |

Both runs chose code 15 from the captures and ended at code 16.

## Cause

The loss is already in tracking, before any sample is taken. We ran the sampler tracking deck (benches/sampler_track.sp, both paths tracking a 9.0625 MHz full-scale input) at ss_cold with ngspice's `fourier` on path A's differential bottom-plate voltage over the last period. Extra capacitors to ground on the boosted gate G and the boost node BT of S1 were added to the schematic through deck parameters. The deck was a throw-away copy and is not committed.

| Sampler at ss_cold | HD2 (dBc) | HD3 (dBc) |
|---|---|---|
| Schematic | -103 | -121 |
| Schematic, 14.3 fF more on each G | -85 | -79 |
| Schematic, 14.3 fF more on each G and 7.7 fF more on each BT | -82 | -72 |
| Extracted | -80 | -74 |

The two loads alone bring the schematic to the extracted figure. They are the extracted wiring of G (14.3 fF) and the load of BT to VSS (7.7 fF, 4 fF of it the BT n-well). Both share the boost capacitor's charge, so the boost falls and S1's on-resistance follows the input more. At ss_cold the boost is smallest, so the loss is largest there. The phase of HD3 is near 90 degrees against the fundamental, as expected of a resistance that varies with the signal in series with Cs.

## Fix

Not made yet. The boost capacitor can't simply grow, because the switch alone already reaches 1.921 V of oxide at ff_hot against 1.95 V. The wiring of G and BT must shrink first: shorter G and BT tracks in the switch, no met2 channel run for G, and a smaller BT n-well. S1 is also to be drawn as fingers gated from both ends. The SFDR row is still met at every corner (73.1 dB at ss_cold against 60 dB).
