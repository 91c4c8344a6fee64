# outphase-hold datasheet

outphase-hold is a fully differential, double-sampled track-and-hold for the column ADC of an image sensor, on SKY130. Two sampling paths (A and B) take turns. While one tracks the input for one period of the 20 MHz clock, the other is flipped around a shared folded-cascode OTA and holds its sample, so the output carries a new sample every 50 ns (20 MS/s) and the OTA gets a whole 50 ns hold.

Each path has bootstrapped input switches and bottom-plate sampling on 1 pF cap_mim_m3_1 capacitors. Both paths share the OTA and its switched-capacitor common-mode feedback, so offset and gain of the amplifier are common to them. Both sampling instants are derived from rising CLK edges, so the clock's duty cycle does not become skew. The skew that remains is trimmed by a current-starved delay on path B, set by the 5-bit code T[4:0]. Path A's delay is the same cell with its code tied to 16.

The main figure is the alias spur at fs/2 minus fin that path mismatch leaves after trim. The trim code is found in production test from captures of each path alone.

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| VDD | supply | 1.7 to 1.9 V |
| VSS | supply | ground |
| CLK | in | 20 MHz clock, both paths sample on its rising edges |
| VCM | in | output common-mode reference, at mid-supply |
| INP, INN | in | differential input, 1 Vpp differential full scale |
| OUTP, OUTN | out | differential output, one held sample per CLK period |
| T0 to T4 | in | trim code of path B's delay (T4 is the MSB, 16 is mid-range) |
| RSTN | in | reset, active low (divider, phase generator, sequencer) |
| TEST_EN | in | test mode enable, asynchronous |
| MODE0, MODE1 | in | test mode select, asynchronous |
| PHASE | out | high from the falling CLK edge before path A samples to the falling edge after it, half a period ahead of path A's hold |
| CAPTURE | out | high while the output carries settled samples of the test mode in effect |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.7 | 1.8 | 1.9 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock frequency | | 20 | | MHz |
| Sample rate at the output | | 20 | | MS/s |
| Input swing | | | 1 | Vpp differential |
| VCM | | VDD/2 | | V |
| Load on each output | | 1 | | pF |

In our testbenches the clock comes from a 50 Ohm source with 0.5 ns edges, each input through 100 Ohm, and VCM through 100 Ohm. The three corners of the specification are:

| Corner | Process | VDD | Temperature | Passives | VCM |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical | 0.90 V |
| ss_cold | ss | 1.7 V | -40 C | high resistance and capacitance | 0.85 V |
| ff_hot | ff | 1.9 V | 85 C | low resistance and capacitance | 0.95 V |

## Electrical characteristics

Every figure below comes from one clean-clone CI run, `.ci/run` on commit 3c908e9, which ran `signoff run` on signoff/sampler.toml, signoff/flip_switches.toml and signoff/outphase_hold.toml, all three ending SIGNOFF PASS. Typ is the tt figure, and min and max are taken over tt, ss_cold and ff_hot.

The source column uses these terms:

