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

Every figure below comes from the transistor-level schematic with estimated wire loads, simulated by `signoff sim signoff/outphase_hold.toml BENCH --corner CORNER` in ngspice, unless it says otherwise. No block is drawn yet, so nothing here is extracted.

RESULTS_TABLE

The rows not yet met, and the parts not built yet, are listed in signoff/pending.

## Sign-off

The project needs `signoff`, installed on the machine, which runs every bench at the corners of the specification and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Commands

The main job, the spectrum at the typical corner after the production-test procedure has chosen the code, writing build/spectrum_tt.png:

    make spectrum

The tests, as CI runs them (Python tests, then `signoff run signoff/outphase_hold.toml` whole, then the pending list):

    make test

`.ci/run` installs what the checks use and calls `make test`.

## Run time

RUN_TIME

## Documents

- doc/sequencer.md, the sequencer's modes and timing
- doc/design_review.rst, the review of the plan and what covers each finding
- doc/notes/, one note for each design failure met, with its cause and fix
