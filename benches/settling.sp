hold settling after a 1 V differential step between the paths
* The input changes by 1 V differential 5 ns after a rising CLK edge, once the sampling path has
* opened, so the step's own feedthrough to the holding path, through the drawn sampler's input
* and plate wiring, falls inside the step response it belongs to. The last two holds (CLK edges
* 12 and 13 after reset) each start with a 1 V step at the output and set the settling time.
* Before them the input stays at one level for three samples, once at -0.5 V for path B and
* once at +0.5 V for path A, so that each path holds the same level once after a step and once
* after a steady input (step memory).
.include $ROOT/cells/sequencer_cosim.spice
.include $ROOT/cells/wires.spice
.include $ROOT/cells/outphase_hold.spice

Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 20n 0.5n 0.5n 24.5n 50n)
Rclk clk_src clk 50
Vrst rstn_src 0 pwl(0 0 32n 0 32.5n {vdd})
Rrst rstn_src rstn 1k
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100
* INPUT
* Levels sampled at CLK edges 1 to 14, in volts of differential input:
* +0.5 -0.5 +0.5 -0.5 +0.5 -0.5 -0.5 -0.5 +0.5 +0.5 +0.5 -0.5 +0.5 -0.5
Vinp inp_src 0 pwl(0 {vcm-0.25} 25n {vcm-0.25} 25.5n {vcm+0.25} 75n {vcm+0.25}
+ 75.5n {vcm-0.25} 125n {vcm-0.25} 125.5n {vcm+0.25} 175n {vcm+0.25}
+ 175.5n {vcm-0.25} 225n {vcm-0.25} 225.5n {vcm+0.25} 275n {vcm+0.25}
+ 275.5n {vcm-0.25} 425n {vcm-0.25} 425.5n {vcm+0.25} 575n {vcm+0.25}
+ 575.5n {vcm-0.25} 625n {vcm-0.25} 625.5n {vcm+0.25} 675n {vcm+0.25}
+ 675.5n {vcm-0.25})
Vinn inn_src 0 pwl(0 {vcm+0.25} 25n {vcm+0.25} 25.5n {vcm-0.25} 75n {vcm-0.25}
+ 75.5n {vcm+0.25} 125n {vcm+0.25} 125.5n {vcm-0.25} 175n {vcm-0.25}
+ 175.5n {vcm+0.25} 225n {vcm+0.25} 225.5n {vcm-0.25} 275n {vcm-0.25}
+ 275.5n {vcm+0.25} 425n {vcm+0.25} 425.5n {vcm-0.25} 575n {vcm-0.25}
+ 575.5n {vcm+0.25} 625n {vcm+0.25} 625.5n {vcm-0.25} 675n {vcm-0.25}
+ 675.5n {vcm+0.25})
Rinp inp_src inp 100
Rinn inn_src inn 100
Vlow low 0 0
Vt4 t4 0 {vdd}
CLP outp 0 1p
CLN outn 0 1p

XDUT vdd 0 clk vcm inp inn outp outn low low low low t4 rstn low low low phase capture outphase_hold

