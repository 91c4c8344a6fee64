Bias start-up after a supply ramp, with the OTA and CMFB as load

* SUPPLY AND REFERENCES
* VCM and the clocks follow the ramping supply, as the clock generator's would
VDD vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
BVCM vcm_src 0 v=v(vdd)*{vcm}/{vdd}
RCM vcm_src vcm 100
VHAN han 0 pulse(1 0 49.5n 0.5n 0.5n 50n 100n)
VHBN hbn 0 pulse(0 1 50.1n 0.5n 0.5n 48.8n 100n)
BHA ha_src 0 v=v(vdd)*v(han)
RHA ha_src ha 50
BHAB hab_src 0 v=v(vdd)*(1 - v(han))
RHAB hab_src hab 50
BHB hb_src 0 v=v(vdd)*v(hbn)
RHB hb_src hb 50
BHBB hbb_src 0 v=v(vdd)*(1 - v(hbn))
RHBB hbb_src hbb 50

* CORE
XBIAS vbp vbcp vbcn vbn vcmi vbd vdd 0 bias
XOTA vcmi vcmi outp outn cmfb vbp vbcp vbcn vbn vdd 0 ota
XCMFB outp outn vcm vbn cmfb ha hab hb hbb 0 vdd 0 vdd 0 cmfb
CLP outp 0 1p
CLN outn 0 1p

* REFERENCE SETTLING
* An RC of 0.5 us on the same ramp checks the settling arithmetic on every run. After a ramp
* of Tr its error is tau/Tr (1 - exp(-Tr/tau)) exp(-t/tau) of the final value.
RREF vdd rc 50k
CREF rc 0 10p

.tran 1n {ramp_us*1u + 10u} 0 5n uic

.control
set num_threads=1
save v(rc) v(vdd) v(vbp) v(vbn) v(vcm) v(outp) v(outn) @m.xota.xtail.msky130_fd_pr__pfet_01v8_lvt[id]
run

* RAMP END AND FINAL CURRENT
let itail = abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8_lvt[id])
let vfinal = v(vdd)[length(v(vdd)) - 1]
let tend = time[length(time) - 1]
let tlast = tend - 1u
meas tran t_ramp when v(vdd)=vfinal*0.9999 rise=1
meas tran i_final avg itail from=$&tlast to=$&tend
let band = abs(itail - i_final)/i_final
meas tran t_settled when band=0.01 cross=last
if i_final lt 100u
  echo "error: the OTA tail did not start"
  quit 1
end
let startup_us = 1e6*(t_settled - t_ramp)
if startup_us lt 0
  let startup_us = 0
end
let ramp_seen_us = 1e6*t_ramp
meas tran rc_final avg v(rc) from=$&tlast to=$&tend
let rc_band = abs(v(rc) - rc_final)/rc_final
meas tran rc_settled when rc_band=0.01 cross=last
let ref_us = 1e6*(rc_settled - t_ramp)
if ref_us lt 0
  let ref_us = 0
end
let ref_arg = 100*0.5u/t_ramp*(1 - exp(-t_ramp/0.5u))
let ref_expected_us = 0
if ref_arg gt 1
  let ref_expected_us = 0.5*ln(ref_arg)
end
echo "ref_us = $&ref_us"
echo "ref_expected_us = $&ref_expected_us"
if abs(ref_us - ref_expected_us) gt 0.03*ref_expected_us + 0.02
  echo "error: the reference settling time is off"
  quit 1
end
let tail_final_ua = 1e6*i_final
meas tran vcm_final avg v(vcm) from=$&tlast to=$&tend
meas tran cm_final avg v(outp) from=$&tlast to=$&tend
meas tran cn_final avg v(outn) from=$&tlast to=$&tend
let out_cm_error_mv = 1000*((cm_final + cn_final)/2 - vcm_final)
echo "ramp_seen_us = $&ramp_seen_us"
echo "tail_final_ua = $&tail_final_ua"
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "startup_us = $&startup_us"
.endc
.end
