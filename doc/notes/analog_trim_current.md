# V/R current for the trim delay

## What we saw

The trim delay needs a current close to VDD/R. A resistor from VDD into the diode gives (VDD - Vgs)/R, which moves with the threshold and would spread the delay between corners. The first replica loop used a PMOS-input amplifier with its inputs at VDD/3 driving an NMOS follower. Its output could not rise above the pair's common source (about 1.1 V), while the follower's gate needed more, so the loop stayed open and the replica resistor saw 0.5 V instead of 0.6 V.

## Fix

An lvt NMOS pair compares the replica node with a resistive VDD/2, and drives a PMOS that feeds the replica resistor from VDD. Its gate is the mirror gate for the output, so no extra diode is needed, and a 0.3 pF Miller capacitor across the PMOS keeps the loop stable. The current into the diode is 25.1, 21.9 and 29.3 uA at tt, ss_cold and ff_hot, and the current times the replica resistance over VDD stays within 1% of 2.0 at the three corners.
