# Oxide stress at the hand-over and after reset

## What we saw

The settling bench used to judge the top-plate switches from 420 ns on, and S4 reached 1.947 V gate to plate at ff_hot and -40 C. At the hand-over the input plate of the path that takes the OTA jumps from its sample to the output that the other path left, up to 0.5 V, and its top plate follows it below ground while the hold phase is at VDD.

Judged from reset release (32.5 ns) instead, the schematic at tt gave far worse figures:

- S4 gate to top plate 2.21 V at -40 C, during the first hold of each path (72 and 122 ns).
- S1 gate to input plate 1.98 V and S3 gate to input plate 1.95 V at 85 C, at 73.5 ns.

## Cause

Two causes add up.

- The hand-over step itself, which is the difference of two successive samples of opposite paths.
- The state in which reset leaves the circuit. During reset path B holds, but its capacitors carry whatever charge the operating point gave them, and the CMFB node is held by capacitors alone. At tt the operating point put both outputs at 1.51 V and the OTA inputs near ground, so the first hold of A stepped its input plate by about 1 V, and B's input plates, left at 1.5 V, were lifted to 1.94 V when S2 closed.

## Fix

- The clock generator makes HR, high while neither path holds and during reset. In the cmfb block it closes lvt transmission gates from each output to VCM. Between the holds it lasts 0.2 ns at ff_hot to 0.35 ns at ss_cold, which brings the outputs most of the way to VCM, so an input plate steps by little more than its own sample about VCM.
- During reset (RS, the complement of RSTN) the OTA inputs are tied to VCMI in flip_switches and the CMFB node to VBN in cmfb. With the outputs at VCM at the same time, every capacitor of path B and the CMFB sense capacitors leave reset with their balanced charge. The OTA itself balances a few tens of mV away from VBN, so the output common mode of the first holds after reset is still up to 0.19 V off VCM at ss_cold (design review R10), which no longer stresses any oxide.

## A wider gap cost linearity

We first widened the gap between the holds to about 1 ns (two slow inverters in each hold-delay chain), so that HR could bring the outputs all the way to VCM. The function bench at tt then lost 7 dB of HD3 (-79 dBc against -86.5 dBc before the change). The same wider gap on the first cut, without any reset, gave -83 dBc, and the reset with the original gap gave -88.5 dBc. The OTA runs open loop with floating inputs during the gap, and the longer that lasts, the more signal-dependent charge its folding nodes couple into the input node that the next hold's capacitor joins. The gap is therefore kept at its original length (`signoff sim signoff/outphase_hold.toml function --corner tt --schematic`, three variants in scratch copies).

## Results

Settling bench with the extracted sampler, oxide judged from reset release, worst of -40 and 85 C (`signoff sim signoff/outphase_hold.toml settling --corner CORNER`):

| Corner | S2 and S4 (V) | S1 and S3 (V) | Settling (ns) |
|---|---|---|---|
| tt | 1.758 | 1.373 | 14.0 |
| ss_cold | 1.700 | 1.345 | 16.9 |
| ff_hot | 1.810 | 1.386 | 12.6 |

Settling improved at every corner because the OTA slews over less of the step. S1 sees less stress on the extracted sampler than on the schematic (1.29 V against 1.51 V at tt), because the wiring of its boosted gate lowers the boost.
