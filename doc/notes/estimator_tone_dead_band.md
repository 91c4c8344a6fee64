# Dead band of the skew estimator on a single tone

## What we saw

On the tt error model, a sine at -1 dBFS brings the code to the best code (16) or one below it at 1.0123, 2.0123, 4.0123 and 9.0123 MHz. At 3.0123 MHz the loop stops three codes short from either side (codes 13 and 19, about 18 ps of skew), and at 8.0123 MHz it ends six and five codes away. A sine at exactly 3.125 MHz held at codes 10 and 22, and one at 8.125 MHz held at code 22, where each started. The figures are in doc/estimator_accuracy.md and doc/estimator_limits.md, with the model of the clean-clone CI run of commit 7328973.

The first block from code 22 (40 ps) shows why. Its eight parts range from 12.1e6 to 20.3e6 LSB^2 at 3.0123 MHz and from 19.7e6 to 44.5e6 at 8.0123 MHz, against 17.9e6 to 19.9e6 at 9.0123 MHz. At 8.0123 MHz the spread is more than twice the balance even at 40 ps, so the block holds.

## Cause

The square of a step of a sine has a term at twice the input frequency. Pair couples go to the parts in turn, so each part sees the input once every 16 samples. For a tone near a multiple of fs/32 (625 kHz), 2 fin lies near a multiple of fs/16, and that term hardly averages out within a part. The parts then differ by a fixed pattern that does not shrink as the block grows, and the spread test (2|S| > sum |8 b_i - S|), which is there to reject random input, also rejects the skew of a pure tone until the skew is several trim steps. 3.0123 MHz and 8.0123 MHz lie 113 kHz under 5 and 13 times fs/32.

## Fix

The parts are now consecutive eighths of the block, and a block holds 2^20 pairs. The term at twice the input frequency then turns many times within a part, and the skew's share of a part grows with its 131072 pairs while the residue does not. In the records made again after the change (doc/estimator_accuracy.md and doc/estimator_limits.md, same model), 3.0123 MHz from -20 to 0 dBFS ends within one code of the best from six codes either side, sines at exactly 3.125 and 8.125 MHz end within one code from code 22, and the first block at 8.0123 MHz from code 22 votes, with a spread of 2.0e8 against a balance of 4.1e9 LSB^2. Only a sine within about 100 kHz of fs/4 still holds, where the term barely turns from one pair couple to the next.
