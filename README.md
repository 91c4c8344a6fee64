# outphase-hold

outphase-hold is a fully differential, double-sampled track-and-hold for the column readout ADC of an image sensor on SKY130. It delivers 20 MS/s from a 20 MHz clock while its OTA gets a full 50 ns hold. Two sampling paths work in ping-pong, each with bootstrapped input switches and cap_mim_m3_1 sampling capacitors, and they share one flip-around folded-cascode OTA with switched-capacitor common-mode feedback. Both sampling instants come from rising edges of the clock, so the clock's duty cycle does not become skew, and a current-starved delay set by a 5-bit code trims the skew that remains. Its main figure is the alias spur at fs/2 minus fin after trim.

A SystemVerilog sequencer runs the production-test modes (path A alone, path B alone, both), and a Python procedure turns tester captures into the trim code and the path-gain error.

```
             CLK        T[4:0]   TEST_EN MODE[1:0]
              |           |            |
              v           v            v
        +-----------------------+   +-----------+
        | clockgen              |<--| sequencer |--> CAPTURE
        | divide by 2 on fall,  |   | (RTL)     |
        | rising-edge strobes,  |-->|           |
        | trim_delay on path B  |PHASE+-----------+
        +-----------------------+ EN_A, EN_B
          | phases of A and B
          v
 INP --+--> bootstrap_switch S1 --> Cs (MIM) --+  path A   +-----+      +------+
 INN --+                                       +---------->| OTA |----->| OUTP |
       +--> bootstrap_switch S1 --> Cs (MIM) --+  path B   |     |----->| OUTN |
                                                           +-----+      +------+
        bias (reference, start-up, VCMI)        flip_switches S2 S3 S4     cmfb
```

| Block | File | Contents |
|---|---|---|
| bootstrap_switch | cells/bootstrap_switch.spice | input switch S1 with its boost capacitor, about 0.75 VDD of boost |
| sampler | cells/sampler.spice | four S1 and four cap_mim_m3_1, paths A and B, P and N; drawn by layout/sampler.py |
| flip_switches | cells/flip_switches.spice | S2 and S4 at the top plates, S3 bootstrapped to the OTA output, OTA inputs shorted together between the holds and tied to VCMI during reset; drawn by layout/flip_switches.py |
| ota | cells/ota.spice | folded-cascode OTA with a pfet_01v8_lvt input pair |
| cmfb | cells/cmfb.spice | switched-capacitor common-mode feedback, output reset to VCM between the holds |
| bias | cells/bias.spice | Vgs-over-R reference, start-up, OTA biases, VCMI |
| trim_delay | cells/trim_delay.spice | current-starved delay, linear in the code |
| clockgen | cells/clockgen.spice | divider, sampling strobes, non-overlapping phases, drivers, enables, PHASE |
| outphase_hold | cells/outphase_hold.spice | the top, with estimated wire loads of the blocks not drawn from cells/wires.spice |
| sequencer | rtl/sequencer.sv | test modes and capture flag (doc/sequencer.md) |
| skew_estimator | rtl/skew_estimator.sv | background skew trim from the column ADC's codes, off by default (doc/skew_estimator.md) |

## Results