* S1 AND S3 GATE PROBES
* signoff renames the inner nets of a drawn cell only where the deck instantiates that cell
* itself, and here the sampler and the flip switches sit inside the top level. Each boosted
* gate is therefore read under
* both names, the schematic's (xs1ap.g) and the extracted one's (xs1ap_g). The name that does
* not exist becomes a node held at 0 V by its 1 TOhm probe, and the control block checks that
* the sum of the two rose at least 0.5 V above the switch's driven side.
RPSAP xdut.xsmp.xs1ap.g 0 1e12 noisy=0
RPEAP xdut.xsmp.xs1ap_g 0 1e12 noisy=0
RPSAN xdut.xsmp.xs1an.g 0 1e12 noisy=0
RPEAN xdut.xsmp.xs1an_g 0 1e12 noisy=0
RPSBP xdut.xsmp.xs1bp.g 0 1e12 noisy=0
RPEBP xdut.xsmp.xs1bp_g 0 1e12 noisy=0
RPSBN xdut.xsmp.xs1bn.g 0 1e12 noisy=0
RPEBN xdut.xsmp.xs1bn_g 0 1e12 noisy=0
RPSAP3 xdut.xflip.xs3ap.g 0 1e12 noisy=0
RPEAP3 xdut.xflip.xs3ap_g 0 1e12 noisy=0
RPSAN3 xdut.xflip.xs3an.g 0 1e12 noisy=0
RPEAN3 xdut.xflip.xs3an_g 0 1e12 noisy=0
RPSBP3 xdut.xflip.xs3bp.g 0 1e12 noisy=0
RPEBP3 xdut.xflip.xs3bp_g 0 1e12 noisy=0
RPSBN3 xdut.xflip.xs3bn.g 0 1e12 noisy=0
RPEBN3 xdut.xflip.xs3bn_g 0 1e12 noisy=0

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(vdd) v(vcm) v(xdut.vip) v(xdut.vin) v(xdut.vcmi)
save v(xdut.tap) v(xdut.tan) v(xdut.tbp) v(xdut.tbn) v(xdut.iap) v(xdut.ian) v(xdut.ibp) v(xdut.ibn)
save v(xdut.ha) v(xdut.hb) v(xdut.pae) v(xdut.pbe) v(xdut.hr) v(clk)
save v(xdut.xsmp.xs1ap.g) v(xdut.xsmp.xs1an.g) v(xdut.xsmp.xs1bp.g) v(xdut.xsmp.xs1bn.g)
save v(xdut.xsmp.xs1ap_g) v(xdut.xsmp.xs1an_g) v(xdut.xsmp.xs1bp_g) v(xdut.xsmp.xs1bn_g)
save v(xdut.xflip.xs3ap.g) v(xdut.xflip.xs3an.g) v(xdut.xflip.xs3bp.g) v(xdut.xflip.xs3bn.g)
save v(xdut.xflip.xs3ap_g) v(xdut.xflip.xs3an_g) v(xdut.xflip.xs3bp_g) v(xdut.xflip.xs3bn_g)
tran 20p 720n 0 50p
let vd = v(outp) - v(outn)
let vh = v(vdd)[0]/2

* HOLD SETTLING
* Two holds late in the run, one of each path: CLK edges 12 and 13 after reset. Each is timed
* from its CLK edge and from the rise of its own hold phase. An output that never leaves the
* 1 mV band fails, as does a step short of 0.95 V.
meas tran vbefore find vd at=619n
meas tran vafter find vd at=669n
let step_size_v = abs(vafter - vbefore)
echo "step_size_v = $&step_size_v"
if step_size_v lt 0.95
  echo "error: the output step is $&step_size_v V, short of the 1 V step"
  quit 1
end
let settle_ns = 0
let settle_from_hold_ns = 0
let worst_edge = 620n
let worst_hold_a = 1
foreach tk 620n 670n
  let t0 = $tk
  let tend = t0 + 49.5n
  let tprobe = t0 + 5n
  meas tran vfinal find vd at=$&tend
  meas tran ha_probe find v(xdut.ha) at=$&tprobe
  if ha_probe gt vh
    meas tran thold when v(xdut.ha)=$&vh rise=1 from=$&t0
  else
    meas tran thold when v(xdut.hb)=$&vh rise=1 from=$&t0
  end
  meas tran tstart when v(xdut.hr)=$&vh rise=1 from=$&t0
  meas tran tstop when v(xdut.hr)=$&vh fall=1 from=$&tstart
  let reset_ns = (tstop - tstart)*1e9
  let hold_delay_ns = (thold - t0)*1e9
  echo "reset_ns = $&reset_ns"
  echo "hold_delay_ns = $&hold_delay_ns"
  let window = (time ge t0) * (time le tend)
  let outside = window * (abs(vd - vfinal) gt 1m)
  let last_outside = vecmax(time*outside)
  if last_outside lt t0
    echo "error: the output never left the 1 mV band after the edge at $tk"
    quit 1
  end
  let ts_ns = (last_outside - t0)*1e9
  let th_ns = (last_outside - thold)*1e9
  if ts_ns gt settle_ns
    let settle_ns = ts_ns
    let worst_edge = t0
    let worst_hold_a = ha_probe gt vh
  end
  if th_ns gt settle_from_hold_ns
    let settle_from_hold_ns = th_ns
  end
end
echo "settle_ns = $&settle_ns"
echo "settle_from_hold_ns = $&settle_from_hold_ns"

