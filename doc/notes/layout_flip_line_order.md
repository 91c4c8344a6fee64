# OTA input lines in the drawn flip switches

The flip switches are drawn as two columns beside the sampler, one for each path, joined by a bar under the sampler. Each column carries its shared nets (VCMI, VIN, VIP, OUTP, OUTN, VDD and VSS) as vertical met3 lines at 0.8 um pitch, and the bar carries them across to path B on met2.

## What we saw

In the first drawing the lines ran in the order VCMI, VIN, VIP, OUTP, OUTN, VSS and VDD, inner to outer, and the bar in a similar order. The capacitance extraction (`signoff extract signoff/flip_switches.toml`) gave 20.8 fF from VIN to VIP and 13.2 fF from OUTP to VIP, against 0.23 fF from OUTN to VIN. The OTA inputs sat side by side over about 250 um of wire, and one output line ran beside one input line only.

## Cause

Each line couples mostly to its two neighbours. VIN and VIP were neighbours, so the extraction put a bridging capacitor across the OTA inputs, which lowers the feedback factor of the hold loop by about twice its value over Cs. OUTP next to VIP put a capacitor from an output to the input of the same sign, a positive feedback path of about 1.3 % of Cs on one side only, so the two halves of the differential circuit no longer matched.

## Fix

We reordered the lines to a VSS shield, VIN, VCMI, VIP, VSS, OUTP, OUTN and VDD, and the bar to VDD, OUTN, OUTP, VSS, VIP, VCMI, VIN and a second VSS shield. The shield line is tied to VSS in every quadrant at the guard ring's tie. Each OTA input now has VCMI on one side and VSS on the other, in the columns and in the bar, and no output line beside it.

| Coupling (fF) | First order | Shielded order |
|---|---|---|
| VIN to VIP | 20.8 | 0.29 |
| OUTP to VIP | 13.2 | 0.09 |
| OUTN to VIN | 0.23 | 0.17 |

With the shielded order (commit f8be014) VIN carries 59.0 fF in all and VIP 59.6 fF. Most of it is coupling to VCMI and VSS, which are quiet, so it adds to the input capacitance of the OTA (about 0.13 pF) rather than to any signal path. It is the price of reaching both columns from the centre line.
