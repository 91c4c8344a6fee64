# Step memory of the hold

## What we saw

Each held sample carried about 0.18 % of the step from the sample before it (design review R12). At tt, 85 C, with the extracted sampler, path A held 0.49851 V for a +0.5 V input when the other path had just held -0.5 V, and 0.50027 V when the input had been steady for three samples. The difference, 1.77 mV, is more than the 1 mV that the settling row protects, and for the column readout it is crosstalk from one pixel to the next. The hold itself was flat, so the error was in the charge that each path carried into its hold.

The same memory explains what the note "Input history in the model's hold block" saw: the first sample after a level change was short by 1.9e-3 of the step, whichever path took it. It is not a filter on the input but the previous output reaching the next hold.

## Cause

The carrier is the OTA input pair (VIP, VIN), which floats through the gap between two holds. We compared copies of the settling deck with alternating and with steady input (tt, 85 C, extracted sampler, run with ngspice directly):

- In hold the two OTA inputs differ by Vout/A, -0.47 mV for a held -0.5 V and +0.47 mV for +0.5 V.
- While the holding path's phase fell, this difference grew to -4.2 and +5.5 mV, and the plates of the path leaving the OTA moved by 24 mV differential, in opposite directions for the two levels. The output itself moved by less than 3 mV.
- The next path's top plates joined the OTA inputs with that difference on them. The output then differed by 1.77 mV, 0.18 of the 9.8 mV difference at the inputs, which is the share of the input node's capacitance against Cs.

Two experiments in throw-away decks confirmed it. An ideal switch that shorted VIP to VIN from 1.82 to 1.95 ns after each CLK edge, after S4 of the old path had opened and before S4 of the new one closed, brought the memory from 1.77 mV to 2 uV. The same switch closed 2.3 ns after the edge, inside the hold, destroyed the sample, which shows that the short acted only on the charge left from the hold before.

The charge came from S3. Its bootstrapped gate sits at the output plus the boost (2.0 and 2.47 V for the two sides at a held +-0.5 V), and its discharge starts when HAB or HBB rises, one inverter ahead of the fall of HA or HB on the gate of S4. The first quarter of its fall happened while S4 still conducted. The falling gate kicked the input plate by an amount that follows the held output, and S4, still conducting, passed it on to the OTA inputs.

## Fix

In flip_switches, S3 takes its phases from a chain of four inverters driven by HA and HB (HADB and HBDB after three, HAD and HBD after four), so it opens and closes about 0.1 ns after S4. S4 has then cut the top plate from the OTA input before the S3 gate starts to fall, and the kick stays on the plates of the path that leaves the OTA, which tracks next. The port list is unchanged. The block has 16 more transistors, all minimum length. A single inverter of delay gave the same result at tt, but left only about 40 ps between S4 turning off and the S3 gate starting to fall.

What remains, 0.25 to 0.39 mV, is the difference of the virtual ground that finite OTA gain leaves in hold, plus a little charge from S4's own opening, carried over in the same way. At tt, 85 C the OTA inputs now differ by -0.79 and +0.98 mV when the next path joins them.

The settling bench judges it in the own row step_memory (at most 1 mV, every corner at -40 and 85 C). Before the settling holds, the input stays at -0.5 V for three samples and at +0.5 V for three samples. Each path's last hold after a 1 V step is compared with its last hold after a steady input at the same level (edges 13 and 11 for path A, 12 and 8 for path B), so the deck runs no longer than before. The post script benches/settling_post.py reads the held values that the deck writes to held.dat and fails on a missing file, a failed measure or a held value away from the two levels.

## Results

`signoff sim signoff/outphase_hold.toml settling --corner tt,ss_cold,ff_hot -j 2`, extracted sampler. The bench and its measurement are those of commit 0a3136c. Before is the same bench with the flip_switches of commit 70407cf. Step memory is the worse path at each temperature.

| Corner, temperature | Step memory before (mV) | Step memory after (mV) | Settling before (ns) | Settling after (ns) |
|---|---|---|---|---|
| tt, -40 C | 2.05 | 0.28 | 10.63 | 10.73 |
| tt, 85 C | 1.85 | 0.32 | 13.98 | 14.18 |
| ss_cold, -40 C | 1.40 | 0.25 | 15.03 | 15.28 |
| ss_cold, 85 C | 1.44 | 0.28 | 16.88 | 17.13 |
| ff_hot, -40 C | 1.89 | 0.32 | 9.13 | 9.23 |
| ff_hot, 85 C | 2.46 | 0.39 | 12.63 | 12.78 |

