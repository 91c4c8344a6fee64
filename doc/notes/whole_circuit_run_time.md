# Run time of the whole-circuit decks

## What we saw

The whole-circuit decks run at reltol 1e-4 with KLU and steps of up to 200 ps. ngspice lowers trtol to 1 in any deck with XSPICE devices, so the sequencer's d_cosim puts every deck at trtol 1. At tt without mismatch the spectrum bench took 15.4 CPU min: 6.0 for the captures deck and 4.6 and 4.8 for the mode-both decks at codes 15 and 16. At ss_cold it took 17.8 CPU min (8.3, 4.9 and 4.6).

The function deck spends 114 of its 169 s in device evaluation and 25 s in the factor and solve of 3358 equations. It accepts 32115 time points and rejects 9856, with 3.3 Newton iterations a point. That is about 700 accepted points per 50 ns period.

We ran the function deck for 420 ns with every node saved, and took for each accepted step the node with the largest trapezoidal truncation estimate (the third divided difference times the cube of the step). Over the five periods from 170 ns the points fall as follows.

| Part of the period | Points per period | Node that limits most steps |
|---|---|---|
| 0 to 2 ns after the rising CLK edge | 247 | clock generator (divider, phase gates, break-before-make delays) |
| 2 to 4 ns | 136 | delays of the flip switches, then the S1 gates of the sampler |
| 24.5 to 27 ns, falling CLK edge | 99 | clock generator divider and PHASE |
| Rest of the period | 220 | the 200 ps step limit |

The clock generator limits about 300 of the 700 steps. Its edges set the sampling instants, so its steps are the ones the skew figures depend on.

The schedule leaves no period unused. The captures deck needs the sequencer's fixed latencies for three captures, and each mode-both deck needs the result of the deck before it. Running the neighbour's mode-both deck beside the first one would only save wall time where the procedure asks for it. In the mismatch record at tt that was 2 runs of 11, and the other 9 would have paid for a deck they did not use.

## Runs

Every figure comes from the schematic with the extracted sampler (capacitance only), seed 1, without mismatch, on commit 95a6536. The machine ran other simulations at the same time (load 2 to 6 on 8 cores), so a CPU time can vary by 10 % between runs of the same deck (the committed function deck took 166.5 s and then 183.5 s). The point counts do not vary.

The function trials reran the deck written by `signoff sim signoff/outphase_hold.toml function --corner tt -j 1` with ngspice on one thread, one setting changed at a time. The change is the rms difference of the 32 output samples from the committed deck.

| Function deck at tt | CPU (s) | Accepted points | Rejected points | Change (uV rms) | SNDR (dB) | SFDR (dB) | Alias spur (dBc) |
|---|---|---|---|---|---|---|---|
| Committed, two runs | 166.5, 183.5 | 32115 | 9856 | 0 | 80.00 | 81.51 | -85.36 |
| Steps of up to 500 ps | 171.2 | 26469 | not printed | 2.04 | 80.00 | 81.58 | -85.19 |
| Steps of up to 1 ns | 141.4 | 24682 | not printed | 1.70 | 79.97 | 81.59 | -85.06 |
| `set xtrtol=2` | 182.5 | 27059 | 7448 | 4.52 | 80.19 | 81.57 | -85.88 |
| `set xtrtol=7` (trtol of a plain deck) | 113.4 | 20501 | not printed | 14.54 | 80.06 | 81.21 | -87.31 |
| `set xtrtol=7`, chgtol 1.4e-15 | 192.0 | 29577 | 8651 | 4.38 | 80.12 | 81.61 | -85.53 |
| chgtol 1e-13 | 120.4 | 19759 | 4266 | 35.20 | 75.96 | 81.92 | -78.03 |
| Gear integration | 211.2 | 41108 | 13408 | 4.72 | 80.25 | 81.62 | -85.93 |

Of the trials that moved the function samples by about 2 uV, steps of up to 1 ns removed the most points, so it was the one tried on the spectrum bench. It ran from an export of commit 95a6536 with only the step limit of the spectrum decks changed, with `signoff sim signoff/outphase_hold.toml spectrum --corner tt --samples 0 -j 1`.