* HELD VALUES
* The differential output and its common mode less VCM at the end of the holds of CLK edges 1
* to 13, written to held.dat for the step memory and the common mode after reset. Each value is
* set to 0 before its measure, so a measure that fails leaves a level that the post script
* rejects.
let vcm_error = (v(outp) + v(outn))/2 - v(vcm)
let held = vector(13)*0
let held_path_a = vector(13)*0
let held_cm = vector(13)*0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13
  let tend = 20n + 50n*$k + 49.5n
  let tprobe = 20n + 50n*$k + 10n
  let held_$k = 0
  let held_cm_$k = 0
  let held_ha_$k = 0
  meas tran held_$k find vd at=$&tend
  meas tran held_cm_$k find vcm_error at=$&tend
  meas tran held_ha_$k find v(xdut.ha) at=$&tprobe
  let index = $k - 1
  let held[index] = held_$k
  let held_cm[index] = held_cm_$k
  let held_path_a[index] = held_ha_$k gt vh
end
set run_plot = $curplot
setplot new
let edge = vector(13) + 1
let held = {$run_plot}.held
let path_a = {$run_plot}.held_path_a
let cm_error = {$run_plot}.held_cm
setscale edge
set wr_singlescale
set wr_vecnames
wrdata held.dat held path_a cm_error
setplot $run_plot

* OXIDE STRESS FROM RESET RELEASE
* Top-plate switches S2 and S4, then the bootstrapped S1 and S3, gate to each channel terminal
let run = time ge 32.5n
let switch_oxide_max_v = 0
let s4_ap = vecmax(run*abs(v(xdut.ha) - v(xdut.tap)))
let s4_ap_input = vecmax(run*abs(v(xdut.ha) - v(xdut.vin)))
let s2_ap = vecmax(run*abs(v(xdut.pae) - v(xdut.tap)))
let s4_an = vecmax(run*abs(v(xdut.ha) - v(xdut.tan)))
let s4_an_input = vecmax(run*abs(v(xdut.ha) - v(xdut.vip)))
let s2_an = vecmax(run*abs(v(xdut.pae) - v(xdut.tan)))
let s2_a_vcmi = vecmax(run*abs(v(xdut.pae) - v(xdut.vcmi)))
let s4_bp = vecmax(run*abs(v(xdut.hb) - v(xdut.tbp)))
let s4_bp_input = vecmax(run*abs(v(xdut.hb) - v(xdut.vin)))
let s2_bp = vecmax(run*abs(v(xdut.pbe) - v(xdut.tbp)))
let s4_bn = vecmax(run*abs(v(xdut.hb) - v(xdut.tbn)))
let s4_bn_input = vecmax(run*abs(v(xdut.hb) - v(xdut.vip)))
let s2_bn = vecmax(run*abs(v(xdut.pbe) - v(xdut.tbn)))
let s2_b_vcmi = vecmax(run*abs(v(xdut.pbe) - v(xdut.vcmi)))
foreach value s4_ap s4_ap_input s2_ap s4_an s4_an_input s2_an s2_a_vcmi s4_bp s4_bp_input s2_bp s4_bn s4_bn_input s2_bn s2_b_vcmi
  if $value gt switch_oxide_max_v
    let switch_oxide_max_v = $value
  end
end
let s1_oxide_max_v = 0
let s3_oxide_max_v = 0
let gate = v(xdut.xsmp.xs1ap.g) + v(xdut.xsmp.xs1ap_g)
if vecmax(gate - v(inp)) lt 0.5
  echo "error: the gate of S1 ap was not found or never boosted"
  quit 1
end
let s1_ap = vecmax(run*abs(gate - v(inp)))
let s1_ap_plate = vecmax(run*abs(gate - v(xdut.iap)))
let gate = v(xdut.xflip.xs3ap.g) + v(xdut.xflip.xs3ap_g)
if vecmax(gate - v(outp)) lt 0.5
  echo "error: the gate of S3 ap was not found or never boosted"
  quit 1
end
let s3_ap = vecmax(run*abs(gate - v(outp)))
let s3_ap_plate = vecmax(run*abs(gate - v(xdut.iap)))
let gate = v(xdut.xsmp.xs1an.g) + v(xdut.xsmp.xs1an_g)
if vecmax(gate - v(inn)) lt 0.5
  echo "error: the gate of S1 an was not found or never boosted"
  quit 1
