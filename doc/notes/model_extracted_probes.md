# Probes of the model bench into the extracted flip switches

## What we saw

Once the flip switches were simulated from their extraction, the model bench at ff_hot stopped in its noise deck (`signoff sim signoff/outphase_hold.toml model --corner ff_hot -j 1` on commit f673191 before the fix). ngspice reported a singular matrix at nodes btp and btn and gave up on the operating point.

## Cause

The noise and loop decks take their hold set-up from benches/hold_setup.inc, which holds the boosted gates of S3 at their boost through inner nets of the flip switches (xflip.xs3ap.bt and xflip.xs3ap.bb). In the extracted cell those nets are flat (xflip.xs3ap_bt). signoff renames such probes when it runs a deck itself, so the noise and loop benches were fine, but the model bench builds its own copy of the noise deck. There the old names made new nodes that only the probe sources touched.

## Fix

The model bench writes the bench's own includes into its copy of a deck and, when the run's netlist holds the extracted flip switches, gives probes into them the flat names. A test covers both netlists. The bench then ran at ff_hot with a hold noise of 254 uVrms and its skew 0.30 ps from the trim table.