The figures below come from one clean-clone CI run (`.ci/run` on commit 3c908e9, which ran `signoff run` on signoff/sampler.toml, signoff/flip_switches.toml and signoff/outphase_hold.toml). The sampler and the flip switches are simulated from their extracted layouts (capacitance only) wherever a bench uses them, and every other block from its schematic with estimated wire loads. The bootstrap, ota_op, trim_delay and clock_timing benches use neither drawn block, so their figures are schematic alone. The model rows come from the error model with its parameters from block simulations in the same run.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Alias spur after trim, worst of mismatch seeds 1 to 3 | at most -60 dBc | -83.8 | -84.1 | -85.9 | spectrum |
| Alias spur after trim, no mismatch | | -85.5 | -83.0 | -86.6 | spectrum |
| SFDR without the alias and fs/2 tones, no mismatch | at least 60 dB | 87.2 | 80.2 | 86.8 | spectrum |
| SNDR after trim, no mismatch | | 83.1 | 78.3 | 83.3 | spectrum |
| Code chosen by the procedure, no mismatch, and the residual skew | | 16, 1.87 ps | 16, 2.48 ps | 16, 1.64 ps | spectrum |
| SNDR at code 16, both paths, 9.375 MHz (function) | at least 40 dB | 82.8 | 77.8 | 83.1 | function |
| Hold settling to 1 mV, worst of -40 and 85 C | at most 22 ns | 16.0 | 18.9 | 14.5 | settling |
| Step memory, held value after a 1 V step against a steady input, worst of -40 and 85 C | at most 1 mV | 0.22 | 0.19 | 0.28 | settling |
| Output common mode from the sixth hold after reset, against its settled value | at most 5 mV | 1.40 | 2.53 | 0.92 | settling |
| S2 and S4 gate to terminal from reset release, worst of -40 and 85 C | at most 1.95 V | 1.737 | 1.679 | 1.789 | settling |
| S1 and S3 gate to terminal from reset release, worst of -40 and 85 C | at most 1.95 V | 1.325 | 1.306 | 1.351 | settling |
| Trim range below code 16 | at least 60 ps | 86.7 | 78.9 | 84.2 | trim |
| Trim range above code 16 | at least 60 ps | 96.3 | 84.8 | 95.1 | trim |
| Largest and smallest trim step | 0 to 10 ps | 4.23 to 6.57 | 4.15 to 5.77 | 3.92 to 6.50 | trim |
| Largest and smallest step of the trim delay alone | 0 to 10 ps | 4.29 to 6.56 | 4.22 to 5.77 | 3.94 to 6.46 | trim_delay |
| Differential output noise, 85 C (estimate from .noise plus kT/C) | at most 300 uVrms | | 256 | | noise |
| Power, full-scale 9 MHz input | at most 3 mW | 1.38 | | | power |
| Phase margin, differential | at least 60 deg | 80.8 | 79.2 | 80.2 | loop |
| Phase margin, common mode | at least 45 deg | 86.7 | 82.1 | 88.0 | loop |
| Start-up after a 1 us supply ramp | at most 5 us | 0.50 | 0.63 | 0.34 | startup |
| Smallest OTA margin over saturation in hold | at least 50 mV | 75.3 | 65.5 | 81.2 (76.8 at 1.7 V) | ota_op |
| Bootstrap-switch oxide over a full-scale 9 MHz input (switch alone) | at most 1.95 V | 1.832 | 1.757 | 1.921 | bootstrap |
| Sequencer testbench failures, unknowns after reset | 0 | 0, 0 | | | logic |
| Sequencer flow: setup and hold slack (slow and fast, 5% derate, max RC slow, min RC fast), violations with KLayout DRC, LVS differences | at least 0 ns, 0, 0 | 16.2, 0.097, 0, 0 | | | flow |
| PHASE after the falling CLK edge, latest and earliest | at most 5 ns, at least 0.2 ns | 0.49, 0.47 | 0.68, 0.63 | 0.39, 0.37 | clock_timing |
| Enable changes 2 ns before a falling edge not taken at it | 0 | 0 | 0 | 0 | clock_timing |
| Sequencer outputs through d_cosim against the timing tables, errors | 0 | 0 | 0 | 0 | sequencer_cosim |
| Alias spur after trim, model (stretch row) | at most -70 dBc | -79.6 | -81.7 | -79.5 | model |
| Model against transistors, codes four steps from the model's optimum, alias spur | within 3 dB | 0.27 | | | model |
| Model against transistors, same codes, skew | within 1.5 ps | 0.27 | | | model |
| Largest step of the model's skew table | at most 10 ps | | | 6.46 | model |

All three configurations ended SIGNOFF PASS: signoff/outphase_hold.toml with its 39 spec items met and all seven planted faults caught, signoff/sampler.toml and signoff/flip_switches.toml with their own rows, DRC, LVS, extraction and layout faults (their rows are in Layout below). The spectrum bench chooses the code with the production-test procedure from captures of path A alone at code 16 and path B alone at codes 8 and 24 in one transient, then simulates both paths at that code and steps to a neighbouring code while the residual skew exceeds half a step. Mismatch runs use the kit's fixed-seed mismatch models (seeds 1 to 3). Merging the trim delay's units reassigned the draws, and the final codes of the nine mismatch runs range from 14 to 20. Without mismatch the procedure reads path offsets of -0.33 and +0.14 mV at tt from the single-path captures, where the idle path holds a stale sample (-0.55 and +0.24 mV on 041e5b6, before the equaliser).

doc/crossings.md (the block benches at the crossing corners) comes from commit 7fdaaf9, whose circuits are those of 3c908e9, and every crossing met its rows. doc/mismatch_tt.md (ten seeds at tt) and doc/model_mismatch_tt.md come from commit b418bef, before the trim delay's units were merged and the equaliser was added.

