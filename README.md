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
| sampler | cells/sampler.spice | four S1 and four cap_mim_m3_1, paths A and B, P and N |
| flip_switches | cells/flip_switches.spice | S2 and S4 at the top plates, S3 bootstrapped to the OTA output |
| ota | cells/ota.spice | folded-cascode OTA with a pfet_01v8_lvt input pair |
| cmfb | cells/cmfb.spice | switched-capacitor common-mode feedback |
| bias | cells/bias.spice | Vgs-over-R reference, start-up, OTA biases, VCMI |
| trim_delay | cells/trim_delay.spice | current-starved delay, linear in the code |
| clockgen | cells/clockgen.spice | divider, sampling strobes, non-overlapping phases, drivers, enables, PHASE |
| outphase_hold | cells/outphase_hold.spice | the top, with estimated wire loads from cells/wires.spice |
| sequencer | rtl/sequencer.sv | test modes and capture flag (doc/sequencer.md) |

## Results

Every figure below comes from the transistor-level schematic with estimated wire loads, simulated in ngspice. No block is drawn yet, so nothing here is extracted.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Alias spur after trim, worst of mismatch seeds 1 to 3 | at most -60 dBc | -75.7 | -76.7 | -75.3 | spectrum |
| Alias spur after trim, no mismatch | | -84.1 | -78.6 | -79.3 | spectrum |
| SFDR without the alias and fs/2 tones, no mismatch | at least 60 dB | 86.6 | 79.0 | 81.9 | spectrum |
| SNDR after trim, no mismatch | | 81.9 | 74.4 | 77.2 | spectrum |
| Code chosen by the procedure, no mismatch | | 16 | 15 | 16 | spectrum |
| SNDR at code 16, both paths (function) | at least 40 dB | 82.4 | 73.3 | 77.1 | function |
| Hold settling to 1 mV, worst of -40 and 85 C | at most 22 ns | 14.5 | 17.6 | 13.2 | settling |
| Trim range below code 16 | at least 60 ps | 86.7 | 78.8 | 84.1 | trim |
| Trim range above code 16 | at least 60 ps | 96.3 | 84.8 | 95.1 | trim |
| Largest and smallest trim step | 0 to 10 ps | 4.22 to 6.56 | 4.14 to 5.77 | 3.90 to 6.48 | trim |
| Differential output noise, 85 C (estimate from .noise plus kT/C) | at most 300 uVrms | | 265 | | noise |
| Power, full-scale 9 MHz input | at most 3 mW | 1.36 | | | power |
| Phase margin, differential | at least 60 deg | 80.3 | 78.7 | 80.7 | loop |
| Phase margin, common mode | at least 45 deg | 87.1 | 82.1 | 88.5 | loop |
| Start-up after a 1 us supply ramp | at most 5 us | 0.50 | 0.64 | 0.34 | startup |
| Smallest OTA margin over saturation in hold | at least 50 mV | 115 | 113 | 84.8 | ota_op |
| Largest bootstrap-switch oxide voltage | at most 1.95 V | 1.83 | 1.76 | 1.92 | bootstrap |
| Largest S2 and S4 oxide voltage, worst of -40 and 85 C | at most 1.95 V | 1.83 | 1.74 | 1.947 | settling |
| Sequencer testbench failures, unknowns after reset | 0 | 0, 0 | | | logic |
| Sequencer flow: setup and hold slack (slow and fast, 5% derate), violations | at least 0 ns, 0 | 16.2, 0.102, 0 | | | flow |
| Model against transistors, code four steps from its optimum | within 3 dB | not built | | | model |

The table comes from one `signoff run signoff/outphase_hold.toml` on this machine (SIGNOFF OPEN, every row met but model_agreement, whose model is not built). The settling and S2/S4 oxide columns give the worse of -40 and 85 C at each corner's process and supply. The spectrum bench chooses the code with the production-test procedure from captures of path A alone at code 16 and path B alone at codes 8 and 24 in one transient, then simulates both paths at that code, and at neighbouring codes while the residual skew asks for them. Mismatch runs use the kit's fixed-seed mismatch models (seeds 1 to 3).

![Output spectrum after trim at tt](doc/spectrum_tt.png)

The spectrum above is the tt run of that bench without mismatch (alias spur in bin 3, HD3 in bin 23).

The rows not yet met, and the parts not built yet, are listed in signoff/pending.

## Sign-off

The project needs `signoff`, installed on the machine, which runs every bench at the corners of the specification and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Commands

The main job, the spectrum at the typical corner after the production-test procedure has chosen the code, writing build/spectrum_tt.png:

    make spectrum

The tests, as CI runs them (Python tests, then `signoff run signoff/outphase_hold.toml` whole, then the pending list):

    make test

`.ci/run` installs what the checks use and calls `make test`.

