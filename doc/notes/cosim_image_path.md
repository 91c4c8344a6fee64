# d_cosim image path

## What we saw

The first run of the sequencer's d_cosim check read `$root/build/rtl/sequencer.vvp` and found no file. ngspice lowercases every string of a `.model` line, the sim_args path of d_cosim included, and only a `file=` parameter keeps its case. A d_cosim that cannot load its image does not stop the run. It warns about mismatched input counts (6/0) and leaves its outputs at their start values, so a bench that only looked at a few edges could pass.

When the sequencer subcircuit was listed as a leaf cell of the configuration, signoff supplied it without replacing `$ROOT`, which gave the same failure.

## Fix

- Decks include the subcircuit with `.include $ROOT/cells/sequencer_cosim.spice` and never list it as a cell. signoff then inlines it, replaces `$ROOT` and copies the image into the run folder under a lowercase name.
- The check deck compares every output at two strobes in every clock period, so an image that fails to load gives hundreds of errors.
- A plain ngspice run outside signoff needs the image on a path without capitals.