The drawn blocks move the rows as follows (doc/schematic_compare.md, `make schematic-compare`). The left figure of each pair is the whole circuit with every block on its schematic (`signoff sim ... --schematic` on commit 7fdaaf9), the right one the CI run of 3c908e9 with the sampler and the flip switches extracted, both without mismatch:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| Alias spur after trim (dBc) | -85.6 / -85.5 | -83.3 / -83.0 | -86.8 / -86.6 |
| SFDR (dB) | 93.3 / 87.2 | 96.3 / 80.2 | 89.8 / 86.8 |
| SNDR (dB) | 84.9 / 83.1 | 83.0 / 78.3 | 85.0 / 83.3 |
| Residual skew at the final code 16 (ps) | 1.85 / 1.87 | 2.40 / 2.48 | 1.61 / 1.64 |
| Hold settling, worst of -40 and 85 C (ns) | 14.0 / 16.0 | 17.0 / 18.9 | 12.6 / 14.5 |
| Step memory, worst of -40 and 85 C (mV) | 0.07 / 0.22 | 0.06 / 0.19 | 0.09 / 0.28 |
| S2 and S4 oxide (V) | 1.771 / 1.737 | 1.719 / 1.679 | 1.824 / 1.789 |
| S1 and S3 oxide (V) | 1.509 / 1.325 | 1.480 / 1.306 | 1.526 / 1.351 |
| Trim range below and above code 16 (ps) | 86.7, 96.3 / 86.7, 96.3 | 78.9, 84.8 / 78.9, 84.8 | 84.1, 95.1 / 84.2, 95.1 |
| Phase margin, differential and common mode (deg) | 80.2, 87.1 / 80.8, 86.7 | 78.6, 82.3 / 79.2, 82.1 | 80.3, 88.5 / 80.2, 88.0 |
| Noise at 85 C (uVrms) | | 264 / 256 | |

The extracted wiring costs SFDR, all of it HD3, most at ss_cold: every femtofarad on the boosted nodes of S1 to a node that does not follow the input lowers the boost and makes the switch's resistance follow the signal (note "SFDR lost to the wiring of the boosted nodes in the drawn sampler"). The same load lowers the boosted gates, so S1 and S3 see about 0.18 V less oxide stress. Settling grows by about 2 ns because the extracted OTA input wiring (about 60 fF on each of VIP and VIN against an 8 fF estimate) loads the hold loop, and the step memory grows with that wiring too (note "Step memory of the hold"). The trim and the alias spur after trim hardly move, because both paths are drawn as mirrors.

![Output spectrum after trim at tt](doc/datasheet_spectrum.png)

The spectrum above is the tt run of that bench without mismatch in the CI run of 3c908e9, drawn by `make datasheet-plots` (alias spur in bin 3, HD3 in bin 23).

The only item on signoff/pending is ci_time, the 30 minutes that CI aims at (see Run time).

## Layout

The sampler, the four S1 switches with their boost capacitors and the four 22 x 22 um sampling capacitors, is drawn by layout/sampler.py. One quadrant (path A, P side) is drawn and placed four times, so path B mirrors A about the vertical axis and N mirrors P about the horizontal axis. The input wires reach A and B over equal lengths, each path's phase lines run up its own outer edge, and the top plates stay on met4 with no clock line across them. Each switch has its own p-tap guard ring and two n-wells, one on the boosted node BT and one on VDD. The main device of each switch is two 5 um fingers with OUT between them, gated from both ends by poly rails above and below the diffusion, where one 10 um finger gated from one end had about 3.2 kOhm of poly. The row is 5 um lower than with the single finger, which shortens the G and BT wiring between the row and channel B. The wiring of G and BT is kept short because every femtofarad from them to a node that does not follow the input lowers the boost and makes S1's resistance follow the signal (note "SFDR lost to the wiring of the boosted nodes in the drawn sampler"). The boost capacitor sits above the BT well, the BT well has one tap strip in place of a ring, XMTOP's gate joins G inside the well, and the main switch's gate ring has no side next to the guard ring.

signoff/sampler.toml judges the drawn sampler alone: DRC in the kit's KLayout deck and in Magic's full rules, LVS, the capacitance extraction, and the row track_skew, the tracking delay of path A against path B at 9.0625 MHz (at most 5 ps). The extraction gives identical capacitances on all four switches, and the boost nodes couple less than 0.013 fF to the top plates. `signoff extract signoff/sampler.toml` gives these wiring capacitances for each switch before and after the main device was split into fingers (commits 09bd03c and 1a0e517), and after the G and BT wiring was shortened (commit 07e0c43):

| Node | Single finger (fF) | Two fingers (fF) | Short G and BT (fF) |
|---|---|---|---|
| Boosted gate G, in all | 14.37 | 15.47 | 11.41 |
| G to VSS | 4.14 | 4.33 | 3.30 |
| BT, in all | 18.09 | 17.74 | 12.11 |
| BT to VSS | 7.74 | 7.44 | 4.20 |
| G and BT to nodes that do not follow the input (VSS, VDD, NOFF, phase lines) | 14.96 | 14.73 | 10.10 |
| Input wire (INP) | 13.80 | 17.39 | 16.42 |