- extracted: the whole circuit or the hold configuration, with the sampler and the flip switches from their extracted layouts (capacitance only) and every other block from its schematic with estimated wire loads
- sampler, extracted, and flip switches, extracted: the drawn block alone, loaded as in the whole circuit
- schematic: a block bench that uses neither drawn block, so every device is from the schematic
- model: the error model, with its parameters from block simulations at the same corner in the same run

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| Alias spur after trim, worst of mismatch seeds 1 to 3 | fin 9.0625 MHz | -85.9 | -83.8 | -83.8 | at most -60 | dBc | extracted |
| Alias spur after trim | no mismatch | -86.6 | -85.5 | -83.0 | | dBc | extracted |
| SFDR, alias and fs/2 tones excluded | no mismatch | 80.2 | 87.2 | 87.2 | at least 60 | dB | extracted |
| SNDR after trim | no mismatch | 78.3 | 83.1 | 83.3 | | dB | extracted |
| Trim code chosen in production test | no mismatch | 16 | 16 | 16 | | | extracted |
| SNDR at code 16, both paths | fin 9.375 MHz | 77.8 | 82.8 | 83.1 | at least 40 | dB | extracted |
| Hold settling to 1 mV after a 1 V step | worst of -40 and 85 C | 14.5 | 16.0 | 18.9 | at most 22 | ns | extracted |
| Step memory, held value after a 1 V step against a steady input at the same level | worse path, worst of -40 and 85 C | 0.19 | 0.22 | 0.28 | at most 1 | mV | extracted |
| Trim range below code 16 | | 78.9 | 86.7 | 86.7 | at least 60 | ps | extracted |
| Trim range above code 16 | | 84.8 | 96.3 | 96.3 | at least 60 | ps | extracted |
| Trim step | smallest and largest at each corner | 3.92 | 4.23 to 6.57 | 6.57 | 0 to 10 | ps | extracted |
| Trim step of the trim delay alone | smallest and largest at each corner | 3.94 | 4.29 to 6.56 | 6.56 | 0 to 10 | ps | schematic |
| Differential output noise, .noise plus kT/C estimate | ss, 1.7 V, 85 C | | | 256 | at most 300 | uVrms | extracted |
| Power | full-scale 9 MHz input | | 1.38 | | at most 3 | mW | extracted |
| Phase margin, differential | hold configuration | 79.2 | 80.8 | 80.8 | at least 60 | deg | extracted |
| Phase margin, common mode | hold configuration | 82.1 | 86.7 | 88.0 | at least 45 | deg | extracted |
| Start-up of the bias block, OTA as its load | 1 us supply ramp | 0.34 | 0.50 | 0.63 | at most 5 | us | schematic |
| Smallest OTA margin over saturation in hold | both ends of the output swing | 65.5 | 75.3 | 81.2 | at least 50 | mV | schematic |
| S2 and S4 gate to terminal | from reset release, -40 and 85 C | 1.679 | 1.737 | 1.789 | at most 1.95 | V | extracted |
| S1 and S3 gate to terminal | from reset release, -40 and 85 C | 1.306 | 1.325 | 1.351 | at most 1.95 | V | extracted |
| Bootstrap-switch oxide, switch alone | full-scale 9 MHz input | 1.757 | 1.832 | 1.921 | at most 1.95 | V | schematic |
| Tracking delay of path A against path B | 9.0625 MHz, worst of mismatch seeds 1 to 3 at tt | | 4.56 | | at most 5 | ps | sampler, extracted |
| Held offset of path A against path B | DC input, worst of mismatch seeds 1 to 5 | 0.105 | 0.121 | 0.134 | at most 1 | mV | flip switches, extracted |
| Alias spur after trim | code from the procedure on the model's captures, 1024 samples | -81.7 | -79.6 | -79.5 | at most -70 (stretch) | dBc | model |
| Alias spur, model against transistors | codes 11 and 19, four steps from the model's optimum | | 0.27 | | at most 3 | dB | model and extracted |
| Skew, model against transistors | the same codes | | 0.27 | | at most 1.5 | ps | model and extracted |
| Largest step of the model's skew table | | | | 6.46 | at most 10 | ps | model |
| PHASE after the falling CLK edge | latest and earliest | 0.37 | 0.49, 0.47 | 0.68 | 0.2 to 5 | ns | extracted |
| Enable changes 2 ns before a falling CLK edge not taken at it | | 0 | 0 | 0 | 0 | | extracted |

Notes on the table:

- The spectrum figures come from a 64-sample record at fin = 29/64 x 20 MHz in mode both, at the code chosen by the production-test procedure (see below). The mismatch runs use the kit's fixed-seed mismatch models.
- The trim step is monotonic at every corner. The typ cell gives the smallest and largest step at tt.
- At ff_hot the OTA margin is 76.8 mV when the supply is lowered to 1.7 V. The bench's operating point includes the common-mode offset that the CMFB leaves (-29.0 mV at ss_cold).
- Both drawn blocks are exact mirrors, so their path rows are judged on the kit's fixed-seed mismatch: three samples at tt for the tracking delay (0.49, 4.56 and 1.19 ps) and five at every corner for the held offset.
- Noise is an estimate, because ngspice has no periodic noise analysis. It adds the sampled 2kT/Cs to the .noise of the hold configuration.
- The model's alias spur carries its kT/C and hold noise (195 to 273 uV rms a sample), and the transistor transients carry none. Without mismatch the model's skew at code 16 is within 0.2 ps of the residual skew that the transistors' procedure read at code 16 (1.98, 2.28 and 1.70 ps against 1.87, 2.48 and 1.64 ps at tt, ss_cold and ff_hot).

## Schematic against extracted

