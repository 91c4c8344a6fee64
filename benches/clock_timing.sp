clock generator timing against the sequencer's constraints: PHASE delay and enable retiming
* The clock generator drives its real loads, as in the trim bench. ENA and ENB change 2 ns
* before a falling CLK edge, the latest the sequencer's constraints allow, and must be taken
* at that edge.

.include $ROOT/cells/wires.spice

Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 20n 0.5n 0.5n 24.5n 50n)
Rclk clk_src clk 50
Vrst rstn_src 0 pwl(0 0 32n 0 32.5n {vdd})
Rrst rstn_src rstn 1k
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100

* ENABLES
* Falling CLK edges cross mid-supply at 45.25 + 50k ns. Each change crosses 2 ns before
* one of them with the sequencer bridge's 100 ps edges: ENA falls before the edge at
* 145.25 ns and rises before 195.25 ns, ENB does the same at 245.25 and 295.25 ns.
Vena ena 0 pwl(0 {vdd} 143.2n {vdd} 143.3n 0 193.2n 0 193.3n {vdd})
Venb enb 0 pwl(0 {vdd} 243.2n {vdd} 243.3n 0 293.2n 0 293.3n {vdd})

* PHASE runs to the sequencer's input, about 100 um of wire and one gate
Cphase phase 0 20f

XBIAS vbp vbcp vbcn vbn vcmi vbd vdd 0 bias
XCG clk rstn ena enb t0 t1 t2 t3 t4 vbd pa pab pae ha hab pb pbb pbe hb hbb hr hrb rs phase vdd 0 clockgen
XWCG pa pab pae ha hab pb pbb pbe hb hbb hr hrb 0 wires_clockgen
XSMP vcm vcm iap ian ibp ibn tap tan tbp tbn pa pab pb pbb vdd 0 sampler
XFLIP iap ian ibp ibn tap tan tbp tbn vcmi vcmi vcm vcm vcmi pae pbe ha hab hb hbb 0 vdd 0 flip_switches

.control
set num_threads=1
save v(vdd) v(clk) v(phase) v(ena) v(enb) v(xcg.cki) v(xcg.enar) v(xcg.enbr) v(xcg.xena.mp) v(xcg.xenb.mp)
tran 10p 310n
let vh = v(vdd)[0] / 2

* PHASE DELAY
* Six falling edges from the first after reset, so PHASE both rises and falls
let delay_max = 0
let delay_min = 1
let edge = 1
while edge le 6
  meas tran clock_fall when v(clk)=$&vh fall=$&edge
  meas tran phase_cross when v(phase)=$&vh cross=1 td=$&clock_fall
  let delay = (phase_cross - clock_fall) * 1e9
  if delay gt delay_max
    let delay_max = delay
  end
  if delay lt delay_min
    let delay_min = delay
  end
  let edge = edge + 1
end
echo phase_delay_ns = $&delay_max
echo phase_delay_min_ns = $&delay_min

* ENABLE RETIMING
* A miss is a retimed enable that does not hold the new level 10 ns after the edge. The
* margin is the time by which the master latch's node has settled before the buffered clock
* closes it.
let misses = 0
let margin = 100
let edge = 3
while edge le 6
  let want = (edge eq 4) + (edge eq 6)
  meas tran clock_fall when v(clk)=$&vh fall=$&edge
  let settle_start = clock_fall - 5n
  let check_time = clock_fall + 10n
  meas tran latch_close when v(xcg.cki)=$&vh fall=1 td=$&settle_start
  if edge le 4
    meas tran master_settled when v(xcg.xena.mp)=$&vh cross=1 td=$&settle_start
    meas tran retimed find v(xcg.enar) at=$&check_time
  else
    meas tran master_settled when v(xcg.xenb.mp)=$&vh cross=1 td=$&settle_start
    meas tran retimed find v(xcg.enbr) at=$&check_time
  end
  let taken = retimed gt vh
  if taken ne want
    let misses = misses + 1
    echo retime miss at falling edge $&edge
  end
  let edge_margin = (latch_close - master_settled) * 1e9
  if edge_margin lt margin
    let margin = edge_margin
  end
  let edge = edge + 1
end
echo retime_misses = $&misses
echo retime_margin_ns = $&margin
.endc
.end
