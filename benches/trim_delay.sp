trim delay alone: delay of the path B cell against the path A cell over all 32 codes
* The front end of the clock generator drives both cells: its input buffer, the divider and the
* strobe gates, with VBD from the bias block, and each cell drives its token-latch input. The
* paths take turns as in the clock generator, so A's strobe never lands on B's. The code pins
* count up once per B sample: code c is in place from 150 + 100c ns, and B samples with it at
* 220 + 100c ns, 50 ns after A's sample at code 16.
.include $ROOT/cells/clockgen.spice

Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 20n 0.5n 0.5n 24.5n 50n)
Rclk clk_src clk 50
Vrst rstn_src 0 pwl(0 0 32n 0 32.5n {vdd})
Rrst rstn_src rstn 1k
Vt0 t0 0 pulse(0 {vdd} 250n 0.2n 0.2n 99.8n 200n)
Vt1 t1 0 pulse(0 {vdd} 350n 0.2n 0.2n 199.8n 400n)
Vt2 t2 0 pulse(0 {vdd} 550n 0.2n 0.2n 399.8n 800n)
Vt3 t3 0 pulse(0 {vdd} 950n 0.2n 0.2n 799.8n 1600n)
Vt4 t4 0 pulse(0 {vdd} 1750n 0.2n 0.2n 1599.8n 3200n)

XBIAS vbp vbcp vbcn vbn vcmi vbd vdd 0 bias

* CLOCK BUFFER, DIVIDER AND ENABLE FLIP-FLOPS
XCK1 clk ckn vdd 0 cg_inv wn=1 wp=2
XCK2 ckn cki vdd 0 cg_inv wn=2 wp=4
XDIV selb cki rstn sela selb vdd 0 cg_dffn
XSA sela sa vdd 0 cg_inv
XSA2 sa sab vdd 0 cg_inv
XSB selb sb vdd 0 cg_inv
XSB2 sb sbb vdd 0 cg_inv
XPH1 sela phb vdd 0 cg_inv
XENA vdd cki rstn ena enab vdd 0 cg_dffn
XENB vdd cki rstn enb enbb vdd 0 cg_dffn

* STROBES AND DELAY CELLS
XKA cki sab ka vdd 0 cg_nand2
XKB cki sbb kb vdd 0 cg_nand2
XDA ka ra 0 0 0 0 vdd vbd vdd 0 trim_delay
XDB kb rb t0 t1 t2 t3 t4 vbd vdd 0 trim_delay

* TOKEN LATCH
XTA ra tb vdd ta vdd 0 cg_nand3
XTB rb ta rstn tb vdd 0 cg_nand3

.control
set num_threads=1
save v(ra) v(rb) v(vdd)
option trtol=1 reltol=1e-5
tran 20p 3340n 0 100p
let vh = v(vdd)[0]/2
let skew = vector(32)
let c = 0
while c < 32
* B's strobe also fires at the edge inside reset, so its count runs one ahead of A's
  let n = c + 2
  let nb = c + 3
  meas tran tab trig v(ra) val=$&vh fall=$&n targ v(rb) val=$&vh fall=$&nb
  let skew[c] = (tab - 50n)*1e12
  let c = c + 1
end
let delay_range_minus_ps = skew[16] - skew[0]
let delay_range_plus_ps = skew[31] - skew[16]
let delay_step_max_ps = -1e9
let delay_step_min_ps = 1e9
let c = 1
while c < 32
  let step = skew[c] - skew[c-1]
  if step gt delay_step_max_ps
    let delay_step_max_ps = step
  end
  if step lt delay_step_min_ps
    let delay_step_min_ps = step
  end
  let c = c + 1
end
let delay_mid_ps = skew[16]
echo "delay_mid_ps = $&delay_mid_ps"
echo "delay_range_minus_ps = $&delay_range_minus_ps"
echo "delay_range_plus_ps = $&delay_range_plus_ps"
echo "delay_step_max_ps = $&delay_step_max_ps"
echo "delay_step_min_ps = $&delay_step_min_ps"

* SKEW TABLE
* same file and layout as the trim deck's table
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