Settling is 0.1 to 0.25 ns longer because S3 closes later. The oxide rows moved by less than 10 mV (S2 and S4 at most 1.816 V, S1 and S3 at most 1.395 V, both at ff_hot, -40 C), and the phase margins of the loop bench by less than 0.02 degree (78.6 to 80.3 differential, 82.3 to 88.5 common mode, `signoff sim signoff/outphase_hold.toml loop --corner tt,ss_cold,ff_hot`).

The function bench at tt (`signoff sim signoff/outphase_hold.toml function --corner tt -j 1`) gives an SNDR of 80.0 dB, against 79.5 dB with the flip_switches of commit 70407cf, and the held amplitude rose from 0.49815 to 0.49877 V. Near fs/2 every sample follows a step of almost full scale, so the memory had cut the amplitude by about twice its coefficient. The spectrum bench at tt without mismatch (`signoff sim signoff/outphase_hold.toml spectrum --corner tt --samples 0 -j 1`, commit ec31f3b) ended at code 16 with 1.86 ps of residual skew, an alias spur of -85.5 dBc and an SFDR of 82.0 dB. The path offsets that the procedure reads from the single-path captures are -0.145 mV for A and +0.069 mV for B. In those captures the idle path holds a stale sample, which the memory used to carry into every held sample of the active path.

The added transistors leave the trim rows at tt as they were (range -86.71 and +96.25 ps, steps 4.23 to 6.55 ps, `signoff sim signoff/outphase_hold.toml trim clock_timing --corner tt -j 1`). The deck simulates the same 720 ns as before. Run side by side at tt, 85 C, it took 69.1 s of CPU against 64.0 s for the deck and circuit before the change, and 65.6 s with the new stimulus on the old circuit.

## With the flip switches drawn

Once the flip switches were drawn and simulated from their extraction in the whole circuit, the same bench at tt read 1.02 mV at -40 C and 0.91 mV at 85 C (`signoff sim signoff/outphase_hold.toml settling --corner tt -j 2` on commit 3e9bd96), so the row stands in signoff/pending. The extraction puts 57 fF of wiring on each OTA input against the 8 fF estimate, and more charge is carried across the hand-over on it. The ideal short above points to the next attempt: an equalising switch across VIP and VIN during the output reset between the holds.

With the shorter boost-node wiring of the bootstrapped switch as well, the clean-clone CI run of commit 041e5b6 read 0.79 mV at tt, 0.64 mV at ss_cold and 1.05 mV at ff_hot (worst of -40 and 85 C), so only ff_hot, -40 C misses the row.

## Second fix: equalising the OTA inputs

flip_switches now shorts VIP to VIN while neither path holds. Two series pairs of minimum-length NMOS (w = 1 um) join the OTA inputs, and each pair has one device gated by HAB and one by HBB, so it conducts only while both are high and neither S4 is closed. HAB and HBB were already ports of the cell, so no bench or top-level netlist changed. They fall one inverter ahead of HA and HB rise, so the short opens before the next path's S4 closes. In the layout the two pairs sit under the reset switches, one each side of the centre line and mirrors of each other, and the HAB and HBB lines come down the outer edges to two met2 tracks under them.

The pairs are crossed, one running VIP, HAB, HBB, VIN and the other VIP, HBB, HAB, VIN. The device that opens puts more of its channel charge on the OTA input it touches than on the series node behind it. With both pairs in the same order that charge lands on VIP whenever path A takes the OTA and on VIN whenever path B does, which is a path offset. On the schematic at tt without mismatch (`signoff sim signoff/flip_switches.toml flip_offset --corner tt --samples 0 --schematic`), pairs in the same order gave a path offset difference of 0.139 mV (-0.070 mV on A, +0.069 mV on B, in a scratch copy), and the crossed pairs 7e-11 mV.

### Edge timing

We copied the decks of the settling runs below, saved HAB and HBB as well, and ran them with ngspice directly (same start-up file as signoff). The table gives the times after CLK edge 13 (a hand-over to path A) at which the phases cross VCMI + 0.5 V (0.90 to 0.94 V), about where an NMOS with its source at the OTA input turns on. The hand-overs of edges 11 and 12 agree within 10 ps. tt at 85 C was not probed.

| Corner, temperature | Equaliser closes (ns) | Old S4 opens (ns) | Equaliser opens (ns) | New S4 closes (ns) | Margin (ps) |
|---|---|---|---|---|---|
| tt, -40 C | 1.67 | 1.76 | 1.94 | 2.04 | 103 |
| ss_cold, -40 C | 2.14 | 2.25 | 2.49 | 2.63 | 142 |
| ss_cold, 85 C | 2.08 | 2.20 | 2.45 | 2.58 | 134 |
| ff_hot, -40 C | 1.40 | 1.47 | 1.62 | 1.70 | 77 |
| ff_hot, 85 C | 1.44 | 1.52 | 1.68 | 1.75 | 78 |

