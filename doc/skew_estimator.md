# Skew estimator

The skew estimator trims path B in the background. It watches the column ADC's codes in normal operation (both paths, no test mode) and moves path B's trim code one step at a time toward zero skew, and it holds when the input carries no skew information. It is off by default, and then the trim code follows the trim pins exactly as without it. It is synthesisable SystemVerilog (rtl/skew_estimator.sv), and outphase_hold/estimator.py is its bit-exact reference, whose comments give the method and the reason for every setting.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk | in | CLK, 20 MHz |
| rst_n | in | reset, low asserts at once, release is synchronised |
| enable | in | runs the estimator, asynchronous |
| adc_code[11:0] | in | column ADC code, signed, 1 LSB = 1 V / 4096, launched on the rising edge |
| phase | in | high when adc_code is path A's sample, aligned with the code by the integrator |
| code_in[4:0] | in | trim code from the pins, followed while off and the loop's start |
| trim[4:0] | out | path B's trim code, registered |
| holding | out | high while off and after a block that gave no vote, low after a vote |
| at_limit | out | high once a step has been asked for beyond code 0 or 31, until the estimator is off |

PAIRS_LOG2 sets the pairs in one block. It is 20 in the product (2^20 pairs, 52 ms), and the testbench also runs 8.

## Operation

Every code is registered on the rising edge at which it is given and worked on at the next one. A pair is a code and the one before it from the other path. Its square goes to the activity, and with a plus sign for an A-to-B pair and a minus sign for a B-to-A pair to one of eight parts of the balance, pair n to part n >> (PAIRS_LOG2 - 3), so each part is one eighth of the block. The square of a step is under 2^24. The registers are sized from PAIRS_LOG2: the activity has PAIRS_LOG2 + 24 bits, a part PAIRS_LOG2 + 23 signed bits, the balance PAIRS_LOG2 + 25 and the spread PAIRS_LOG2 + 30.

After a block's last pair the spread is summed one part a clock over eight edges, so that one subtractor and one adder serve every part. The next block's pairs are taken meanwhile. The first pair of a block loads the balance and the activity, and the first pair of a part in a block loads that part, which keeps each finished part readable until the spread has taken it. The vote follows on the ninth edge.

| Vote | When |
|---|---|
| 0 | activity under 2^(PAIRS_LOG2 + 6), or the balance's magnitude at most activity >> 16 or above activity >> 7, or twice the balance's magnitude at most the spread |
| +1 (B late) | otherwise, with a positive balance |
| -1 (B early) | otherwise, with a negative balance |

A vote of 0 clears the run of votes and raises holding. Two equal votes in a row move the code one step against them, and a vote of the other sign starts a new run. A step beyond code 0 or 31 is not taken and raises at_limit, which stays high until the estimator is off, so that a skew outside the trim range, or a PHASE that does not line up with the codes, is seen rather than clamped in silence.

## Timing

Rising edges are numbered from the one at which enable is first sampled high (edge 0).

| Edge | Event |
|---|---|
| 0 to 2 | enable passes three stages, the third aligning it with the input register |
| 2 | the code given here is the first that the estimator takes, and the trim pins here are its start |
| 3 | the estimator starts |
| E | the block's last pair is worked on, from the code given at edge E - 1 |
| E + 1 to E + 8 | the spread takes parts 0 to 7 |
| E + 9 | the vote, and trim, holding and at_limit change |

The trim code therefore moves ten edges after the ADC code that completed its block. While the estimator is off, trim takes code_in at every edge and holding is high. When enable falls, the estimator stops three edges after it is sampled low, and a decision still in progress is dropped.

## Reset

Asserting rst_n sets trim to 16, holding high and at_limit low at once, without a clock. Release passes through a two-flop synchroniser, so the logic starts at the third rising edge after rst_n rises, and trim follows code_in from there. Every register has a reset.

## Verification

The testbench (tests/logic/skew_estimator_tb.sv) replays two vector files that benches/estimator_vectors.py writes from the reference, one for PAIRS_LOG2 = 8 and one for 20, through two instances side by side. Each line gives the inputs of one edge and the trim code, holding and at_limit expected after it. The writer runs the reference over each stretch of edges at which the logic runs, adds the fixed latency above, and models the synchronisers, the reset and the enable from the same rules. `python3 benches/logic.py skew_estimator` writes the vectors and runs the testbench.

The short cases use a synthetic error model from outphase_hold.model with a linear skew table of 6 ps per code, a path B gain error of 0.2 % and an offset of 0.4 mV, and a sine of 24 cycles per block, so that every eighth of a short block holds three whole cycles (note "Convergence of the skew estimator with short blocks").