The gate rails add coupling from G to IN and BB, which follow the input while the switch is on and so do not take from the boost. Splitting the main device took 0.2 fF off the load on the boost, and shortening the G and BT wiring took another 4.6 fF off, which brought HD3 of the extracted sampler's tracking at ss_cold from -72.8 to -80.2 dBc (the note above has the steps and the commands). The extraction is capacitance only, so no simulation sees the lower gate resistance. `signoff run signoff/sampler.toml` on 1a0e517 gave SIGNOFF PASS, with track_skew at 6.0e-9, 8.5e-9 and 1.8e-7 ps at tt, ss_cold and ff_hot. `signoff run signoff/sampler.toml -j 1` on 07e0c43 gave SIGNOFF PASS, with track_skew judged on three mismatch samples at tt: 0.49, 4.56 and 1.19 ps. The same samples of the sampler of ba92b39 (`signoff sim signoff/sampler.toml sampler_track --corner tt --samples 3 -j 1`) gave 2.59, 1.90 and 0.78 ps. Both layouts are exact mirrors, and without mismatch the skew of 07e0c43 at ss_cold is 2e-8 ps, so the spread comes from the mismatch draws, which the new netlist assigns afresh. The worst sample leaves 0.44 ps of margin. In the whole circuit with the redrawn sampler, `signoff sim signoff/outphase_hold.toml settling --corner tt -j 1` on 086cf7a gave 13.975 ns of settling, 1.758 V on S2 and S4 and 1.373 V on S1 and S3, the tt figures of the Results table. With the G and BT wiring shortened (07e0c43), `signoff sim signoff/outphase_hold.toml spectrum --corner ss_cold --samples 0 -j 1` gave an SFDR of 80.0 dB (worst spur HD3, code 16, alias spur -83.1 dBc), against 72.7 dB with the sampler of ba92b39, and `signoff sim signoff/outphase_hold.toml settling --corner ff_hot -j 1` gave 12.78 ns of settling, 1.817 V on S2 and S4 and 1.395 V on S1 and S3. The whole circuit in signoff/outphase_hold.toml simulates this extraction in place of the sampler's schematic.

![Sampler layout](doc/sampler_layout.png)

The flip switches (S2, S3 and S4 of both paths and the two S6 reset switches) are drawn by layout/flip_switches.py in their own cell, flip_switches, in the same way. The cell shares the sampler's origin and is placed beside it at offset (0, 0) without rotation. Path A's column lies left of the sampler's outer lines (x below -29.2 um) and path B's is its mirror on the right, and a bar under the sampler (below y = -52 um) joins the two. Each top plate then reaches its TAP pin by a met4 stub from x = -23.3 to -29.2 um at y = 12.3 um, and each input plate reaches its IAP pin by a met2 stub at y = 24.6 um to a via2 on the plate's met3 at x = -23.0 um, both mirrored for the other three plates. These stubs belong to the floorplan and are drawn in neither cell. The top-plate stubs cross the sampler's VSS, VDD, PAB and PA lines. PA and PAB swing in opposite directions over equal crossings, so their kicks onto a top plate cancel to first order.

As in the sampler, one quadrant is drawn and placed four times. S2 and S4 are four 3 um fingers each, side by side on the TAP track, and their poly rails above and below the fingers are contacted at every finger and strapped in met1, so every finger is gated from both ends. The phase lines run up each column's outer edge and are fed at y = 0, so PAE and PBE reach the four S2 gates over equal lengths. VCMI runs from the positive side's S2 to the negative side's along one line, symmetric about y = 0. VIP and VIN leave the bar on the centre line, where the two S6 switches sit. In each column VCMI runs between VIN and VIP, each with a VSS shield on its far side, and VIP runs as far up as VIN, so both OTA inputs carry the same wiring (note "OTA input lines in the drawn flip switches"). S3 is the sampler's bootstrapped switch, drawn by the same code with its own p-tap ring and n-wells on BT and VDD.

S3 takes its phases from four minimum-length inverters driven by HA (HB on path B), which make it open after S4 (note "Step memory of the hold"). Each path has one chain, drawn outside its phase lines at y = 0, and path B's is the mirror of A's. HA enters the chain on a met2 track at y = 0, and HADB and HAD leave the drain straps of the third and fourth inverters on met2 tracks at equal heights above and below y = 0 (0.6 and 1.2 um), so each line reaches the two S3 of its path over equal lengths. The lines run in the order PAE, HADB and HAD outwards from HA, and only clock and supply tracks cross them. HAB and HBB gate only the equaliser, two crossed series pairs of NMOS that short VIP to VIN while neither path holds (note "Step memory of the hold"). The pairs sit under the reset switches, one each side of the centre line and mirrors of each other, and the HAB and HBB lines come down the outer edges to two met2 tracks under them. The extraction gives 26.7 fF of wiring on HAD and 28.4 fF on HADB.