Two records are made once, outside CI. The first runs the block benches (bootstrap, ota_op, loop, trim, startup, settling and noise) at the crossing corners, which crossings/crossings.toml adds to the specification's corners, and writes doc/crossings.md. The second runs the spectrum bench at tt with 10 mismatch samples and writes doc/mismatch_tt.md:

    make crossings
    make mismatch-record

Both keep to two simulations at a time by default (CROSSING_JOBS, MISMATCH_JOBS). CROSSINGS and CROSSING_BENCHES narrow the crossings run, and the document then names the narrower command.

## Run time

The whole circuit, with the sequencer in d_cosim, runs at about 1.75 CPU minutes per simulated microsecond at tt in ngspice on one thread. The timed run was the function bench, a 3.88 us transient on the design as it stood before the VCMI divider change, which took 6 min 48 s of CPU and 6 min 54 s of wall time at tt (`time signoff sim signoff/outphase_hold.toml function --corner tt`, with other simulations sharing the machine). At that rate a 3.6 us transient takes about 6.3 min. The spectrum bench simulates 6.7 us of captures and one or two 3.9 us transients in mode both, 18 to 26 CPU minutes at each corner and seed.

The spectrum and function benches were made cheaper after the whole run below. Their decks now use KLU, reltol 1e-4 and steps of up to 200 ps (note "Integration tolerance of the spectrum decks"), the capture schedule has no spare periods, and the function bench records 32 samples at 15/32 of the clock instead of 64 at 29/64. Each pair below compares the benches as they were (before) with the new ones (after) on one circuit, at tt without mismatch and on one thread each (`signoff sim signoff/outphase_hold.toml BENCH --corner tt --samples 0 -j 1`). The first pair ran on the schematic with estimated wire loads. The second ran on the extracted sampler (capacitance only) and the schematic of the other blocks.

| Bench | Commit | Simulated | CPU time | Figures |
|---|---|---|---|---|
| spectrum, before | 0eef7bb | 6.72 us of captures, one 3.87 us deck in mode both | 20.9 min (13.7 + 7.2) | code 16, residual skew 2.73 ps, alias spur -81.5 dBc, SFDR 79.6 dB, SNDR 76.2 dB |
| spectrum, after | d3a25dc | 6.42 us of captures, two 3.77 us decks in mode both | 17.0 min (6.8 + 5.3 + 4.9) | code 15, then 16 with residual skew 1.90 ps, alias spur -85.4 dBc, SFDR 91.7 dB, SNDR 84.4 dB |
| function, before | 0eef7bb | 3.88 us, 64 samples | 8.5 min | SNDR 77.2 dB |
| function, after | d3a25dc | 2.28 us, 32 samples | 3.0 min | SNDR 84.2 dB |
| spectrum, before | 01ab027 | 6.72 us of captures, one 3.87 us deck in mode both | 19.0 min (12.0 + 7.0) | code 16, residual skew 1.97 ps, alias spur -85.1 dBc, SFDR 83.5 dB, SNDR 80.8 dB |
| spectrum, after | 577fe7e | 6.42 us of captures, two 3.77 us decks in mode both | 15.3 min (6.6 + 4.3 + 4.4) | code 15, then 16 with residual skew 1.86 ps, alias spur -85.5 dBc, SFDR 81.2 dB, SNDR 79.8 dB |
| function, before | 01ab027 | 3.88 us, 64 samples | 7.3 min | SNDR 80.8 dB |
| function, after | 577fe7e | 2.28 us, 32 samples | 2.7 min | SNDR 79.5 dB |

The tighter tolerance moved the code from 16 to 15 in both pairs, so the after runs needed a second deck in mode both. Each deck now costs 60 to 75% of what it did, and the captures about half. The results table above and the whole run below predate these changes.

At tt on one thread, bootstrap took 2 s, ota_op 1 s and trim 8.1 min of CPU (`time signoff sim signoff/outphase_hold.toml trim --corner tt`, 487 s of wall time with other simulations sharing the machine). A whole `make crossings` (28 runs, two at a time) is expected to take 40 to 60 min of wall time, most of it in the four trim runs, and `make mismatch-record` runs the spectrum bench eleven times (ten samples, and the SFDR row's run without mismatch), 200 to 290 CPU minutes.

A whole `signoff run signoff/outphase_hold.toml` took 56 min of wall time and 362 CPU minutes on this machine's 8 cores, most of it in the twelve spectrum runs. That misses the 30 minutes CI aims at, and stays within its 120 minutes. The whole CI run (`.ci/run` on a clean clone of commit 6a4a111 with an empty HOME, installs, Python tests, `signoff run` and the pending list) took 52.6 min of wall time and 341 CPU minutes, ended SIGNOFF OPEN, and gave the same figures.

## Documents

- doc/sequencer.md, the sequencer's modes and timing
- doc/crossings.md, the block benches at the crossing corners (generated)
- doc/design_review.rst, the review of the plan and what covers each finding
- doc/notes/, one note for each design failure met, with its cause and fix