| Spectrum bench | tt, committed | tt, steps of up to 1 ns | ss_cold, committed | ss_cold, steps of up to 1 ns |
|---|---|---|---|---|
| CPU, captures and mode-both decks (min) | 6.0 + 4.6 + 4.8 | 5.5 + 3.8 + 5.0 | 8.3 + 4.9 + 4.6 | 7.4 + 4.4 + 3.9 |
| Accepted points | 82732 + 52864 + 52882 | 61078 + 40521 + 40586 | 86212 + 55592 + 55600 | 65166 + 43615 + 43676 |
| Skew at code 8 (ps) | -45.675 | -45.708 | -40.059 | -39.935 |
| Skew at code 24 (ps) | 52.461 | 52.433 | 47.217 | 47.297 |
| Interpolated crossing | 15.447 | 15.452 | 15.344 | 15.325 |
| Code from the single-path captures | 15 | 15 | 15 | 15 |
| Residual skew at code 15 (ps) | -4.323 | -4.281 | -3.037 | -3.110 |
| Residual skew at code 16 (ps) | 1.856 | 1.934 | 2.437 | 2.442 |
| Final code | 16 | 16 | 16 | 16 |
| Offset of A (mV) | -0.14488 | -0.14524 | -0.12592 | -0.12531 |
| Offset of B (mV) | 0.068709 | 0.068808 | 0.070716 | 0.069512 |
| Alias spur (dBc) | -85.542 | -85.181 | -83.174 | -83.156 |
| SFDR (dB) | 81.978 | 81.814 | 73.404 | 73.339 |
| SNDR (dB) | 80.382 | 80.161 | 72.959 | 72.899 |

The ss_cold runs add `--corner ss_cold` in place of `--corner tt`.

## Decision

We require a change to keep the same codes, the skews within 0.1 ps, the offsets within 10 uV and the alias spur, SFDR and SNDR within 0.3 dB, at tt and at ss_cold. No trial met that, so the decks are unchanged.

Every change of the step sequence moved the function samples by 1.7 uV rms or more. That is the size of the decks' own integration error (note "Integration tolerance of the spectrum decks"), and it is enough to move the figures past the bar. Steps of up to 1 ns, the mildest change, moved the alias spur at tt by 0.36 dB and the skew at code 8 at ss_cold by 0.12 ps. It removed a quarter of the accepted points but only 15 % of the CPU time of the function deck and 7 % (tt) to 12 % (ss_cold) of a spectrum run. The settings that cut the function deck's time by about 30 % (xtrtol 7, chgtol 1e-13) moved its samples by 15 to 35 uV.

## Device bypass and the trim delay's units

Two more trials ran on the function deck that the clean-clone CI run of commit 041e5b6 wrote (build/signoff/outphase_hold/spec/function/tt/run.sp, extracted sampler and flip switches), with ngspice on one thread, each variant side by side with an unchanged copy so that both saw the same load.

| Function deck at tt | CPU (s) | Unchanged copy beside it (s) | Change (uV rms) | SNDR (dB) | SFDR (dB) | Alias spur (dBc) |
|---|---|---|---|---|---|---|
| Unchanged | | | 0 | 82.66 | 86.36 | -85.10 |
| `.options bypass=1` | 122.4 | 151.1 | 59.9 | 79.95 | 85.39 | -84.42 |
| Trim delay units merged, one device a bit with m and mult | 132.6 | 171.1 | 1.63 | 82.72 | 86.24 | -85.29 |

Bypass skips the evaluation of a device whose terminal voltages barely moved, and at this circuit's tolerances that costs 60 uV rms, so it was dropped.

