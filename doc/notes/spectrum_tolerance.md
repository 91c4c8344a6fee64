# Integration tolerance of the spectrum decks

## What we saw

The production-test procedure chooses the code from the interpolated zero crossing of the single-path skews, and then steps between neighbouring codes at half a trim step, 2.6 to 3 ps at tt. The spectrum decks ran at ngspice's default reltol (1e-3) with steps of up to 50 ps. In the trim bench that tolerance had left 5 to 6 ps of integration error in the sampling instants (note "Precision of the trim bench").

We ran the spectrum bench at tt without mismatch twice on the same commit, once as committed and once at reltol 1e-4. The tighter run moved both single-path skews by about 2 ps, so the crossing moved from code 15.75 to 15.45 and the code from 16 to 15. On that commit it also lowered the alias spur by 3.9 dB and raised the SFDR by 12 dB and the SNDR by 8 dB.

## Runs

Every figure in the table comes from the schematic with estimated wire loads, at tt, seed 1, without mismatch. The runs were made in an export of each commit with `make rtl` and then:

- Default tolerance, commit 12ef0c6 (KLU, steps of up to 50 ps): `signoff sim signoff/outphase_hold.toml spectrum --corner tt --samples 0 -j 1`
- reltol 1e-4, same commit: `signoff sim build/scratch/tolerance.toml spectrum --corner tt --samples 0 -j 1`, where that uncommitted configuration includes signoff/outphase_hold.toml and adds `[spice] options = "reltol=1e-4"`
- Committed decks, commit d3a25dc (reltol 1e-4 in the deck, steps of up to 200 ps): `signoff sim signoff/outphase_hold.toml spectrum --corner tt --samples 0 -j 1`

| Figure | Default tolerance | reltol 1e-4, 50 ps | reltol 1e-4, 200 ps |
|---|---|---|---|
| Skew at code 8 (ps) | -47.63 | -45.68 | -45.64 |
| Skew at code 24 (ps) | 50.66 | 52.47 | 52.51 |
| Interpolated crossing | 15.753 | 15.447 | 15.440 |
| Code from the single-path captures | 16 | 15 | 15 |
| Residual skew in mode both at code 15 (ps) | not run | -4.33 | -4.33 |
| Residual skew in mode both at code 16 (ps) | 2.73 | 1.90 | 1.90 |
| Final code | 16 | 16 | 16 |
| Alias spur (dBc) | -81.47 | -85.34 | -85.35 |
| SFDR (dB) | 79.65 | 91.87 | 91.67 |
| SNDR (dB) | 76.16 | 84.43 | 84.42 |
| CPU time, captures and mode-both decks (min) | 10.0 + 5.5 | 11.3 + 8.0 + 8.5 | 6.8 + 5.3 + 4.9 |

At code 15 the mode-both residual exceeds half a step, so both runs at reltol 1e-4 step to code 16 and end there.

On the later circuit with the extracted sampler (capacitance only), the bench as it was on commit 01ab027 (default tolerance, 50 ps, two spare periods a step) put the crossing at 15.63 and chose code 16, with 1.97 ps left. The committed decks on commit 577fe7e put it at 15.43 and chose code 15, then stepped to code 16 with 1.86 ps left. That pair differs in its capture schedule as well, so it is not a clean tolerance comparison, but it moved the code in the same way.

Before the spectrum runs we compared the settings on the function deck, a 3.88 us record of both paths at code 16, on the circuit before the hand-over output reset. Between reltol 1e-3 and 1e-4, both with 50 ps steps, the output samples differed by 105 uV rms. Between 50 ps and 200 ps steps at reltol 1e-4 they differed by 2.7 uV rms. At reltol 1e-3, steps of 100 or 200 ps moved the samples by about 30 uV rms. KLU gave the same samples as the sparse solver to within 0.001 uV.

## Decision

The interpolated code and the alias spur moved, so the spectrum decks and the function deck now set reltol to 1e-4 and allow steps of up to 200 ps, with KLU. This reproduces the 50 ps run at 1e-4 to within 0.1 ps of skew and 0.2 dB, and each deck takes less CPU time than it did at the default tolerance with 50 ps steps. The trim and settling decks were not changed.
