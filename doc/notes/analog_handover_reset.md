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

- The clock generator makes HR, high while neither path holds (0.6 ns at ff_hot to 1 ns at ss_cold) and during reset. In the cmfb block it closes lvt transmission gates from each output to VCM, so every input plate steps by its own sample about VCM only. The hand-over gap was widened with two slow inverters in each hold-delay chain to make room for it.
- During reset (RS, the complement of RSTN) the OTA inputs are tied to VCMI in flip_switches and the CMFB node to VBN in cmfb. With the outputs at VCM at the same time, every capacitor of path B and the CMFB sense capacitors leave reset with their balanced charge.

## Results

Settling bench on the schematic with estimated wire loads, oxide judged from reset release, worst of -40 and 85 C (`signoff sim signoff/outphase_hold.toml settling --corner CORNER`):

| Corner | S2 and S4 (V) | S1 (V) | S3 (V) | Settling (ns) |
|---|---|---|---|---|
| tt | 1.622 | 1.512 | 1.371 | 13.4 |
| ss_cold | 1.570 | 1.482 | 1.342 | 16.2 |
| ff_hot | 1.684 | 1.528 | 1.385 | 12.1 |

Settling improved at every corner because the OTA slews over half the step.