signoff/flip_switches.toml judges the drawn flip switches alone: DRC, LVS and the capacitance extraction as for the sampler, and the row path_offset. Its bench holds a DC input at VCM with the clock generator's phases, loaded by the sampler's schematic and by the OTA with its bias and the CMFB, and reads the held differential output of eight holds. The figure is the offset of path A less that of path B. A path offset difference puts a tone at fs/2 of half its size, and the production-test procedure sees it as a path offset. We hold it to 1 mV, which keeps that tone at -60 dBc of the 1 Vpp differential full scale, the level the specification allows for the alias spur. The SFDR row leaves the fs/2 tone out. The mirrored layout alone gives 0.00008 mV at tt (`signoff sim signoff/flip_switches.toml flip_offset --corner tt --samples 0`), so the row is judged on five fixed-seed mismatch samples at each corner. In the clean-clone CI run of 3c908e9 it ended SIGNOFF PASS (DRC, LVS, extraction, path_offset and the planted layout fault), with these figures from the extracted flip switches:

| Corner | Path offset difference, samples 1 to 5 (mV) | Worst | Limit |
|---|---|---|---|
| tt | 0.068, 0.121, 0.110, 0.005, 0.102 | 0.121 | 1 |
| ss_cold | 0.022, 0.105, 0.086, 0.005, 0.075 | 0.105 | 1 |
| ff_hot | 0.083, 0.134, 0.125, 0.003, 0.127 | 0.134 | 1 |

Every change of the extracted netlist reassigns the mismatch draws, so the samples of one commit can't be compared one by one with those of another. The worst samples were 0.838 mV on f8be014, 0.552 mV on 1a0e517 (before the delay chains), 0.265 mV on ba92b39 (delay chains drawn), 0.323 mV on 07e0c43 (shorter G and BT wiring in S3), 0.422 mV on 9ef6004 (equaliser drawn, `signoff run signoff/flip_switches.toml -j 1`, SIGNOFF PASS) and 0.134 mV on 3c908e9 (trim delay units merged, which reassigned the draws), all at ff_hot. The bench also prints the part of the difference that is already across the capacitors before S4 conducts, which is what S2 leaves as it opens (s2_share_mv). It stayed within 0.07 mV in every sample of the runs on 1a0e517 and 07e0c43, so most of the difference arrives once S4 closes, with the channel charge that each hold traps on the OTA inputs. The extraction gives the same capacitances on all four paths: 6.4 fF on each top plate and 3.6 fF on each input plate within the cell, and 59.6 fF on VIN and 60.9 fF on VIP, most of it to VCMI and VSS (57.0 and 57.7 fF before the equaliser). The cell's bounding box is 17,206 um^2 (16,429 um^2 before the equaliser and 14,362 um^2 before the delay chains) and contains the sampler's 5,859 um^2.

![Flip switches layout, with the sampler in its place](doc/flip_switches_layout.png)

The picture is drawn by `make layout-plot` from the GDS files of commit 9ef6004.

## Error model

outphase_hold/model.py models every held sample of path X (A or B) at CLK index k as

    y_k = G_X v(k T + tau_X(code)) + offset_X + a2_X v^2 + a3_X v^3 + n_k

with v the differential input, T = 50 ns, tau_A fixed at code 16, tau_B(code) = tau_B(16) + skew(code) - skew(16) from the clock generator, and n_k Gaussian noise of variance 2kT/Cs_X plus the hold noise. The alias spur comes from the difference of the two paths. The model bench (benches/model.py) takes every parameter from block simulations at the same corner, through the netlists that signoff gives it, and types in none:

| Parameters | Block simulation |
|---|---|
| G, offset, a2 and a3 of each path | hold block (clock generator at code 16, sampler, flip switches, OTA, CMFB and bias, no sequencer), five DC levels and a cubic fit (benches/model_hold.sp, reltol 1e-5 and trtol 1 as in the trim deck) |
| tau_A and tau_B(16) | the same run, a rising and a falling 40 mV/ns ramp centred on each path's sampling edge |
| skew(code) at all 32 codes | the trim delay bench's deck (benches/trim_delay.sp): the clock generator's front end and both trim delays, which agree with the trim deck within 0.15 ps |
| Cs of each path | the sampler alone in hold with its top plates at VCMI from the bias block's operating point, from an AC current (benches/model_cap.sp) |
| hold noise | the noise bench's deck (benches/noise.sp), .noise in hold |

The production-test procedure then runs on the model's own captures, with their noise, and the model's alias spur at the code it chooses comes from a 1024-sample record (model.alias_spur_dbc). At tt the bench also simulates the whole circuit, with the extracted sampler, at the codes four above and four below that code. It prints the larger difference of the alias spur between model and transistors (model.alias_error_db), and the larger difference between the skew that the procedure's sine fit reads in those captures and the model's skew at the same codes (model.skew_error_ps). `python3 -m outphase_hold model FILE` runs the model on the parameter file that the bench writes.