The equaliser closes as the old path's HAB or HBB rises and opens as the new path's falls. The margin runs from its opening to the closing of the new S4. Measured at VDD/2 instead, the margin is about 77 ps at ff_hot and 125 to 134 ps at ss_cold. At ff_hot, -40 C the equaliser conducts alone for 0.15 ns. In that time VIP - VIN at edges 11 to 13 went from 1.73, 1.47 and -1.18 mV as the old S4 opened to 0.90, 0.70 and 0.04 mV as the new one closed. From the two hand-overs to path A, about 30 % of the difference that the last hold left remains, on top of about 0.4 mV that does not depend on it and so carries no memory. A wider device would remove more but kicks more charge, and w = 1 um already leaves the row a wide margin.

### Results

`signoff sim signoff/outphase_hold.toml settling --corner CORNER -j 2` at each corner, with the sampler and the flip switches extracted and the other blocks on their schematics. After is commit 9ef6004 (85eaad0 changed only a comment and the layout picture). Before is commit b418bef, run on the same machine from a scratch clone. Step memory is the worse path.

| Corner, temperature | Step memory before (mV) | Step memory after (mV) | Settling before (ns) | Settling after (ns) | Output common mode before (mV) | Output common mode after (mV) |
|---|---|---|---|---|---|---|
| tt, -40 C | 0.79 | 0.17 | 12.08 | 12.13 | 1.25 | 1.24 |
| tt, 85 C | 0.74 | 0.22 | 15.93 | 15.98 | 1.49 | 1.40 |
| ss_cold, -40 C | 0.64 | 0.13 | 16.93 | 16.98 | 2.01 | 2.01 |
| ss_cold, 85 C | 0.61 | 0.19 | 18.88 | 18.93 | 2.64 | 2.53 |
| ff_hot, -40 C | 1.05 | 0.19 | 10.48 | 10.48 | 0.63 | 0.58 |
| ff_hot, 85 C | 0.96 | 0.28 | 14.48 | 14.48 | 0.91 | 0.92 |

The step memory now meets its row at all six points, with 0.72 mV to spare at the worst (ff_hot, 85 C). The output common mode row (at most 5 mV) fell by up to 0.10 mV and rose by no more than 0.02 mV, so the charge of the opening equaliser does not reach it. HAB and HBB now carry the equaliser's gates and 18.8 fF of wiring each (4.3 fF before), and HA and HB rise 40 ps (ff_hot) to 75 ps (ss_cold) later than before (1.697 against 1.657 ns after the CLK edge at ff_hot, -40 C). Settling is up to 0.05 ns longer. S2 and S4 see at most 1.789 V (1.802 V before, ff_hot, -40 C), and S1 and S3 1.351 V as before.

On the same commit the function bench at tt (`signoff sim signoff/outphase_hold.toml function --corner tt -j 1`) gave an SNDR of 82.7 dB with a held amplitude of 0.49871 V, against 82.8 dB in the CI run of 041e5b6. The loop bench (`signoff sim signoff/outphase_hold.toml loop --corner tt,ss_cold,ff_hot -j 1`) gave 80.8, 79.2 and 80.2 degrees differential and 86.7, 82.1 and 88.0 degrees common mode at tt, ss_cold and ff_hot, the same as that CI run to 0.1 degree. `signoff run signoff/flip_switches.toml -j 1` gave SIGNOFF PASS, with a worst path offset difference of 0.42 mV over its five mismatch samples (ff_hot), which are new draws on the new netlist. `signoff sim signoff/outphase_hold.toml trim clock_timing --corner tt -j 2` gave trim ranges of 86.73 ps below and 96.31 ps above code 16, steps of 4.25 to 6.58 ps and PHASE 0.49 ns after the falling edge, as before, and `signoff sim signoff/sampler.toml sampler_track --corner tt -j 2`, which loads the sampler with the flip switches' schematic, gave the same three tracking skews as on 07e0c43 (0.49, 4.56 and 1.19 ps). Power and start-up at tt (`signoff sim signoff/outphase_hold.toml startup power --corner tt -j 2`) read 1.385 mW and 0.50 us, and the noise at ss_cold, 85 C (`signoff sim signoff/outphase_hold.toml noise --corner ss_cold -j 1`) 256 uVrms, the figures of that CI run. The spectrum and model benches were not run on this commit.
