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

Asserting rst_n sets en_a and en_b high, capture low and mode_now to 00 at once, without a clock. Release passes through a two-flop synchroniser, so the logic starts at the third rising edge after rst_n rises. The tester pins are sampled from that edge on, and a test mode already requested at release takes effect two edges later. Every register has a reset, so neither an output nor an internal register is unknown after reset, whatever the inputs were before it.

## Verification

The testbench (tests/logic/sequencer_tb.sv) runs the RTL in Icarus against a behavioural model of the tables above. It covers every mode entered and left at either value of PHASE and in either half of the clock period, changes made before capture rises, two full rounds of stepping from either phase, test_en pulses over one and two edges and a glitch between edges, resets of several lengths at either clock level, and 4000 periods of random pins. A reset with every input unknown opens the run. At every check after the first reset the bench reads the registers behind the outputs as well (the synchronisers, request_held, blank and samples), and counts an unknown among them in reset_unknowns, because a register left out of the reset can stay unknown for thousands of periods while every output is known. The bench also fails if an output moves anywhere but just after a rising edge or at reset, if both paths are ever disabled, or if any case above was not reached.

`python3 benches/logic.py sequencer` builds and runs it.

| Figure | Value |
|---|---|
| failures | 0 |
| reset_unknowns | 0 |
| checks | 7723 |

benches/sequencer_cosim_check.sp drives the d_cosim entry from a 50 Ohm clock with 0.5 ns edges through the three fixed modes, two steps of stepping and a reset. It compares all five outputs 5 ns and 45 ns after every rising edge with waveforms worked by hand from the tables, and checks that each output follows its cause by 0.1 to 1.5 ns. The deck counts the rising CLK edges of its own run whose second strobe falls inside it (cosim_edges), and adds any shortfall of cosim_checks below ten per edge to cosim_errors, so a strobe loop that stops early fails the row.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cosim_errors | 0 | 0 | 0 |
| cosim_edges | 412 | 412 | 412 |
| cosim_checks | 4120 | 4120 | 4120 |

## Flow

`python3 benches/flow/flow.py sequencer` takes the RTL through the stock OpenROAD flow on sky130hd with a 50 ns clock, in build/flow on two cores. It then checks the routed block in three steps.

- Layout. The final GDS goes through the kit's KLayout DRC (sky130A_mr.drc with its front-end, back-end and off-grid rules, on one thread), after the pin shapes of li1 and met1 to met5 are moved from datatype 16 to the drawing datatype 20, so that the rules see all metal. Magic extracts the GDS with the kit's setup, and netgen compares it with the final netlist written from the final database with its supply pins. Fill and tap cells are left out of the comparison, as the kit's netgen setup does for a GDS extraction.
- Extraction. Every corner is extracted afresh by OpenRCX with the kit's RC rules, max RC at the slow corners and min RC at the fast one. The flow's own SPEF, from the platform's typical rules, is not used.
- Timing. OpenSTA times the block at three library corners with a 5% derate. The kit has slow libraries at 1.60 V for -40 C and 100 C, and at 1.76 V for -40 C. We use 1.60 V at both temperatures, below the specification's 1.7 V supply, so the slow figures are pessimistic.

| Corner | Liberty | RC rules |
|---|---|---|
| slow_cold | ss, 1.60 V, -40 C | max |
| slow_hot | ss, 1.60 V, 100 C | max |
| fast | ff, 1.95 V, -40 C | min |

The constraints assume that PHASE changes 0.2 to 5 ns after the falling edge of CLK, and give the clock generator 2 ns before the falling edge to retime en_a and en_b. The clock timing bench checks both on transistors (see below). The tester pins get a clocked arrival and 20 ns to their first synchroniser stage, which keeps the skew between them under one period, and rst_n is a false path because its release is synchronised.

A slack is given only when OpenSTA times every endpoint. A corner with an unconstrained endpoint, with no timed endpoint, or with an infinite worst slack prints its counts and the line `setup_slack_ns = none`, which fails the slack rows. OpenSTA reports an infinite slack when nothing is constrained, as with a clock port that the constraints do not name. Violations add the router's DRC count, the KLayout DRC errors, antenna violations, unrouted nets and slew or capacitance violations at each corner. LVS differences have their own row.

| Figure | Value | Corner |
|---|---|---|
| setup_slack_ns | 16.200 | slow_cold |
| hold_slack_ns | 0.097 | fast |
| timed endpoints | 50 of 55 | every corner |
| unconstrained endpoints | 0 | every corner |
| drc_errors | 0 | |
| lvs_differences | 0 | |
| violations | 0 | |

The five endpoints without a slack are the data input of the reset synchroniser's first stage, which is a constant, the reset inputs of both its stages, which take the asynchronous rst_n, and two cell outputs that drive nothing (an unused half-adder sum and a dummy load of the clock tree). OpenSTA does not count them as unconstrained.

## Clock generator timing

benches/clock_timing.sp checks the constraints' assumptions about the clock generator on transistors, with the generator driving its loads as in the trim bench and PHASE loaded by 20 fF. It measures PHASE at six falling CLK edges after reset, rising and falling, and places each change of ENA and ENB 2 ns before a falling edge with 100 ps edges. A change that the retiming flip-flop does not hold 10 ns after that edge counts as a miss. The margin is the time from the settling of the flip-flop's master latch to the buffered clock edge that closes it.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| phase_delay_ns | 0.4945 | 0.6754 | 0.3878 | at most 5 |
| phase_delay_min_ns | 0.4698 | 0.6324 | 0.3692 | at least 0.2 |
| retime_misses | 0 | 0 | 0 | 0 |
| retime_margin_ns | 2.007 | 2.016 | 2.000 | |

## Simulation entry

The subcircuit sequencer_cosim has the ports CLK RSTN TEST_EN MODE0 MODE1 PHASE ENA ENB CAPTURE MODE_NOW0 MODE_NOW1 VDD VSS. Its input bridges switch at vdd/2 with 50 ps of delay, the RTL's outputs follow the clock by 300 ps, and the output bridges swing from 0 to vdd with 100 ps edges. It runs the Icarus image build/rtl/sequencer.vvp, which must be built before a simulation:

    mkdir -p build/rtl && iverilog -g2012 -o build/rtl/sequencer.vvp rtl/sequencer.sv

A deck includes it with `.include $ROOT/cells/sequencer_cosim.spice` and supplies the parameter vdd.
