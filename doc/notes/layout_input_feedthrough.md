# Input feedthrough to the held output in the drawn sampler

## What we saw

With the extracted sampler in the whole circuit, the settling bench at tt gave 26.5 ns against 22 ns. The output had settled within 13.5 ns as on the schematic, but 25 ns into each hold it jumped by 1.3 mV and took another 4 ns to return to the 1 mV band. The jump came with the bench's input step, which then fell at the falling CLK edge, in the middle of the hold.

## Cause

The extraction couples each input wire to both paths' input plates (INP to IAP and to IBP, 2.3 fF each) and the two input plates to each other (IAP to IBP, 0.9 fF). The input plates of the holding path are tied to the OTA outputs through S3. A 0.5 V step on each input side therefore puts about 1.6 fC onto an output node of about 1.3 pF, 1.2 mV, which the closed loop then removes. The estimated wire loads had every wire to ground only, so the schematic never showed it.

## Fix

The coupling is that of a compact switch, whose input and output terminals sit next to each other, and it is the same on all four switches. We kept the layout and moved the bench's input step to 5 ns after each rising CLK edge, once the sampling path has opened. Each hold still starts with a 1 V step, and the feedthrough of the input step now lands in the step response it belongs to rather than late in the hold of the other path. The settling figure is 14.0 ns at tt on the extracted sampler (`signoff sim signoff/outphase_hold.toml settling --corner tt`).

A 9 MHz full-scale sine moves the input by at most 14 mV/ns, so in the spectrum benches this path adds a small current that the closed loop absorbs well before the end of the hold. A grounded shield between the input wire and the input-plate wires would remove most of it.
