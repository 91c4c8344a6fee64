# Precision of the trim bench

## What we saw

The trim bench reported a step of -1 ps at ss_cold (code 13 to 14). The full skew table of that run showed integer values from code 9 on, and steps between 0.75 and 9.1 ps with no pattern by bit. Two effects of the measurement caused this.

- A `meas` result in a control block is kept to seven significant digits. The sampling instants past 1 us were therefore rounded to whole picoseconds, and each step could be off by up to 1 ps from the rounding alone.
- With the default reltol (1e-3), ngspice takes 20 to 40 ps steps across edges of about 300 ps. The delay of path A, whose code is fixed at 16, then read 328.5 ps in most cycles and 333.6 to 334.7 ps in others (codes 4, 6, 8, 16 and 24 of the same run). The circuit is identical in every cycle, so this is integration error.

With reltol at 1e-5 the path-A delay stays within 0.01 ps over all 32 cycles, and the table is monotonic (trim bench, ss_cold, schematic, before the change to the code inverters). That table showed a real error at the major carry, which is described in analog_trim_carry.md.

## Fix

The bench sets reltol to 1e-5 and takes each skew as one trig and targ measure from the A edge to the B edge, whose 50 ns value keeps a resolution of 0.01 ps. The run takes about 8 minutes instead of 3.
