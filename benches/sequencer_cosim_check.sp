Sequencer RTL through d_cosim against its timing tables

.include $ROOT/cells/sequencer_cosim.spice

* SUPPLY, CLOCK AND PHASE
* Rising CLK edges at 50k ns. PHASE changes 1 ns after each falling edge and is
* high at the rising edges 50 + 100k ns, where path A samples.
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
rclk clk_source clk 50
cclk clk 0 0.1p
vphase phase_source 0 pulse(0 {vdd} 26n 0.5n 0.5n 49.5n 100n)
rphase phase_source phase 50
cphase phase 0 0.1p

* TESTER PINS
* Reset until 120 ns and again from 20307 ns. Test on with A alone at 407 ns,
* B alone at 1507 ns, both at 2607 ns and stepping at 3507 ns.
vrstn rstn_source 0 pwl(0 0 120n 0 120.5n {vdd} 20307n {vdd} 20307.5n 0)
vtest test_source 0 pwl(0 0 407n 0 407.5n {vdd})
vmode0 mode0_source 0 pwl(0 0 407n 0 407.5n {vdd} 1507n {vdd} 1507.5n 0 3507n 0 3507.5n {vdd})
vmode1 mode1_source 0 pwl(0 0 1507n 0 1507.5n {vdd} 2607n {vdd} 2607.5n 0 3507n 0 3507.5n {vdd})
rrstn rstn_source rstn 50
rtest test_source test_en 50
rmode0 mode0_source mode0 50
rmode1 mode1_source mode1 50

* DEVICE
xsequencer clk rstn test_en mode0 mode1 phase ena enb capture mode_now0 mode_now1 vdd 0 sequencer_cosim
cena ena 0 10f
cenb enb 0 10f
ccapture capture 0 10f
cmode_now0 mode_now0 0 10f
cmode_now1 mode_now1 0 10f

* EXPECTED OUTPUTS
* Worked by hand from the sequencer's timing tables. Each output changes just
* after the CLK edge named in the breakpoints (T + 1 ns) and the async reset at 20307 ns.
vwant_ena want_ena 0 pwl(0 {vdd} 1651n {vdd} 1652n 0 2751n 0 2752n {vdd} 10151n {vdd} 10152n 0
+ 16701n 0 16702n {vdd})
vwant_enb want_enb 0 pwl(0 {vdd} 551n {vdd} 552n 0 1651n 0 1652n {vdd} 3651n {vdd} 3652n 0
+ 10151n 0 10152n {vdd} 20001n {vdd} 20002n 0 20308n 0 20309n {vdd})
vwant_capture want_capture 0 pwl(0 0 1051n 0 1052n {vdd} 1651n {vdd} 1652n 0 2201n 0 2202n {vdd}
+ 2751n {vdd} 2752n 0 3051n 0 3052n {vdd} 3651n {vdd} 3652n 0 4151n 0 4152n {vdd} 10151n {vdd}
+ 10152n 0 10701n 0 10702n {vdd} 16701n {vdd} 16702n 0 17001n 0 17002n {vdd} 20001n {vdd} 20002n 0)
vwant_mode_now0 want_mode_now0 0 pwl(0 0 551n 0 552n {vdd} 1651n {vdd} 1652n 0 3651n 0 3652n {vdd}
+ 10151n {vdd} 10152n 0 20001n 0 20002n {vdd} 20308n {vdd} 20309n 0)
vwant_mode_now1 want_mode_now1 0 pwl(0 0 1651n 0 1652n {vdd} 2751n {vdd} 2752n 0 10151n 0 10152n {vdd}
+ 16701n {vdd} 16702n 0)

.control
set num_threads=1
save v(vdd) v(clk) v(rstn) v(ena) v(enb) v(capture) v(mode_now0) v(mode_now1) v(want_ena) v(want_enb)
+ v(want_capture) v(want_mode_now0) v(want_mode_now1)
tran 0.5n 20.6u
let vh = v(vdd)[0] / 2

* EDGE DELAYS
* Bridges and the RTL's output delay put each output 0.1 to 1.5 ns after its
* cause. XSPICE's default delays would give more than 2 ns.
meas tran clk_edge when v(clk)=$&vh rise=12
meas tran enb_fall when v(enb)=$&vh fall=1
meas tran reset_assert when v(rstn)=$&vh fall=1 td=20300n
meas tran enb_reset when v(enb)=$&vh rise=1 td=20300n
let delay_clock = (enb_fall - clk_edge) * 1e9
let delay_reset = (enb_reset - reset_assert) * 1e9
echo sequencer_delay_clock_ns = $&delay_clock
echo sequencer_delay_reset_ns = $&delay_reset
let errors = (delay_clock lt 0.1) + (delay_clock gt 1.5) + (delay_reset lt 0.1) + (delay_reset gt 1.5)

* STROBES
* Every output is compared 5 ns and 45 ns after each rising CLK edge, on a
* 0.5 ns grid. Linearize starts a new plot, so the count is carried over in a variable.
set delay_errors = $&errors
linearize v(vdd) v(clk) v(ena) v(enb) v(capture) v(mode_now0) v(mode_now1) v(want_ena) v(want_enb)
+ v(want_capture) v(want_mode_now0) v(want_mode_now1)
let vh = v(vdd)[0] / 2
let errors = $delay_errors

* EXPECTED STROBES
* Every rising CLK edge of the run whose second strobe still falls inside it
* takes two strobes of five outputs.
let last = length(time) - 1
let before_last = last - 1
let high = v(clk) gt vh
let high_after = high[1,$&last]
let high_before = high[0,$&before_last]
let rises = high_after gt high_before
let rise_time = time[1,$&last]
let late = rise_time gt (time[$&last] - 45n)
let late_rises = rises * late
let edges = mean(rises) * length(rises) - mean(late_rises) * length(late_rises)
let expected = edges * 2 * 5
echo cosim_edges = $&edges

let checks = 0
let edge = 0
while edge lt edges
  foreach offset 10 90
    let index = 100 * edge + $offset
    let wrong = (abs(v(ena)[index] - v(want_ena)[index]) gt vh)
    let wrong = wrong + (abs(v(enb)[index] - v(want_enb)[index]) gt vh)
    let wrong = wrong + (abs(v(capture)[index] - v(want_capture)[index]) gt vh)
    let wrong = wrong + (abs(v(mode_now0)[index] - v(want_mode_now0)[index]) gt vh)
    let wrong = wrong + (abs(v(mode_now1)[index] - v(want_mode_now1)[index]) gt vh)
    if wrong gt 0
      let when = time[index] * 1e9
      echo mismatch at $&when ns
    end
    let errors = errors + wrong
    let checks = checks + 5
  end
  let edge = edge + 1
end
echo cosim_checks = $&checks
if checks lt expected
  let missing = expected - checks
  echo cosim checks $&checks fall short of the $&expected that the clock gives
  let errors = errors + missing
end
echo cosim_errors = $&errors
.endc
.end