The drawn sampler and flip switches move these rows. The left figure of each pair is the whole circuit with every block on its schematic (`signoff sim` with `--schematic` on commit 7fdaaf9, whose circuits are those of 3c908e9), the right one the CI run above, both without mismatch. doc/schematic_compare.md has every figure, made by `make schematic-compare`.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Alias spur after trim | -85.6 / -85.5 | -83.3 / -83.0 | -86.8 / -86.6 | dBc |
| SFDR | 93.3 / 87.2 | 96.3 / 80.2 | 89.8 / 86.8 | dB |
| SNDR after trim | 84.9 / 83.1 | 83.0 / 78.3 | 85.0 / 83.3 | dB |
| Hold settling, worst of -40 and 85 C | 14.0 / 16.0 | 17.0 / 18.9 | 12.6 / 14.5 | ns |
| Step memory, worst of -40 and 85 C | 0.07 / 0.22 | 0.06 / 0.19 | 0.09 / 0.28 | mV |
| S2 and S4 gate to terminal | 1.771 / 1.737 | 1.719 / 1.679 | 1.824 / 1.789 | V |
| S1 and S3 gate to terminal | 1.509 / 1.325 | 1.480 / 1.306 | 1.526 / 1.351 | V |
| Trim range below and above code 16 | 86.7, 96.3 / 86.7, 96.3 | 78.9, 84.8 / 78.9, 84.8 | 84.1, 95.1 / 84.2, 95.1 | ps |
| Phase margin, differential and common mode | 80.2, 87.1 / 80.8, 86.7 | 78.6, 82.3 / 79.2, 82.1 | 80.3, 88.5 / 80.2, 88.0 | deg |
| Noise at 85 C | | 264 / 256 | | uVrms |

The wiring of the boosted nodes lowers the boost of S1, so its resistance follows the signal and HD3 rises, most at ss_cold, while S1 and S3 see less oxide stress. The wiring of the OTA inputs (about 60 fF each) slows the hold loop by about 2 ns and carries more of the previous sample across the hand-over, which the equaliser keeps well inside its row. Trim and alias spur hardly move, because both paths are drawn as mirrors.

## Step memory and start after reset

The figures below come from the same CI run. Each is the worse of -40 and 85 C at its corner.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| Step memory, held value after a 1 V step against a steady input at the same level | worse path | 0.19 | 0.22 | 0.28 | at most 1 | mV | extracted |
| Output common mode against its settled value | sixth hold after reset release on | 0.92 | 1.40 | 2.53 | at most 5 | mV | extracted |
| Settled output common mode less VCM | -40 and 85 C | -30.3 | -19.6 to 0.2 | 9.3 | | mV | extracted |

Between the holds, while neither path's S4 conducts, two crossed pairs of small NMOS short the OTA inputs together, so the charge that one hold leaves on them does not reach the next path's hold. The first five held samples after RSTN rises are not valid. Their output common mode starts up to 90 mV from its settled value (ss_cold, -40 C, note "Output common mode after reset", commit 0a3136c) and the CMFB closes about half of the remaining distance in each hold, so from the sixth hold on it stays within 3 mV.

## Test modes

In normal operation TEST_EN is low and both paths run. With TEST_EN high the sequencer holds the paths that MODE selects:

| TEST_EN | MODE1, MODE0 | Paths |
|---|---|---|
| 0 | any | both, CAPTURE stays low |
| 1 | 00 | both |
| 1 | 01 | A alone |
| 1 | 10 | B alone |
| 1 | 11 | A alone, B alone, then both, 64 settled samples each, repeating |

The pins pass two-flop synchronisers. The path enables change at the second rising CLK edge after a change is first sampled, and the clock generator applies them at the next falling edge. CAPTURE rises at the fifth settled sample in the new mode. A disabled path keeps its hold phases, so the OTA always has feedback, but it stops tracking. With one path enabled, the tester keeps the slots in which PHASE shows that path.

The sequencer is synthesisable SystemVerilog. It was verified in the same CI run:

| Figure | Value | Source |
|---|---|---|
| Testbench failures, unknowns after reset | 0, 0 | RTL in Icarus |
| Setup and hold slack (slow and fast, 5% derate, max RC slow, min RC fast), violations including KLayout DRC | 16.2 ns, 0.097 ns, 0 | routed block, OpenROAD flow on sky130hd |
| LVS differences, Magic extraction against the final netlist in netgen | 0 | routed block |

## Production test

The trim code and the path-gain error are found from tester captures by the Python procedure in the outphase_hold package:

1. Capture path A alone at code 16, and path B alone at codes 8 and 24, each for 16 path samples or more after the four settling samples. Every sample keeps its absolute CLK index from reset, because separate captures share a phase reference only through that count.
2. Fit a sine at the known input frequency to each capture. The skew is the phase difference less 2 pi fin times 50 ns, wrapped into (-pi, pi] and divided by 2 pi fin.
3. Take the step from the two codes of B and choose the code at the interpolated zero crossing. A skew outside the trim range is reported as an error and is never clamped to 0 or 31.
4. Capture both paths at that code, and check the residual skew from the even and odd samples. If it exceeds half a step, one more capture at the neighbouring code decides.

The path-gain error is the amplitude ratio of the paths less one.

The transistor-level benches carry no noise, so they read the residual skew exactly. On silicon each sample also carries the sampled kT/C and the hold noise, about 240 uV rms at tt in the error model. From the statistics of the sine fit, that moves the residual skew read from one 64-sample capture in mode both by about 3 ps rms, half a trim step, and the model's own procedure read it 3.6 to 4.2 ps off (doc/model_records.md). The code can therefore come out one step from the best one. The alias spur after trim stays below -70 dBc at the next code in the model at every corner, but a tester that needs the best code should average several captures at each code.

## Background skew estimator

The skew estimator keeps path B's trim code at its best value in normal operation. It is a logic block for the converter's digital side (rtl/skew_estimator.sv, doc/skew_estimator.md), off by default. It takes every column ADC code with the path that sampled it, and its trim output drives T[4:0] in place of the register that holds the production-test code. While it is off, its output follows that code.

It compares the mean square step of A-to-B sample pairs with that of B-to-A pairs over blocks of 2^20 pairs (52 ms at 20 MHz). For an input between DC and fs/2 a skew makes one larger than the other, while an offset or gain difference between the paths adds the same to both. Two equal votes in a row move the code one step, so the loop moves at most one step every 105 ms. A block gives no vote when the input carries no skew information:

| Test | Holds when | Inputs it stops |
|---|---|---|
| Activity | the mean square step is under 64 LSB^2 | DC, very small or very slow inputs |
| Dead zone | the balance is at most 15 ppm of the activity (0.4 ps at 2 MHz, 1.7 ps at 9 MHz) | an input near fs/2, a residual inside the dead zone |
| Spread | the eighths of the block disagree, 2\|S\| at most the sum of \|8 b_i - S\| | random and noise-like inputs, inputs whose power changes within a block |
| Ceiling | the balance is above 0.78 % of the activity, beyond any skew of the trim range | a tone at fs/4, mirrored tones about fs/4, levels held for an even number of samples |

A step asked for beyond code 0 or 31 is not taken and raises at_limit, which stays high until the estimator is turned off. PHASE must mark the code of path A's sample, after the converter's own latency; a PHASE one sample off reverses the loop and runs the code to a rail.

### What it follows

On transistors the drift is small. With the code chosen at 27 C held fixed, the residual skew moved by at most 3.06 ps (about half a trim step) at -40 and 85 C, over the circuit without mismatch and three mismatch samples (doc/temperature_record.md, whole circuit at tt and 1.8 V). In two of those eight cases the best code moved by one, and the code from 27 C gave away 7.4 and 7.5 dB of alias spur (-77.6 and -80.2 dBc). The drift is about as large as the 3 ps rms that noise puts on one capture's reading in production test, so the estimator's worth lies as much in averaging away that noise as in following temperature.

On the error model (tt, parameters from the clean-clone CI run of 7328973) the loop keeps within one code of the best code over a ramp from -40 to 85 C at 10 C every 0.52 s. Without mismatch and for two mismatch samples its code stayed within one code of the best at every 5 C point, with at most 5.24 ps of skew (doc/estimator_temperature.md). Over the 30 mismatch samples of the model at tt it ended within one code of the best code in every run, against the production-test procedure's 30 of 30 within one code and 25 of 30 on the best code (doc/estimator_mismatch.md).

### Convergence and code error

| Figure | Value | Conditions |
|---|---|---|
| Rate | one code per 105 ms | two blocks of 2^20 pairs |
| Time to within one code of the best, from 8 or 24 | 0.73 s | -1 dBFS at 2.0123 or 9.0123 MHz, tt, ss_cold and ff_hot |
| Time to within one code of the best, from 0 or 31 | 1.47 to 1.57 s | the same |
| Final code | the best code and its neighbour in turn | the best code's residual (about 2 ps) lies outside the dead zone |
| Final code error from 6 codes off, -12 to 0 dBFS | within one code at 1 to 9.7 MHz, except near fs/4 | tt, 24 blocks |
| Final code error from 6 codes off, -20 dBFS | within one code in 8 of 12 runs | tt, 24 blocks |
| Final code error from 6 codes off, -40 dBFS | within one code in 1 of 12 runs; the others hold | tt, 24 blocks |