The trim delay had 96 transistors in each of its two copies, a third of the whole circuit's 635. The units of a bit always switch together, so in the trial each bit's load units became one switch and one gate with m and mult at the unit count. The kit divides the mismatch of a device by the square root of mult, so each bit keeps the spread of its separate units. The number of time points stayed the same (30755 against 30748 rows) and the samples moved by 1.6 uV rms, the size of the deck's own integration error, while the deck ran 22 % faster. The committed cell also makes the sixteen current-source units one device with m=16 mult=16, which leaves 29 transistors in each copy of the trim delay. The trim deck and the trim delay bench at tt read the same range and steps within 0.02 ps after the change (`signoff sim signoff/outphase_hold.toml trim_delay trim --corner tt -j 2` on commit 4804567: range 86.75 and 96.30 ps, steps 4.25 to 6.59 ps, against 86.75, 96.29 and 4.24 to 6.57 ps in the CI run of 041e5b6).

The spectrum bench at tt without mismatch (`signoff sim signoff/outphase_hold.toml spectrum --corner tt --samples 0 -j 1` on commit 4804567) meets the bar of the decision above against the CI run of 041e5b6: the skews at codes 8 and 24 moved by 0.03 and 0.02 ps, the residual skews at codes 15 and 16 by 0.012 and 0.001 ps, the path offsets by less than 1 uV, and the alias spur, SFDR and SNDR by 0.003, 0.03 and 0.02 dB (-85.34 dBc, 86.65 dB, 82.91 dB), with the same codes. Its three decks took 6.5, 4.3 and 3.9 CPU min while six other whole-circuit decks ran on the machine.

## The clean-clone CI run of 3c908e9

With the merged trim delay units, the model bench's block decks side by side and the equaliser in the flip switches, the clean-clone CI run of commit 3c908e9 (`.ci/run` beside the shared folder with an empty HOME, timed with /usr/bin/time) spent 37.3 min in `make test` and 271.6 CPU min in all, against 58.4 min for 041e5b6. All three configurations ended SIGNOFF PASS. The rows of signoff/outphase_hold.toml took 33.3 min and its faults 3.8 min (6.1 min before, the model bench at ff_hot now takes 4.2 min of wall time).

The decks of that run printed their own CPU time:

| Decks | Runs | CPU (min) |
|---|---|---|
| spectrum captures, 6.42 us each | 12 | 85.4 |
| spectrum mode-both, 3.77 us each | 17 | 68.5 |
| model hold, trim delay, capacitance and noise decks | 3 corners | 18.6 |
| model whole-circuit comparison at tt, 3.77 us each | 2 | 7.9 |

The rest, about 90 CPU min, is spread over the trim deck (about 7 CPU min at each corner, the longest of the plain decks), the settling, function, clock timing, trim delay, power and start-up decks, the two drawn blocks' configurations, the logic flow and the faults.

## What 30 minutes would take

The locked rows alias_spur (three mismatch samples at each of three corners) and sfdr (each corner without mismatch) need twelve runs of the production-test procedure on the whole circuit. Each run simulates the captures deck and one or two mode-both decks, at least 10.2 us of transient, and together they took 154 CPU min. At full use of the 8 cores that alone is 19 min, and the whole run's 272 CPU min is 34 min. CI therefore reaches 30 min only if every whole-circuit deck gets about a fifth cheaper again without moving its figures, or if the procedure needs fewer captures. The second would change the product: the single-path captures and the neighbour check are what a tester runs, and their lengths are set for the tester's noise, not for the simulator. The ngspice settings above either moved the figures or saved little, and the schematic cells hold no other group of identical devices that always switch together. ci_time stays in signoff/pending with this run's 37.3 min as its best figure.

