# Sequencer

The sequencer is the production-test control of outphase-hold. It decides which sampling paths run, tells the tester which mode is in effect, and raises capture once the output carries settled samples of that mode. It is synthesisable SystemVerilog (rtl/sequencer.sv) clocked by the bench clock CLK, and it enters the transistor-level simulations through d_cosim (cells/sequencer_cosim.spice).

In normal operation test_en is low and both paths run. With test_en high the tester chooses one of four modes. The enables go to the clock generator, which retimes them on the falling edge of CLK. A disabled path keeps its hold phases but stops tracking.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk | in | CLK, 20 MHz |
| rst_n | in | reset, low asserts at once, release is synchronised |
| test_en | in | tester pin, asynchronous |
| mode[1:0] | in | tester pins, asynchronous |
| phase | in | PHASE from the clock generator, changes just after a falling edge |
| en_a, en_b | out | path enables, registered on the rising edge |
| capture | out | high while the output carries settled samples of the mode in effect |
| mode_now[1:0] | out | paths in effect: 00 both, 01 A alone, 10 B alone |

## Modes

| test_en | mode | Paths | mode_now |
|---|---|---|---|
| 0 | any | both, capture stays low | 00 |
| 1 | 00 | both | 00 |
| 1 | 01 | A alone | 01 |
| 1 | 10 | B alone | 10 |
| 1 | 11 | A alone, B alone, then both, each for 64 settled samples, repeating | step in effect |

## Timing

Rising edges of CLK are numbered from the one at which a pin change is first sampled (edge 0). The sequencer reads PHASE at each rising edge. PHASE high there means that path A takes its sample at that edge and holds it until the next one, and PHASE low means path B does. The clock generator must keep this convention.

A sample counts as settled when its path is enabled, PHASE shows that path, and the sample did not track across the falling edge at which the enables last changed.

| Edge | Event |
|---|---|
| 0 | first synchroniser stage takes the new test_en and mode |
| 1 | second stage takes them |
| 2 | en_a, en_b and mode_now change, capture falls, the sample count restarts |
| falling edge after 2 | the clock generator applies the new enables |
| 3 | the sample taken here tracked across that falling edge and is not counted |
| 4 on | each edge at which PHASE shows an enabled path counts one settled sample |
| fifth settled sample | capture rises, and stays high until the next change |

The tester therefore discards four settled samples and captures from the fifth on. With one path enabled it keeps the slots in which PHASE shows that path. A pin change that falls within a few hundred picoseconds of edge 0 can be taken one edge later.

In stepping mode a step ends at the edge where its 65th settled sample would count. That edge acts as edge 2 of a change, so capture covers settled samples 5 to 64 of every step. A step of one path lasts 130 or 131 periods, depending on which path the uncounted edge belongs to, and a step of both paths lasts 66. In steady rounds both single-path steps take 131 periods, so a round takes 328 periods (16.4 us).

A skew between the mode pins can show an intermediate mode for one period. The sequencer then applies that mode for one period and restarts its count, so capture only rises once the final mode has settled.

## Reset

Asserting rst_n sets en_a and en_b high, capture low and mode_now to 00 at once, without a clock. Release passes through a two-flop synchroniser, so the logic starts at the third rising edge after rst_n rises. The tester pins are sampled from that edge on, and a test mode already requested at release takes effect two edges later. Every register has a reset, so no output is unknown after reset, whatever the inputs were before it.

## Verification

The testbench (tests/logic/sequencer_tb.sv) runs the RTL in Icarus against a behavioural model of the tables above. It covers every mode entered and left at either value of PHASE and in either half of the clock period, changes made before capture rises, two full rounds of stepping from either phase, test_en pulses over one and two edges and a glitch between edges, resets of several lengths at either clock level, and 4000 periods of random pins. A reset with every input unknown opens the run. The bench also fails if an output moves anywhere but just after a rising edge or at reset, if both paths are ever disabled, or if any case above was not reached.

`python3 benches/logic.py` builds and runs it.

| Figure | Value |
|---|---|
| failures | 0 |
| reset_unknowns | 0 |
| checks | 7723 |

benches/sequencer_cosim_check.sp drives the d_cosim entry from a 50 Ohm clock with 0.5 ns edges through the three fixed modes, two steps of stepping and a reset. It compares all five outputs 5 ns and 45 ns after every rising edge with waveforms worked by hand from the tables, and checks that each output follows its cause by 0.1 to 1.5 ns.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cosim_errors | 0 | 0 | 0 |
| cosim_checks | 4120 | 4120 | 4120 |

`python3 benches/flow/flow.py` takes the RTL through the stock OpenROAD flow on sky130hd with a 50 ns clock, in build/flow on two cores, and then times the routed block with its extracted parasitics and a 5% derate at three library corners (ss at 1.60 V and -40 C or 100 C, ff at 1.95 V and -40 C). The kit's slow libraries stop at 1.60 V, below the specification's 1.7 V, so the slow figures are pessimistic. The constraints assume that PHASE arrives at most 5 ns after the falling edge, and give the clock generator 2 ns before the falling edge to retime en_a and en_b. The tester pins and rst_n are false paths because they enter through synchronisers. Violations add the router's DRC count, antenna violations, unrouted nets and slew or capacitance violations at each corner.

| Figure | Value | Corner |
|---|---|---|
| setup_slack_ns | 16.221 | ss, -40 C |
| hold_slack_ns | 0.102 | ff, -40 C |
| violations | 0 | |

## Simulation entry

The subcircuit sequencer_cosim has the ports CLK RSTN TEST_EN MODE0 MODE1 PHASE ENA ENB CAPTURE MODE_NOW0 MODE_NOW1 VDD VSS. Its input bridges switch at vdd/2 with 50 ps of delay, the RTL's outputs follow the clock by 300 ps, and the output bridges swing from 0 to vdd with 100 ps edges. It runs the Icarus image build/rtl/sequencer.vvp, which must be built before a simulation:

    mkdir -p build/rtl && iverilog -g2012 -o build/rtl/sequencer.vvp rtl/sequencer.sv

A deck includes it with `.include $ROOT/cells/sequencer_cosim.spice` and supplies the parameter vdd.
