skew trim: sampling-instant difference of path B against path A over all 32 codes
* The clock generator drives its real loads: the flip switches, the sampler, the CMFB's clock
* inputs and the estimated phase-line wires. The sampling instant of a path is the falling edge
* of its early track phase at the top-plate switch gates. The code pins count up once per B
* sample in one transient, so the operating point is solved once: code c is in place from
* 150 + 100c ns, and B samples with it at 220 + 100c ns, 50 ns after A's sample at code 16.
.include $ROOT/cells/wires.spice

Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 20n 0.5n 0.5n 24.5n 50n)
Rclk clk_src clk 50
Vrst rstn_src 0 pwl(0 0 32n 0 32.5n {vdd})
Rrst rstn_src rstn 1k
Ven en 0 {vdd}
Vt0 t0 0 pulse(0 {vdd} 250n 0.2n 0.2n 99.8n 200n)
Vt1 t1 0 pulse(0 {vdd} 350n 0.2n 0.2n 199.8n 400n)
Vt2 t2 0 pulse(0 {vdd} 550n 0.2n 0.2n 399.8n 800n)
Vt3 t3 0 pulse(0 {vdd} 950n 0.2n 0.2n 799.8n 1600n)
Vt4 t4 0 pulse(0 {vdd} 1750n 0.2n 0.2n 1599.8n 3200n)
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100

XBIAS vbp vbcp vbcn vbn vcmi vbd vdd 0 bias
XCG clk rstn en en t0 t1 t2 t3 t4 vbd pa pab pae ha hab pb pbb pbe hb hbb hr hrb rs phase vdd 0 clockgen
XSMP vcm vcm iap ian ibp ibn tap tan tbp tbn pa pab pb pbb vdd 0 sampler
XFLIP iap ian ibp ibn tap tan tbp tbn vcmi vcmi vcm vcm vcmi pae pbe ha hab hb hbb rs vdd 0 flip_switches
XCMFB vcm vcm vcm vbn cmfb ha hab hb hbb hr hrb rs vdd 0 cmfb
XWCG pa pab pae ha hab pb pbb pbe hb hbb hr hrb 0 wires_clockgen

.control
set num_threads=1
save v(pae) v(pbe) v(vdd)
* Tight reltol, because at the default the fixed path-A delay moves by up to 6 ps from cycle to
* cycle at ss_cold, which is as large as one trim step.
option trtol=1 reltol=1e-5
tran 20p 3340n 0 100p
let vh = v(vdd)[0]/2
let skew = vector(32)
let c = 0
while c < 32
  let n = c + 2
* A measure is kept to seven digits, so each skew is taken as one 50 ns interval rather than
* as two instants, which past 1 us would be rounded to whole picoseconds.
  meas tran tab trig v(pae) val=$&vh fall=$&n targ v(pbe) val=$&vh fall=$&n
  let skew[c] = (tab - 50n)*1e12
  let c = c + 1
end
let range_minus_ps = skew[16] - skew[0]
let range_plus_ps = skew[31] - skew[16]
let step_max_ps = -1e9
let step_min_ps = 1e9
let c = 1
while c < 32
  let step = skew[c] - skew[c-1]
  if step gt step_max_ps
    let step_max_ps = step
  end
  if step lt step_min_ps
    let step_min_ps = step
  end
  let c = c + 1
end
let skew_mid_ps = skew[16]
echo "skew_mid_ps = $&skew_mid_ps"
echo "range_minus_ps = $&range_minus_ps"
echo "range_plus_ps = $&range_plus_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"

* SKEW TABLE
* The table is written from a plot of its own, whose scale is the code, because wrdata needs
* every vector on the scale of the plot it writes from.
set run_plot = $curplot
setplot new
let code = vector(32)
let skew_ps = {$run_plot}.skew
setscale code
set wr_singlescale
set wr_vecnames
wrdata trim_skew.dat skew_ps
setplot $run_plot
.endc
.end
