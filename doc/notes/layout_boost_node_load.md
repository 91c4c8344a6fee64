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

The boost capacitor can't simply grow, because the switch alone already reaches 1.921 V of oxide at ff_hot against 1.95 V. We took the wiring off G and BT instead, in the bootstrapped switch drawing (layout/devices.py) that the sampler's S1 and the flip switches' S3 share. Device sizes and the boost capacitor are unchanged.

- The boost capacitor sits above the BT well instead of above the middle of the row, so BT climbs on met4 straight from the well to the top plate. Its channel A track now runs between the well tap and the two PMOS only, 3 um instead of 13 um.
- The BT well has a single n-tap strip on its outer side in place of a ring, and the PMOS sit 0.3 um from it. Its area fell from 34.1 to 14.5 um^2.
- XMPASS comes before XMTOP in the well, and XMTOP's gate joins XMPASS's drain in met1 inside the well. Channel B's G track then starts at XMYHOLD, 3.3 um long instead of 15 um, and no longer runs beside the guard ring.
- XMOFFC has its G side next to the BT well and shares its NOFF column with XMOFF, so no G or VSS strap crosses the NOFF track.
- The gate ring of the main switch has no right side, which ran 0.1 um from the guard ring. The lower gate rail is still tied to the upper one through the left side.
- The row is 2.1 um shorter. It starts further in, so the main switch, its IN and OUT columns and the outer lines stay where they were.

`signoff extract signoff/sampler.toml` gives these wiring capacitances for each S1, before the change (commit ba92b39, the same sampler as 1a0e517) and after it (commit 07e0c43):

| Node | Before (fF) | After (fF) |
|---|---|---|
| Boosted gate G, in all | 15.47 | 11.41 |
| G to VSS | 4.33 | 3.30 |
| BT, in all | 17.74 | 12.11 |
| BT to VSS | 7.44 | 4.20 |
| G and BT to nodes that do not follow the input (VSS, VDD, NOFF, phase lines, the other path) | 14.73 | 10.10 |

The tracking distortion was measured as in Cause, with the same throw-away copy of the tracking deck, through a scratch configuration that includes signoff/sampler.toml (`signoff sim CONFIG BENCH --corner ss_cold -j 1`, extracted sampler):

| Extracted sampler at ss_cold | HD2 (dBc) | HD3 (dBc) |
|---|---|---|
| Before (ba92b39) | -77.1 | -72.8 |
| Boost capacitor over the BT well, compact well, short G tracks (fd51782) | -81.2 | -78.8 |
| Gate ring without its right side as well (07e0c43) | -83.3 | -80.2 |

HD3 gained 7.4 dB. The before figure is 1.2 dB worse than the -74 dBc of Cause, which came from the sampler with a single main finger (82e08ad). Most of the remaining 10.1 fF is G to VSS (3.3 fF, mostly the met1 of the gate straps and of the main switch's gate ring) and the BT well with the boost capacitor's top plate (4.2 fF to VSS), so the schematic's -121 dBc is still far off.

## Results in the whole circuit

`signoff sim signoff/outphase_hold.toml spectrum --corner ss_cold --samples 0 -j 1`, extracted sampler, without mismatch:

| Sampler | SFDR (dB) | SNDR (dB) | Alias spur (dBc) | Worst spur |
|---|---|---|---|---|
| Before (ba92b39) | 72.7 | 72.3 | -83.2 | bin 23 (HD3) |
| After (07e0c43) | 80.0 | 78.2 | -83.1 | bin 23 (HD3) |

Both runs chose code 15 from the captures and ended at code 16. The SFDR gained 7.3 dB, close to the 7.4 dB that HD3 gained in tracking, and HD3 is still the worst spur. `signoff sim signoff/outphase_hold.toml settling --corner ff_hot -j 1` on 07e0c43 gave 12.78 ns of settling, 1.817 V of oxide on S2 and S4 and 1.395 V on S1 and S3 (worst of -40 and 85 C, at most 1.95 V). The S1 and S3 oxide stays at 1.395 V against 1.95 V. The note "Step memory of the hold" gave the same figure with the sampler before this change.