Started on the best code, the loop stayed within one code of it at every level and frequency tried. These figures come from the model (doc/estimator_convergence.md and doc/estimator_accuracy.md, `make estimator-convergence` and `make estimator-accuracy`).

On transistors, the model bench feeds the mode-both captures of the whole circuit at the codes four steps either side of the model's optimum, repeated over one block and quantised to 12 bits, to the estimator's reference. The row estimator_direction requires both votes to point toward the optimum: in the clean-clone CI run of 5e059bb (model bench at tt, extracted sampler and flip switches) the balance was -240 ppm of the activity at code 11 and +180 ppm at code 19, so the votes were -1 and +1, both toward code 15, and the row read 0 wrong votes.

### What it can't follow

| Input | What the loop does (model, tt, doc/estimator_limits.md) |
|---|---|
| band-limited noise, 1 to 9 MHz | holds wherever it is; following skew under noise would take about a minute of averaging |
| a sine within about 100 kHz of fs/4 | holds; exactly at fs/4 the input carries no skew information |
| tones mirrored about fs/4 | held by the ceiling when strong; a mirror component near -80 dBc biases the code by about one step |
| an input above fs/2 | the balance reverses and the code runs to a rail, where at_limit rises |
| a sine near fs/2 (9.9 MHz) | holds about 2 codes (15 ps) off the best |
| a sine under about -30 dBFS at low frequency | holds |
| an amplitude that changes within a block (30 % at 30 Hz) | holds |

### Area and power

The flow figures are from the clean-clone CI run of 5e059bb (estimator_flow), and the cell counts from the same flow on that logic.

| Figure | Value | Conditions |
|---|---|---|
| Standard-cell area | 59015 um2 (5908 cells, 595 flip-flops) | sky130_fd_sc_hd, stock OpenROAD flow |
| Power | 1.63 mW | 20 MHz, tt, 1.80 V, activity from a 9.06 MHz sine on the final netlist |
| Setup and hold slack | 7.79 ns (slow, -40 C), 0.090 ns (fast) | 5 % derate |

Most of the power is clock: the tree and the flip-flops' clock pins take 1.16 mW, since every flip-flop is clocked on every edge. Gating the clock of the parts and of the decision logic would remove most of it.

![Estimator convergence](estimator_convergence.png)

The trim code against time on the model at tt, from codes 0, 8, 24 and 31 at -1 dBFS, drawn by `make estimator-curves`.

![Estimator code error](estimator_accuracy.png)

The final code less the best code after 24 blocks from six codes above the best, against input level, on the model at tt.

## Curves

The curves are drawn by `make datasheet-plots`, which runs scripts/datasheet_plots.py on the folder of a `signoff run` of signoff/outphase_hold.toml (RUN, by default build/signoff/outphase_hold). The script stops with an error when an input is missing or cannot be read. The curves below were drawn from the folder of the CI run named above.

![Output spectrum after trim at tt](datasheet_spectrum.png)

The output spectrum at tt without mismatch, rebuilt from the spectrum bench's captures at the code chosen by the procedure. The alias spur is marked in bin 3.

![Trim delay against code](datasheet_trim.png)

The skew of path B against path A at every code, at tt, ss_cold and ff_hot, from the trim bench.

![Hold settling at tt](datasheet_settling.png)

The differential output over the hold that sets the settling figure, at tt, -40 and 85 C, with the CLK edge and the hold phase that start it. The right panel shows the error against the final value and the 1 mV band.

![Alias spur against trim code](datasheet_alias_code.png)

The alias spur against the trim code from the error model at the three corners, each from its own block simulations, with the whole circuit's figures at tt at the two codes four steps from the model's optimum.

![Sampler layout](sampler_layout.png)

The drawn sampler, made by `make layout-plot`. Path B mirrors path A about the vertical axis and N mirrors P about the horizontal axis.

![Flip switches layout, with the sampler in its place](flip_switches_layout.png)

The drawn flip switches with the sampler in its place, made by the same target. Path A's column lies left of the sampler and path B's is its mirror on the right, with S2 and S4 beside each top plate, the bootstrapped S3 with its boost capacitor at the outer corners and the S3 delay chains at the outer edges. The bar under the sampler joins the columns, and the reset switches and the equaliser sit in it on the centre line, where VIP and VIN leave for the OTA.
