sampler tracking skew: delay of path A against path B while both track a 9 MHz input
* Both S1 switches of each path stay closed after one precharge, and the top plates sit on VCMI
* through S2, as in the tracking phase. The skew is read between the bottom-plate voltages of the
* two paths at every zero crossing of the differential signal.
.include $ROOT/cells/flip_switches.spice
.include $ROOT/cells/bootstrap_switch.spice
.include $ROOT/cells/bias.spice
.options reltol=1e-5 vntol=1e-7 abstol=1e-14

* SUPPLY AND INPUT
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vinp src_p 0 sin({vcm} 0.25 9.0625meg 0 0 0)
Vinn src_n 0 sin({vcm} 0.25 9.0625meg 0 0 180)
Rinp src_p inp 100
Rinn src_n inn 100

* PHASES: precharge until 20 ns, then both paths track
Vtrack track_src 0 pulse(0 {vdd} 20n 0.5n 0.5n 10u 20u)
Vtrackb trackb_src 0 pulse({vdd} 0 20n 0.5n 0.5n 10u 20u)
Rpa track_src pa 50
Rpb track_src pb 50
Rpab trackb_src pab 50
Rpbb trackb_src pbb 50
Vtop top_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 10u 20u)
Rpae top_src pae 50
Rpbe top_src pbe 50
Vhold hold_src 0 0
Rha hold_src ha 50
Rhb hold_src hb 50
Vholdb holdb_src 0 {vdd}
Rhab holdb_src hab 50
Rhbb holdb_src hbb 50

* OTA STAND-IN: its inputs and outputs held at their idle levels
Vota_in ota_in 0 0.45
Rvip ota_in vip 10k
Rvin ota_in vin 10k
Vota_out ota_out 0 {vcm}
Routp ota_out outp 1k
Routn ota_out outn 1k

XDUT inp inn iap ian ibp ibn tap tan tbp tbn pa pab pb pbb vdd 0 sampler
XFLIP iap ian ibp ibn tap tan tbp tbn vip vin outp outn vcmi pae pbe ha hab hb hbb 0 vdd 0 flip_switches
XBIAS vbp vbcp vbcn vbn vcmi vbd vdd 0 bias

.control
set num_threads=1
save v(inp) v(inn) v(iap) v(ian) v(ibp) v(ibn) v(vcmi)
tran 5p 720n 0 5p

let track_a = v(iap) - v(ian)
let track_b = v(ibp) - v(ibn)
let input = v(inp) - v(inn)

* tracked signal present on both paths
let swing_a = 0
let swing_b = 0
meas tran swing_a pp track_a from=300n to=720n
meas tran swing_b pp track_b from=300n to=720n
if swing_a lt 0.8 or swing_b lt 0.8
  echo "tracked signal missing or flat: swing_a = $&swing_a, swing_b = $&swing_b"
  quit 1
end

* delays from the sampler's input pins and the skew between the paths, eight crossings after 300 ns
* The count starts late because the bottom plates float until 20 ns and may cross zero on the way in.
let track_skew_ps = 0
let skew_sum = 0
let delay_a_sum = 0
let delay_b_sum = 0
let n = 0
foreach k 1 2 3 4 5 6 7 8
  meas tran skew_$k trig track_b val=0 td=300n cross=$k targ track_a val=0 td=300n cross=$k
  meas tran delay_a_$k trig input val=0 td=300n cross=$k targ track_a val=0 td=300n cross=$k
  meas tran delay_b_$k trig input val=0 td=300n cross=$k targ track_b val=0 td=300n cross=$k
  let skew = skew_$k * 1e12
  let skew_sum = skew_sum + skew
  let delay_a_sum = delay_a_sum + delay_a_$k * 1e12
  let delay_b_sum = delay_b_sum + delay_b_$k * 1e12
  let n = n + 1
  if abs(skew) gt track_skew_ps
    let track_skew_ps = abs(skew)
  end
end
let skew_mean_ps = skew_sum / n
let delay_a_ps = delay_a_sum / n
let delay_b_ps = delay_b_sum / n
echo "track_skew_ps = $&track_skew_ps"
echo "skew_mean_ps = $&skew_mean_ps"
echo "delay_a_ps = $&delay_a_ps"
echo "delay_b_ps = $&delay_b_ps"
echo "swing_a_v = $&swing_a"
.endc
.end
