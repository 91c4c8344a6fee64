bootstrapped switch: on-resistance, boost and oxide stress over a full-scale 9 MHz input
* The switch tracks one side of a 1 Vpp differential input into a 1 pF MIM load and
* opens and closes at 10 MHz, as S1 of one path does.

Vdd vdd 0 {vdd}
Vsrc src 0 sin({vcm} 0.25 9.0625meg 0 0 0)
Rsrc src in 100
Vtrack trk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
Rtrack trk_src track 50
Vtrackb trkb_src 0 pulse({vdd} 0 10n 0.5n 0.5n 49.5n 100n)
Rtrackb trkb_src trackb 50
XDUT in out track trackb vdd 0 bootstrap_switch
XCL out 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* resistance probe: a second switch on the same clock passes about 100 uA at the highest input level
Vhi hi 0 {vcm+0.25}
XRON hi rp track trackb vdd 0 bootstrap_switch
Rprobe rp 0 10k

.control
set num_threads=1
save v(in) v(out) v(track) v(trackb) v(xdut.g) v(xdut.bt) v(xdut.bb) v(xdut.y) v(xdut.noff) v(vdd) v(hi) v(rp) v(xron.g)
tran 20p 600n 0 50p
let vd = v(vdd)[0]
let win = time > 200n
* oxide of each device: largest gate-to-terminal voltage over the run
let ox_sw = vecmax(abs(v(xdut.g)-v(in)))
let ox_sw2 = vecmax(abs(v(xdut.g)-v(out)))
let ox_top = vecmax(abs(v(xdut.g)-v(vdd)))
let ox_top2 = vecmax(abs(v(xdut.g)-v(xdut.bt)))
let ox_in = vecmax(abs(v(xdut.g)-v(xdut.bb)))
let ox_pass = vecmax(abs(v(xdut.y)-v(xdut.bt)))
let ox_pass2 = vecmax(abs(v(xdut.y)-v(xdut.g)))
let ox_up = vecmax(abs(v(track)-v(xdut.y)))
let ox_offc = vecmax(abs(v(vdd)-v(xdut.g)))
let ox_bot = vecmax(abs(v(trackb)-v(xdut.bb)))
let oxide_max_v = 0
if ox_sw gt oxide_max_v
  let oxide_max_v = ox_sw
end
if ox_sw2 gt oxide_max_v
  let oxide_max_v = ox_sw2
end
if ox_top gt oxide_max_v
  let oxide_max_v = ox_top
end
if ox_top2 gt oxide_max_v
  let oxide_max_v = ox_top2
end
if ox_in gt oxide_max_v
  let oxide_max_v = ox_in
end
if ox_pass gt oxide_max_v
  let oxide_max_v = ox_pass
end
if ox_pass2 gt oxide_max_v
  let oxide_max_v = ox_pass2
end
if ox_up gt oxide_max_v
  let oxide_max_v = ox_up
end
if ox_offc gt oxide_max_v
  let oxide_max_v = ox_offc
end
if ox_bot gt oxide_max_v
  let oxide_max_v = ox_bot
end
* smallest boost near the end of three track phases at different input levels
let boost_v = 10
foreach at 149n 349n 549n
  meas tran g_at find v(xdut.g) at=$at
  meas tran in_at find v(in) at=$at
  if g_at - in_at lt boost_v
    let boost_v = g_at - in_at
  end
end
* probe resistance just before the switch opens
meas tran vhi_t find v(hi) at=549n
meas tran vrp_t find v(rp) at=549n
let ron_ohm = (vhi_t - vrp_t)/(vrp_t/10k)
* tracking error just before the switch opens
meas tran vin_t find v(in) at=549n
meas tran vout_t find v(out) at=549n
let track_error_mv = 1000*abs(vin_t - vout_t)
echo "oxide_max_v = $&oxide_max_v"
echo "boost_v = $&boost_v"
echo "ron_ohm = $&ron_ohm"
echo "track_error_mv = $&track_error_mv"
.endc
.end
