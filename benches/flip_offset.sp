flip switches offset: held output of path A against path B at a DC input
* Both inputs sit at VCM, so every held sample is the offset of its path. The OTA's own offset is
* common to both paths and drops out of the difference, which keeps the charge that S2 leaves on
* the top plates as it opens and the charge that S4 draws as it closes, path by path.
.include $ROOT/cells/sampler.spice
.include $ROOT/cells/bootstrap_switch.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/clockgen.spice
.include $ROOT/cells/trim_delay.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/cmfb.spice
.options klu reltol=1e-4

* SUPPLY, CLOCK AND RESET
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 20n 0.5n 0.5n 24.5n 50n)
Rclk clk_src clk 50
Vrst rstn_src 0 pwl(0 0 32n 0 32.5n {vdd})
Rrst rstn_src rstn 1k
Ven en 0 {vdd}

* COMMON MODE, INPUT AND LOADS
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100
Rinp vcm_src inp 100
Rinn vcm_src inn 100
CLP outp 0 1p
CLN outn 0 1p

* HOLD PATH AT CODE 16
XBIAS vbp vbcp vbcn vbn vcmi vbd vdd 0 bias
XCG clk rstn en en 0 0 0 0 vdd vbd pa pab pae ha hab pb pbb pbe hb hbb hr hrb rs phase vdd 0 clockgen
XSMP inp inn iap ian ibp ibn tap tan tbp tbn pa pab pb pbb vdd 0 sampler
XDUT iap ian ibp ibn tap tan tbp tbn vip vin outp outn vcmi pae pbe ha hab hb hbb rs vdd 0 flip_switches
XOTA vip vin outp outn cmfb vbp vbcp vbcn vbn vdd 0 ota
XCMFB outp outn vcm vbn cmfb ha hab hb hbb hr hrb rs vdd 0 cmfb

.control
set num_threads=1
save v(outp) v(outn) v(phase) v(vdd) v(ha) v(hb) v(tap) v(tan) v(iap) v(ian) v(tbp) v(tbn) v(ibp) v(ibn)
tran 20p 820n 0 100p
let vd = v(outp) - v(outn)
let vh = v(vdd)[0]/2
let across_a = (v(tap) - v(iap)) - (v(tan) - v(ian))
let across_b = (v(tbp) - v(ibp)) - (v(tbn) - v(ibn))

* HELD SAMPLES
* Eight holds from the ninth CLK edge after reset on, each read 45 ns into its hold, once VCMI has
* recovered from the first tracking phases. PHASE is read 10 ns into the hold, because it turns at
* the falling CLK edge to the path that samples next. The differential voltage across the
* capacitors as the hold phase reaches 0.25 V, before S4 conducts, is the part of the offset that
* S2 left.
let sum_a = 0
let sum_b = 0
let sampled_a = 0
let sampled_b = 0
let count_a = 0
let count_b = 0
let low_a = 1
let high_a = -1
foreach t 465n 515n 565n 615n 665n 715n 765n 815n
  let start = $t - 45n
  let select = $t - 35n
  meas tran held find vd at=$t
  meas tran phase_now find v(phase) at=$&select
  if phase_now gt vh
    meas tran hold_on when v(ha)=0.25 rise=1 from=$&start
    meas tran sampled find across_a at=$&hold_on
    let sum_a = sum_a + held
    let sampled_a = sampled_a + sampled
    let count_a = count_a + 1
    if held lt low_a
      let low_a = held
    end
    if held gt high_a
      let high_a = held
    end
  else
    meas tran hold_on when v(hb)=0.25 rise=1 from=$&start
    meas tran sampled find across_b at=$&hold_on
    let sum_b = sum_b + held
    let sampled_b = sampled_b + sampled
    let count_b = count_b + 1
  end
end
if count_a ne 4 or count_b ne 4
  echo "error: the holds do not alternate between the paths: $&count_a of path A, $&count_b of path B"
  quit 1
end

let offset_a_mv = 1000*sum_a/count_a
let offset_b_mv = 1000*sum_b/count_b
let flip_offset_mv = abs(offset_a_mv - offset_b_mv)
let s2_share_mv = 1000*(sampled_a/count_a - sampled_b/count_b)
let drift_a_mv = 1000*(high_a - low_a)
echo "offset_a_mv = $&offset_a_mv"
echo "offset_b_mv = $&offset_b_mv"
echo "flip_offset_mv = $&flip_offset_mv"
echo "s2_share_mv = $&s2_share_mv"
echo "drift_a_mv = $&drift_a_mv"
.endc
.end