A second clean-clone CI run, of commit 7328973 (the same circuits and benches, with the model bench reading signoff's variables through the shared helper), took 40.4 min in `make test` and 295 CPU min in all, so the time of one run varies by about a tenth from run to run on this machine.

## Where the time of a whole-circuit deck goes

A fourth attempt looked for settings that keep the accuracy rather than the committed waveform. The mode-both deck at code 16 that the clean-clone CI run of commit 7328973 wrote (tt, extracted sampler and flip switches) was cut to 1.2 us (24 output samples) and rerun with ngspice on one thread, six variants side by side on an otherwise idle machine. Each variant's output samples were compared with a tight reference of the same deck (reltol 1e-5, steps of up to 50 ps), leaving out the first four samples after reset.

| Variant, 1.2 us | CPU (s) | Accepted points | Rejected points | Error against the reference (uV rms / max) |
|---|---|---|---|---|
| Reference, reltol 1e-5, steps of up to 50 ps | 149.6 | 45509 | 9223 | 0 |
| Committed (reltol 1e-4, trtol 1 through XSPICE) | 56.5 to 70.8 | 16102 | 4617 | 3.70 / 8.29 |
| `set xtrtol=2` | 61.1 | 13587 | 3590 | 4.44 / 9.68 |
| `set xtrtol=4` | 55.5 | 11650 | 2786 | 8.26 / 19.05 |
| reltol 2e-4 | 61.8 | 13594 | 3596 | 5.39 / 10.76 |
| abstol 1e-10 | 66.5 | 16113 | 4646 | 4.01 / 7.61 |
| itl4 40 | 55.6 | 16102 | 4617 | not compared, same points |
| Sequencer as fixed sources, trtol 1 | 54.7 | 16105 | 4661 | not compared |

The committed deck is itself 3.7 uV rms from the reference. Every looser setting added error in proportion to the points it saved, so none keeps the accuracy for less time. The rejected points are truncation rejections, not Newton failures (itl4 changed nothing), and the XSPICE sequencer costs no time of its own once trtol is held at 1.

The deck spends 38 of its 55 s in device evaluation, for 505 BSIM4 devices, 625 capacitors and 2818 equations, at 3.3 Newton iterations a point. Replacing the clock generator's two enable flip-flops (60 devices, 12 %) by fixed levels, as an experiment only, cut the CPU time to 50.8 s with the same points. The time of a deck is therefore close to the number of transistors times the number of points, and the points are set by the edges that the accuracy needs.

In the clean-clone CI run of 7328973 the benches of signoff/outphase_hold.toml kept the 8 cores busy for 288 job-minutes in 36.5 min (7.9 cores on average, read from the run folders' file times). The twelve spectrum runs of the locked alias_spur and sfdr rows took 205 of them, 26 min on 8 cores by themselves. A 30 min CI would need the whole-circuit decks at about 60 % of their present cost with every other bench and the faults unchanged, which means a clock generator with a third fewer transistors or a looser accuracy than the figures need. Neither is taken, and ci_time stays open with 37.3 min as its best figure.

## The clean-clone CI run of 5e059bb

With the skew estimator's logic bench and flow added, the clean-clone CI run of commit 5e059bb spent 41.8 min in `make test` and 256 CPU min in all (`/usr/bin/time` around `.ci/run`), and every configuration ended SIGNOFF PASS. signoff starts the benches in the order of their first rows, locked rows first. Every bench of the whole design but the estimator's had ended 28.6 min after the first spectrum run started, and the estimator's flow, started at 28.1 min, ran alone on two of the eight cores until 37.8 min. The faults took 3.7 min after that. The whole-circuit part of this run used less CPU than the runs of 3c908e9 and 7328973 (272 and 295 CPU min, with the estimator now added), so the time of one run still varies by a tenth or more on this machine.

Commit c5b0739 (after that run, not yet run in CI) moves the estimator's rows to the head of the own rows, so that its flow starts with the sequencer's, at about 26 min in that run, rather than last. The flow itself takes about 10 min, six of them in the detailed router on two threads (note "Run time of the estimator's flow"), and at the end of the run the other six cores were idle. More router threads for that block alone would shorten the tail further, but a routed result that changes with the thread count would also change its slack figures, so it was not tried here.

A clean-clone CI run of commit 5735617, which has the row order of c5b0739, ended SIGNOFF PASS on all three configurations and took 47.7 min in `make test` and 301 CPU min in all, against 256 CPU min for the same benches on 5e059bb. Its other benches ended 35.0 min after the first spectrum run started, and the estimator's flow, now started at 32.5 min, ran until 43.1 min. The faults took 4.3 min. The same commit's benches thus took 18 % more CPU time in one run than in the other, and the estimator's flow, which follows every bench that a locked row starts, still ends the rows.