| Case | Block | Input | Reference's codes |
|---|---|---|---|
| convergence from below | 256 | closed loop, optimum at 16.3 | 0 to 16 in 32 decisions, then 17 and 16 in turn |
| convergence from above | 256 | closed loop, optimum at 16.3 | 31 to 16 in 30 decisions, then 17 and 16 in turn |
| DC input | 256 | 0.3 V | 6 holds |
| saturation at 0 | 256 | closed loop, optimum at -6 | 3 to 0, then at_limit |
| saturation at 31 | 256 | closed loop, optimum at 37 | 28 to 31, then at_limit |
| enable changes | 256 | open loop | enable dropped inside a block, inside a decision and for one edge, and raised with new pin codes |
| resets | 256 | open loop | a reset pulse inside a block and a held reset inside a decision |
| vote edges | 256 | squares placed by hand | blocks at and just past the limit of each of the four tests of a vote, votes of both signs |
| random codes | 256 | full-scale and small random codes, path flags that repeat | holds |
| product length | 2^20 | closed loop, 9.06 MHz sine from code 22, model of 5 ps per code | 22 to 21 |
| full-scale squares | 2^20 | codes at -2048 and +2047 giving the largest square on every A-to-B pair | holds at the ceiling, with the activity at its largest |

The bench compares trim, holding and at_limit 5 ns after every rising edge and 1 ns into every reset. From the first reset on it counts an unknown output, or an unknown bit in any register, in reset_unknowns. It fails if a vector file is missing, has no header, was written for the other block length, or ends early.

The figures below are from `python3 benches/logic.py skew_estimator` (the estimator_logic bench's command) on commit 9b7ef03. The run takes about 2.5 min, most of it in the 3.1 million edges of the product length.

| Figure | Value |
|---|---|
| failures | 0 |
| reset_unknowns | 0 |
| checks | 3184600 |

The planted fault estimator_part_start leaves bit 0 out of the test for a part's first pair, so the second pair of every part loads the part again. Applied to a copy, the same command gave 29516 failures.

## Flow

`python3 benches/flow/flow.py skew_estimator` takes the block through the same stock OpenROAD flow and checks as the sequencer (the sequencer's document, section Flow), in build/flow_skew_estimator on two cores, with a 50 ns clock.

The block differs from the sequencer in three settings. The flow repairs and sizes it against ss at -40 C and 1.60 V, its slowest corner (note "Setup failure of the estimator's first flow run"). It is placed at 30 % utilisation and a density of 0.35 with padded cells, which keeps the detailed router to about six of the script's ten minutes (note "Run time of the estimator's flow"). The script also reports the block's area and its power.

Power is estimated at tt (1.80 V, 25 C) with the flow's typical extraction. The switching activity comes from the final netlist itself. Icarus runs it on the kit's functional cell models with 1 ns unit delays (benches/flow/skew_estimator_activity.sv), the estimator enabled, paths alternating and a 0.48 V, 9.06 MHz sine from an ideal 12-bit ADC, and records every cell pin over 1000 clocks. No block ends in that window, so the spread and vote logic is idle as it is in all but nine of every 2^20 clocks. Unit delays show some glitches of the arithmetic, but not those that real delays would give.

The constraints register the ADC code and PHASE 10 ns after the rising edge, give the trim code and the status 10 ns to their loads, and give enable and code_in a clocked arrival and 20 ns to their first register, as for the sequencer's tester pins.

The figures below are from `signoff sim signoff/outphase_hold.toml estimator_flow` (the command `python3 benches/flow/flow.py skew_estimator`) on the logic of commit 9b7ef03, with at_limit added to the constraints' outputs. The run took 10 min of wall time on an otherwise quiet machine.

| Figure | Value | Corner |
|---|---|---|
| setup_slack_ns | 7.785 | slow_cold |
| hold_slack_ns | 0.090 | fast |
| setup slack at slow_hot and fast | 13.773, 19.841 ns | |
| timed endpoints | 1194, none unconstrained | every corner |
| violations (router, KLayout DRC, electrical, antenna, unrouted) | 0 | every corner |
| drc_errors | 0 | |
| lvs_differences | 0 (circuits match uniquely) | |
| synthesised cells | 5908, 595 of them flip-flops | |
| area_um2, standard cells without taps and fill | 59015 | |
| core area | 163141 um2 | |
| power_mw | 1.630 | tt |

Of the 1.63 mW, 0.62 mW is the clock tree and 0.54 mW the flip-flops, nearly all of it clock pin power, and the logic takes 0.47 mW. Every flip-flop is clocked at every edge, although seven of the eight parts and the whole spread and vote logic hold their values on almost every clock, so gating the clock of the parts and of the decision registers is where the power would come down.
