hold settling after a 1 V differential step between the paths
* The input steps by 1 V differential at every falling CLK edge, so each path holds the opposite
* full-scale level of the other and every hold starts with a 1 V step at the output.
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
Vinp inp_src 0 pulse({vcm-0.25} {vcm+0.25} 45n 0.5n 0.5n 49.5n 100n)
Vinn inn_src 0 pulse({vcm+0.25} {vcm-0.25} 45n 0.5n 0.5n 49.5n 100n)
Rinp inp_src inp 100
Rinn inn_src inn 100
Vlow low 0 0
Vt4 t4 0 {vdd}
CLP outp 0 1p
CLN outn 0 1p

XDUT vdd 0 clk vcm inp inn outp outn low low low low t4 rstn low low low phase capture outphase_hold

.control
set num_threads=1
save v(outp) v(outn) v(vdd) v(xdut.tap) v(xdut.tan) v(xdut.tbp) v(xdut.tbn) v(xdut.ha) v(xdut.hb) v(xdut.pae) v(xdut.pbe) v(xdut.vip) v(xdut.vin) v(xdut.vcmi)
tran 20p 720n 0 50p
let vd = v(outp) - v(outn)
* two holds late in the run, one of each path: edges 12 and 13 after reset
let settle_ns = 0
foreach tk 620n 670n
  let t0 = $tk
  let tend = t0 + 49.5n
  meas tran vfinal find vd at=$&tend
  let window = (time ge t0) * (time le tend)
  let outside = window * (abs(vd - vfinal) gt 1m)
  let ts_ns = (vecmax(time*outside) - t0)*1e9
  if ts_ns gt settle_ns
    let settle_ns = ts_ns
  end
end
meas tran vbefore find vd at=619n
meas tran vafter find vd at=669n
let step_size_v = abs(vafter - vbefore)
let late = time ge 420n
* top-plate switches: largest gate-to-channel voltage of S2 and S4 once the output common mode has settled
let s4a = vecmax(late*abs(v(xdut.ha) - v(xdut.tap)))
let s4b = vecmax(late*abs(v(xdut.ha) - v(xdut.tan)))
let s4c = vecmax(late*abs(v(xdut.hb) - v(xdut.tbp)))
let s4d = vecmax(late*abs(v(xdut.hb) - v(xdut.tbn)))
let s2a = vecmax(late*abs(v(xdut.pae) - v(xdut.tap)))
let s2b = vecmax(late*abs(v(xdut.pbe) - v(xdut.tbp)))
let switch_oxide_max_v = 0
foreach name s4a s4b s4c s4d s2a s2b
  let this = $name
  if this gt switch_oxide_max_v
    let switch_oxide_max_v = this
  end
end
echo "settle_ns = $&settle_ns"
echo "step_size_v = $&step_size_v"
echo "switch_oxide_max_v = $&switch_oxide_max_v"
.endc
.end