The bench reads whether the kit's mismatch is on from the MC_MM_SWITCH parameter in the header that signoff writes, and fails if SIGNOFF_SEED disagrees with it. Without mismatch the two paths are mirrors, so the hold block must read the clock skew alone, and the bench fails when its skew at code 16 leaves the trim table's by more than 1 ps (note "Tolerance of the model's hold deck"). The whole-circuit comparison is skipped in runs with mismatch.

The model's own rows:

| Row | Figure | Limit | Corners |
|---|---|---|---|
| alias_spur_model (stretch) | model.alias_spur_dbc | at most -70 dBc | all |
| model_agreement | model.alias_error_db | at most 3 dB | tt |
| model_skew_agreement | model.skew_error_ps | at most 1.5 ps | tt |
| model_trim_step | model.trim_step_max_ps, the largest step of the skew table that the model uses | at most 10 ps | ff_hot |

model_trim_step runs at ff_hot, where the bench simulates no whole circuit, so the planted fault trim_unit_wide (bit 2's unit loads at twice the width) reruns a short bench. With that patch applied to a copy, `signoff sim signoff/outphase_hold.toml model --corner ff_hot -j 1` printed 17.34 ps and missed the row, against 6.48 ps without it (commit 7e9bd6f, 11.1 CPU min each).

Without mismatch the model now reads the same skew and path gain error as the transistors. The model figures come from `make model-records` on commit d88c170 (hold deck at reltol 1e-5 and trtol 1), and the transistor gain errors from the whole-circuit captures of the same bench, in that run at tt and in `make model-comparison` on commit 889ddd2 at the other corners. The procedure's skew at code 16 is the spectrum bench's in the CI run of c0508bc.

| Corner | Model skew at code 16 (ps) | Trim table at code 16 (ps) | Procedure at code 16 (ps) | Model path gain error (ppm) | Transistor path gain error at codes 11 and 19 (ppm) |
|---|---|---|---|---|---|
| tt | 1.94 | 1.83 | 1.86 | 5.3 | 6.2, 4.0 |
| ss_cold | 2.27 | 2.29 | 2.52 | 2.1 | 3.9, 1.7 |
| ff_hot | 1.66 | 1.38 | 1.65 | 7.0 | 4.2, 0.9 |

Before the change the model read 2.96, -2.70 and 1.05 ps and 72, -169 and 15 ppm at the same corners (note "Tolerance of the model's hold deck"). At tt the rows model_agreement and model_skew_agreement read 0.22 dB and 0.20 ps in the same run. doc/model_comparison.md gives both differences at ss_cold and ff_hot (0.09 and 0.39 ps of skew, 0.11 and 0.29 dB).

In that run the tighter hold deck took 3.8 to 4.6 CPU min a corner, against 1.8 CPU min at ff_hot before (`signoff sim signoff/outphase_hold.toml model --corner ff_hot -j 1` on commit 70407cf). The bench now runs its four block decks side by side, so its time is the hold deck's: at ff_hot on commit 338e739 it took 4.2 min of wall time, with 4.1 CPU min in the hold deck and 1.0 CPU min in the trim delay deck. At tt the two whole-circuit decks of the comparison also run side by side.

`MODEL_COMPARE=1` in the environment turns the whole-circuit comparison on at any corner. `make model-comparison` runs it at ss_cold and ff_hot, outside CI, and writes doc/model_comparison.md.

The model carries the kT/C and hold noise that the transistor transients lack, about 240 uV rms a sample at tt. From the statistics of the sine fit on 32 samples a path, that noise moves the residual skew that the procedure reads from one 64-sample capture in mode both by about 3 ps rms, half a trim step. In the runs of doc/model_records.md the procedure read it 3.6, 3.1 and 4.2 ps off the model's own skew at tt, ss_cold and ff_hot, and chose code 15 at all three, where the transistors' procedure chose 16. A tester that needs the best code should therefore average several captures at each code.

How much of that code the temperature moves is recorded on transistors in doc/temperature_record.md, made once outside CI by `make temperature-record`. The production-test procedure runs on the whole circuit at -40 and 85 C (tt process, 1.8 V), without mismatch and with mismatch samples 1 to 3, and each case is simulated once more in mode both at the code that the procedure chose for it at 27 C. The codes from 27 C are read from the spectrum runs of a signoff run folder (TEMPERATURE_BASE), or run by the target when none is named. The bench is benches/fixed_code.py in temperature/temperature.toml, which takes each sample's code from FIXED_CODES in the environment and adds two stretch rows of its own, so `signoff run` of the main configuration never runs it.

In the record of commit 0ce4581, with the 27 C codes from the CI run of 7328973, the residual skew at the code from 27 C moved by at most 3.06 ps from 27 C to either end (about half a trim step, median 1.72 ps). Without mismatch it moved by 0.2 ps or less. The trim step itself went from 5.0 to 5.3 ps at -40 C to 6.5 to 6.8 ps at 85 C. In two of the eight cases the procedure chose a neighbouring code, where the code from 27 C gave away 7.5 and 7.4 dB of alias spur (-80.2 and -77.6 dBc, against the -60 dBc limit). The largest drift over the whole range is about as large as the 3 ps rms that noise puts on one capture's reading, so a background estimator gains at least as much from averaging captures as from following temperature.

Two long records come from the model, each made once outside CI:

    make model-records
    make model-mismatch

The first runs the model bench at the three corners and writes doc/model_records.md (alias spur against code at each corner with the transistor points at tt, and against fin from 1 to 10 MHz at tt). The second runs the block benches at tt with 30 mismatch samples and compares the model's alias spur after trim with the transistors' record in doc/mismatch_tt.md, writing doc/model_mismatch_tt.md. Both mismatch records were last made on commit b418bef, before the trim delay's units were merged and the equaliser was added. The median alias spur after trim is -85.4 dBc over the 30 model samples and -85.0 dBc over the 10 transistor samples.

## Background skew estimator

rtl/skew_estimator.sv is an optional logic block for the converter's digital side that keeps path B's trim code at its best value in normal operation, and is off by default (doc/skew_estimator.md gives its ports, timing and verification, and the datasheet its figures). It compares the mean square step of A-to-B sample pairs with that of B-to-A pairs over blocks of 2^20 pairs and moves the code one step after two equal votes. It holds when a block carries no skew information: too little activity, a balance inside a dead zone of 15 ppm of the activity or above a ceiling of 0.78 %, or parts of the block that disagree. outphase_hold/estimator.py is its bit-exact reference in integer arithmetic on the codes of an ideal 12-bit column ADC (1 LSB = 1 V/4096, about the hold's own noise), and the note "Statistic of the skew estimator" gives the faults of the first cuts.

| Row | Figure | Limit | Bench |
|---|---|---|---|
| estimator_direction | model.estimator_wrong_votes, the reference's votes on the whole circuit's mode-both captures at the model's optimum plus and minus four, repeated over one block, that do not point toward the optimum | 0, at tt | model (no deck of its own) |
| estimator_bench, estimator_reset | estimator_logic.failures and reset_unknowns: the logic against vectors that the reference writes, every clock, in Icarus | 0 | estimator_logic |
| estimator_setup, estimator_hold, estimator_routed, estimator_drc, estimator_lvs | the stock OpenROAD flow by benches/flow/flow.py, as for the sequencer | slack at least 0, no violation, DRC or LVS difference | estimator_flow |
| estimator_area, estimator_power | standard-cell area, power at 20 MHz and tt | 100000 um2, 2 mW | estimator_flow |

The planted fault estimator_part_start (tests/faults/estimator_part_start.patch) leaves bit 0 out of the test for a part's first pair, and the logic bench catches it. The records come from the model, each made once outside CI by a make target that names the run folders it reads:

    make estimator-convergence ESTIMATOR_RUN=FOLDER    # doc/estimator_convergence.md
    make estimator-accuracy ESTIMATOR_RUN=FOLDER       # doc/estimator_accuracy.md
    make estimator-limits ESTIMATOR_RUN=FOLDER         # doc/estimator_limits.md
    make estimator-mismatch ESTIMATOR_MISMATCH_RUN=FOLDER
    make estimator-temperature ESTIMATOR_RAMP_RUN=FOLDER
    make estimator-curves ESTIMATOR_RUN=FOLDER         # doc/estimator_convergence.png, doc/estimator_accuracy.png

Without a folder, each target runs the model bench first (estimator/ramp.toml adds the temperatures of the ramp). The records in doc/ read the three corners from the clean-clone CI run of 7328973, the 30 mismatch samples from `make model-mismatch` on commit cc80bea and the ramp's five temperatures from `make build/estimator/ramp.log` on d120338, whose circuits are those of the records' commit. On the model the loop reached within one code of the best code in 0.73 s from codes 8 and 24 and in 1.5 s from 0 and 31 at every corner, then took the best code and its neighbour in turn. From six codes off it ended within one code at 1 to 9.7 MHz from -12 to 0 dBFS, except within about 100 kHz of fs/4, and it held on noise, DC, tones at fs/4 and levels held over two samples. Over the 30 mismatch samples it ended within one code of the best in every run, as the production-test procedure did, and over a ramp from -40 to 85 C it stayed within one code of the best at every point.

## Sign-off

The project needs `signoff`, installed on the machine, which runs every bench at the corners of the specification and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The clean-clone CI run of 5e059bb (`.ci/run` with an empty HOME, beside the project's shared folder) exited 0, and signoff/sampler.toml, signoff/flip_switches.toml and signoff/outphase_hold.toml all ended SIGNOFF PASS, the last with 49 of its 49 spec items met and 8 of 8 planted faults caught, the skew estimator's rows and its fault among them. ci_time, the one item in signoff/pending, is not a check of signoff's. A second clean-clone CI run, of 5735617 (the own rows reordered, and documents), ended the same way, 49 of 49 spec items and 8 of 8 faults. The later commits change documents only. Release runs (`signoff run CONFIG --release`) were last made on commit 6056db3, before the skew estimator, where all three configurations ended SIGNOFF PASS in the CI clone's folder.

## Run time

The clean-clone CI run of 5e059bb spent 41.8 min of wall time in `make test` on this machine's 8 cores, and 256 CPU min in all (`/usr/bin/time .ci/run`): 37.8 min in the rows of signoff/outphase_hold.toml and 3.7 min in its planted faults, with signoff/sampler.toml and signoff/flip_switches.toml running beside it. Every bench but the skew estimator's had ended at 28.6 min; its 10 min flow started last and ran alone after that, which the row order of c5b0739 brings forward. A second clean-clone CI run, of 5735617 with that order, also ended SIGNOFF PASS on all three configurations, in 47.7 min and 301 CPU min, so the time of one run varies by about a fifth on this machine, and the estimator's flow, started at 32.5 min, still ended its rows at 43.1 min. That still misses the 30 minutes CI aims at (ci_time in signoff/pending); the run of 3c908e9 took 37.3 min before the estimator, and that of 041e5b6 58.4 min.

- The faults took 27.3 min on 70407cf, because each trim fault reran the 8 CPU min trim deck at three corners in turn. trim_bits_swapped now reruns the trim delay bench (about 1 CPU min a corner), whose rows judge the trim delay alone, driven and loaded as in the clock generator. trim_unit_wide reruns the model bench at ff_hot alone, where a row judges the model's trim table. The model bench takes that table from the trim delay bench and runs its four block decks side by side, so it takes 4 to 5 min of wall time at ff_hot.
- Each bit of the trim delay's load units, and its current source, is one device with m and mult, which took two thirds of the trim delay's transistors and about a fifth of every whole-circuit deck's time away with its figures unchanged (note "Run time of the whole-circuit decks").
- The twelve spectrum runs of the locked alias_spur and sfdr rows took 154 of the 272 CPU min: each captures deck 6.0 to 8.4 CPU min and each mode-both deck 3.6 to 4.7. At full use of the 8 cores they alone take 19 min, and the whole run's CPU time is 34 min. No ngspice setting tried kept their figures, so the note above gives what 30 min would take.

The spectrum and function decks run at reltol 1e-4 with KLU and steps of up to 200 ps, because the default tolerance moved the chosen code (note "Integration tolerance of the spectrum decks"). Against the decks as they were, on one circuit at tt without mismatch (`signoff sim signoff/outphase_hold.toml BENCH --corner tt --samples 0 -j 1`, commits 01ab027 and 577fe7e, extracted sampler):

| Bench | Before | After |
|---|---|---|
| spectrum | 19.0 CPU min, 6.72 us of captures and one 3.87 us deck in mode both | 15.3 CPU min, 6.42 us of captures and two 3.77 us decks |
| function | 7.3 CPU min, 64 samples at 29/64 of the clock | 2.7 CPU min, 32 samples at 15/32 of the clock |

At tt on one thread, bootstrap takes 2 s, ota_op 1 s and trim about 7 min of CPU. `make crossings CROSSING_JOBS=2` (28 runs) took 36 min on commit 7fdaaf9 with other simulations on the machine, most of it in the four trim runs, and `make mismatch-record` runs the spectrum bench eleven times (ten samples, and the SFDR row's run without mismatch), about 190 CPU minutes on b418bef.

## Documents

- doc/datasheet.md, the datasheet with its curves
- doc/sequencer.md, the sequencer's modes and timing
- doc/crossings.md, the block benches at the crossing corners (generated)
- doc/mismatch_tt.md, ten mismatch samples of the spectrum bench at tt (generated)
- doc/schematic_compare.md, the figures that the drawn blocks move, schematic against extracted (generated)
- doc/model_records.md, the error model's alias spur against code and against fin (generated)
- doc/model_mismatch_tt.md, the error model over 30 mismatch samples of its block benches at tt, against the transistors (generated)
- doc/model_comparison.md, the model against the whole circuit at ss_cold and ff_hot (generated)
- doc/temperature_record.md, the trim code from 27 C against the code chosen at -40 and 85 C, on transistors (generated)
- doc/skew_estimator.md, the skew estimator's ports, timing, verification and flow
- doc/estimator_convergence.md, doc/estimator_accuracy.md, doc/estimator_limits.md, doc/estimator_mismatch.md and doc/estimator_temperature.md, the skew estimator on the error model (generated)
- doc/design_review.rst, the review of the plan and what covers each finding
- doc/notes/, one note for each design failure met, with its cause and fix
