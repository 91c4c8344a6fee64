# Statistic of the skew estimator

## What we saw

The first cut of the estimator summed the absolute steps of A-to-B pairs against those of B-to-A pairs, as the simplest statistic that needs no multiplier. On the error model at tt it drove the code to a rail at 1, 5 and 9.06 MHz, whatever the skew. The 9.06 MHz input is coherent (29 cycles in 64 samples), so each kind of pair sees 32 fixed phases, and the mean of an absolute step over 32 equally spaced phases ripples by about 1e-3 of its value with the input's phase. At 9 MHz a skew of 1 ps moves the balance by only 9e-6, so the ripple reads as hundreds of picoseconds.

Four more faults showed up while the statistic was being mended:
- The 64 samples of a whole-circuit capture hold 32 A-to-B pairs and 31 B-to-A pairs, and the missing pair alone biased the balance by 2.8 %.
- Band-limited noise made of tones spaced evenly from 1 to 9 MHz drove the code to a rail. Such tones come in exact mirror pairs about fs/4, and the product of a mirror pair alternates from pair to pair just as a skew does.
- With the balance kept in eight interleaved parts (every eighth couple of pairs), the parts of a noise-free whole-circuit capture disagreed by 940 ppm of the activity, against 240 ppm of balance at 28 ps. A part made of every eighth couple sees one phase of any input at a multiple of fs/32.
- With blocks of 2^16 pairs, a full-scale sine at 7.0123 MHz left the code 3 steps off and one at 9.7013 MHz held 6 steps off on the tt model. Every pair's square carries a term at twice the input frequency, which a part sums to a residue bounded by the term's rotation from pair to pair, not by the part's length, and at 2^16 pairs the skew's share of a part was no larger.

## Fix

- The estimator squares the steps. The mean square step is 2R(0) - 2R(T +- skew), linear in the input's autocorrelation, so a pure coherent sine leaves no ripple unless it sits at fs/4, and an offset or gain difference adds the same to both kinds of pair. The price is a 12-bit squarer. A component at the mirror of the input about fs/4 (fs/2 - f) still reads as skew, whether it comes with the input or from a harmonic that lands there.
- A block always holds as many pairs of each kind, since its length is even and the paths alternate.
- The noise stimulus draws its tone frequencies at random.
- The parts are consecutive eighths of a block. The whole-circuit capture, repeated over one block, then gives identical parts, and random noise still gives independent ones.
- A block holds 2^20 pairs (52 ms at 20 MHz). The same sines then end within one step of the best code, from six steps above it, down to -20 dBFS (30 blocks at tt).

A coherent record without noise also keeps a quantising bias of about 22 ppm (2.5 ps at 9 MHz), because the same codes repeat without dither. The whole-circuit row reads the capture at four codes either side of the optimum, where the balance is about 200 ppm, so the bias can't change its votes.
