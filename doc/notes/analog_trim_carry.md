# Trim step at the major carry

## What we saw

The trim delay adds binary-weighted groups of unit loads (one PMOS switch and one 0.5/0.5 NMOS gate each) to the slewing node. Every bit was driven by one 1/0.5 code inverter, whatever its number of units. Measured with tight tolerances, the 15 to 16 step of path B was about twice the others, while the rest of the table was smooth:

| Run (ss_cold, schematic) | Step 14 to 15 | Step 15 to 16 | Other steps |
|---|---|---|---|
| trim bench, reltol 1e-5 | 5.3 ps | 11.0 ps | 4.2 to 6.6 ps |
| trim delay alone, static code, 1 ps steps | 4.2 ps | 9.5 ps | 3.6 to 5.4 ps |

The 7 to 8 and 23 to 24 steps were also high, by about 1.5 ps. As the node falls, each conducting switch pulls its gate below ground through its channel. The inverter of bit 4 holds 16 gates and lets its DB node bounce furthest, which gives those switches more overdrive near the output threshold. At ss_cold the switches have little overdrive there, so this is enough to make the 16-unit group worth about 17 units.

## Fix

Each bit now has one unit inverter per load unit (m = 1, 2, 4, 8 and 16 on the kit devices), so every switch sees the same gate impedance. With the trim delay alone at ss_cold, the steps then rise smoothly from 3.6 ps at code 1 to 4.7 ps at code 31, and the 15 to 16 step is 4.3 ps. The extra load on the T4 pin is 16 inverter gates, which is static in operation.

The trim bench (schematic) then gives the figures below, and every step grows smoothly with the code.

| Corner | Range below mid | Range above mid | Largest step | Smallest step |
|---|---|---|---|---|
| tt | 86.8 ps | 96.3 ps | 6.6 ps | 4.3 ps |
| ss_cold | 79.0 ps | 84.9 ps | 5.8 ps | 4.2 ps |
| ff_hot | 84.2 ps | 95.1 ps | 6.5 ps | 3.9 ps |
