# Tolerance of the model's hold deck

## What we saw

Without mismatch the two paths are drawn as mirrors, so the hold block should see the same skew of B against A as the trim deck, which times the phase edges at the top-plate switches. The model bench read its path delays from one rising and one falling ramp a path, and its gains from the held DC levels, with the hold deck at the spectrum decks' settings (reltol 1e-4, KLU, steps of up to 200 ps). On commit 70407cf the model's skew at code 16 and its path gain error came out far from the transistors, with the wrong sign at ss_cold:

| Corner | Model skew at code 16 (ps) | Trim table at code 16 (ps) | Procedure on the whole circuit, code 16 (ps) | Model path gain error (ppm) |
|---|---|---|---|---|
| tt | 2.96 | 1.83 | 1.86 | 72 |
| ss_cold | -2.70 | 2.29 | 2.52 | -169 |
| ff_hot | 1.05 | 1.38 | 1.65 | 15 |

The a3 terms of the two paths also differed by 6 to 13 times, and the cubic missed the held levels by 1.5 to 24 uV rms. At ss_cold the model ranked codes 15 and 17 the wrong way round.

## Cause

Integration error. We reran the generated hold deck of the ff_hot run at reltol 1e-5 and trtol 1, the trim deck's settings, and compared the held samples edge by edge. The held levels at plus and minus 0.5 V moved by 57 uV, and the four ramp samples by 31 and 54 uV, one figure for each path. A ps of skew is 40 uV on a 40 mV/ns ramp, so the two paths' ramps differed by more than half a ps at ff_hot alone. The errors of a rising and a falling ramp are mirror images, because the deck is symmetric, so they add in the difference that gives the delay instead of cancelling.

## Fix

benches/model_hold.sp now runs at reltol 1e-5 and trtol 1. The hold deck alone, with the stimulus unchanged (seven levels), then gave the following, run with the bench's own functions through a scratch command bench at each corner:

| Corner | Model skew at code 16 (ps) | Model path gain error (ppm) | a3 of A and B (1/V^2) | Cubic residual (uV rms) | CPU time (min) |
|---|---|---|---|---|---|
| tt | 1.94 | 5.1 | -3.29e-4, -3.36e-4 | 1.3 | 6.9 |
| ss_cold | 2.28 | 1.8 | -3.13e-4, -3.16e-4 | 1.1, 1.2 | 7.0 |
| ff_hot | 1.64 | 5.9 | -4.25e-4, -4.29e-4 | 1.4, 1.5 | 5.2 |

The tighter tolerance costs about three times the CPU time of the deck, so the stimulus now holds five DC levels (0, plus and minus 1/3 and 1/2 V) instead of seven. Refitting the same runs on those five levels moved the path gain error by less than 1 ppm at every corner. The committed bench then gave 1.94, 2.27 and 1.66 ps and 5.3, 2.1 and 7.0 ppm at tt, ss_cold and ff_hot in `make model-records` on commit d88c170, against trim-table skews of 1.83, 2.29 and 1.38 ps.

The bench also fails when, without mismatch, the hold block's skew at code 16 leaves the trim table's by more than 1 ps. It reads whether mismatch is on from the MC_MM_SWITCH parameter of the header that signoff writes, and fails when that disagrees with SIGNOFF_SEED, so a run is never taken for one without mismatch by a wrong guess.