end
let s1_an = vecmax(run*abs(gate - v(inn)))
let s1_an_plate = vecmax(run*abs(gate - v(xdut.ian)))
let gate = v(xdut.xflip.xs3an.g) + v(xdut.xflip.xs3an_g)
if vecmax(gate - v(outn)) lt 0.5
  echo "error: the gate of S3 an was not found or never boosted"
  quit 1
end
let s3_an = vecmax(run*abs(gate - v(outn)))
let s3_an_plate = vecmax(run*abs(gate - v(xdut.ian)))
let gate = v(xdut.xsmp.xs1bp.g) + v(xdut.xsmp.xs1bp_g)
if vecmax(gate - v(inp)) lt 0.5
  echo "error: the gate of S1 bp was not found or never boosted"
  quit 1
end
let s1_bp = vecmax(run*abs(gate - v(inp)))
let s1_bp_plate = vecmax(run*abs(gate - v(xdut.ibp)))
let gate = v(xdut.xflip.xs3bp.g) + v(xdut.xflip.xs3bp_g)
if vecmax(gate - v(outp)) lt 0.5
  echo "error: the gate of S3 bp was not found or never boosted"
  quit 1
end
let s3_bp = vecmax(run*abs(gate - v(outp)))
let s3_bp_plate = vecmax(run*abs(gate - v(xdut.ibp)))
let gate = v(xdut.xsmp.xs1bn.g) + v(xdut.xsmp.xs1bn_g)
if vecmax(gate - v(inn)) lt 0.5
  echo "error: the gate of S1 bn was not found or never boosted"
  quit 1
end
let s1_bn = vecmax(run*abs(gate - v(inn)))
let s1_bn_plate = vecmax(run*abs(gate - v(xdut.ibn)))
let gate = v(xdut.xflip.xs3bn.g) + v(xdut.xflip.xs3bn_g)
if vecmax(gate - v(outn)) lt 0.5
  echo "error: the gate of S3 bn was not found or never boosted"
  quit 1
end
let s3_bn = vecmax(run*abs(gate - v(outn)))
let s3_bn_plate = vecmax(run*abs(gate - v(xdut.ibn)))
foreach value s1_ap s1_ap_plate s1_an s1_an_plate s1_bp s1_bp_plate s1_bn s1_bn_plate
  if $value gt s1_oxide_max_v
    let s1_oxide_max_v = $value
  end
end
foreach value s3_ap s3_ap_plate s3_an s3_an_plate s3_bp s3_bp_plate s3_bn s3_bn_plate
  if $value gt s3_oxide_max_v
    let s3_oxide_max_v = $value
  end
end
let boost_oxide_max_v = s1_oxide_max_v
if s3_oxide_max_v gt boost_oxide_max_v
  let boost_oxide_max_v = s3_oxide_max_v
end
echo "switch_oxide_max_v = $&switch_oxide_max_v"
echo "s1_oxide_max_v = $&s1_oxide_max_v"
echo "s3_oxide_max_v = $&s3_oxide_max_v"
echo "boost_oxide_max_v = $&boost_oxide_max_v"

* SETTLING WAVEFORM
* The hold that sets settle_ns, from 2 ns before its CLK edge, with time counted from that edge.
* It is written from a plot of its own, because wrdata needs every vector on the plot's scale.
let t0 = worst_edge
let tend = t0 + 49.5n
let first = mean(time lt (t0 - 2n))*length(time)
let last = mean(time le tend)*length(time) - 1
let window_time = time[first,last] - t0
let window_vd = vd[first,last]
let window_clk = v(clk)[first,last]
if worst_hold_a
  let window_hold = v(xdut.ha)[first,last]
else
  let window_hold = v(xdut.hb)[first,last]
end
set run_plot = $curplot
setplot new
let time = {$run_plot}.window_time
let vd = {$run_plot}.window_vd
let clk = {$run_plot}.window_clk
let hold = {$run_plot}.window_hold
setscale time
set wr_singlescale
set wr_vecnames
wrdata settling_wave.dat vd clk hold
setplot $run_plot
.endc
.end
