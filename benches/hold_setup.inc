* Hold configuration shared by the loop and noise decks: path A holds on the OTA, path B tracks.
* The deck that includes it supplies the OTA instance, the input sources INP_SRC and INN_SRC, and
* its own analyses after the operating-point check at the end of this file.

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VCMS vcm_src 0 {vcm}
RCM vcm_src vcm 100
RINP inp_src inp 100
RINN inn_src inn 100

* CORE
XBIAS vbp vbcp vbcn vbn vcmi vbd vdd 0 bias
XCMFB outp outn vcm vbn cmfb hac hacb hbc hbcb hr hrb 0 vdd 0 cmfb
CLP outp 0 1p
CLN outn 0 1p

* SAMPLING PATHS
* Path A holds with S3 at the high end of the swing on the P side
XSMP inp inn iap ian ibp ibn tap tan tbp tbn pa pab pb pbb vdd 0 sampler
XFLIP iap ian ibp ibn tap tan tbp tbn vip vin outp outn vcmi pae pbe ha hab hb hbb 0 vdd 0 flip_switches

* PHASES
* Every source rests at the hold state, which the operating point sees. The transient first
* lets path A track while path B holds the OTA at VCMI, then hands the OTA to path A.
VPA pa_src 0 pwl(0 0 1n 0 1.5n {vdd} 40n {vdd} 40.5n 0)
RPA pa_src pa 50
VPAB pab_src 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 40n 0 40.5n {vdd})
RPAB pab_src pab 50
VPAE pae_src 0 pwl(0 0 1n 0 1.5n {vdd} 39n {vdd} 39.5n 0)
RPAE pae_src pae 50
VHA ha_src 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 41n 0 41.5n {vdd})
RHA ha_src ha 50
VHAB hab_src 0 pwl(0 0 1n 0 1.5n {vdd} 41n {vdd} 41.5n 0)
RHAB hab_src hab 50
VHB hb_src 0 pwl(0 0 1n 0 1.5n {vdd} 40.2n {vdd} 40.7n 0)
RHB hb_src hb 50
VHBB hbb_src 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 40.2n 0 40.7n {vdd})
RHBB hbb_src hbb 50
VPB pb_src 0 {vdd}
RPB pb_src pb 50
VPBB pbb_src 0 0
RPBB pbb_src pbb 50
VPBE pbe_src 0 {vdd}
RPBE pbe_src pbe 50
VHR hr_src 0 0
RHR hr_src hr 50
VHRB hrb_src 0 {vdd}
RHRB hrb_src hrb 50

* CMFB CLOCKS
VHAC hac_src 0 pulse({vdd} 0 49.5n 0.5n 0.5n 50n 100n)
RHAC hac_src hac 50
VHACB hacb_src 0 pulse(0 {vdd} 49.5n 0.5n 0.5n 50n 100n)
RHACB hacb_src hacb 50
VHBC hbc_src 0 pulse(0 {vdd} 50.1n 0.5n 0.5n 48.8n 100n)
RHBC hbc_src hbc 50
VHBCB hbcb_src 0 pulse({vdd} 0 50.1n 0.5n 0.5n 48.8n 100n)
RHBCB hbcb_src hbcb 50

* HELD CHARGE AT DC
* Every capacitor is open at DC, so noiseless resistors to mirrored levels stand in for the
* held charge. The top plate of Cs sits its held voltage below the input plate, and the
* boosted gate of each closed S3 its boost above the bottom plate of the boost capacitor. Both
* start at their nominal values and take those of the settled transient before the final
* operating point. The CMFB node gets the level its sense capacitors hold.
EHELDP heldp 0 vol='v(vcm) + 0.25 - v(vcmi) + v(trimp)'
VTRIMP trimp 0 0
EGP gp 0 vol='v(iap) - v(heldp)'
RGP tap gp 1e8 noisy=0
EHELDN heldn 0 vol='v(vcm) - 0.25 - v(vcmi) + v(trimn)'
VTRIMN trimn 0 0
EGN gn 0 vol='v(ian) - v(heldn)'
RGN tan gn 1e8 noisy=0
RCMFB cmfb cmref 1e8 noisy=0
ECMFB cmref 0 vol='v(vbn) + (v(outp) + v(outn))/2 - v(vcm)'
VBOOSTP btp xflip.xs3ap.bb {0.75*vdd}
RBOOSTP btp xflip.xs3ap.bt 1e8 noisy=0
VBOOSTN btn xflip.xs3an.bb {0.75*vdd}
RBOOSTN btn xflip.xs3an.bt 1e8 noisy=0

.control
set num_threads=1
save v(outp) v(outn) v(vip) v(vin) v(cmfb) v(xflip.xs3ap.bt) v(xflip.xs3ap.bb) v(xflip.xs3an.bt) v(xflip.xs3an.bb)
save v(iap) v(tap) v(ian) v(tan) v(vcmi) v(vcm)

* SETTLED TRANSIENT
tran 0.1n 2u 0 0.2n
meas tran boostp find v(xflip.xs3ap.bt) at=1.549u
meas tran bbp find v(xflip.xs3ap.bb) at=1.549u
meas tran boostn find v(xflip.xs3an.bt) at=1.549u
meas tran bbn find v(xflip.xs3an.bb) at=1.549u
meas tran t_outp find v(outp) at=1.549u
meas tran t_outn find v(outn) at=1.549u
meas tran t_vip find v(vip) at=1.549u
meas tran t_vin find v(vin) at=1.549u
meas tran t_cmfb find v(cmfb) at=1.549u
meas tran iap_t find v(iap) at=1.549u
meas tran tap_t find v(tap) at=1.549u
meas tran ian_t find v(ian) at=1.549u
meas tran tan_t find v(tan) at=1.549u
let bp = boostp - bbp
let bn = boostn - bbn
let trimp = iap_t - tap_t - (v(vcm)[0] + 0.25 - v(vcmi)[0])
let trimn = ian_t - tan_t - (v(vcm)[0] - 0.25 - v(vcmi)[0])
let held_offset_mv = 500*(trimp + trimn)
echo "held_offset_mv = $&held_offset_mv"
alter vtrimp dc = $&trimp
alter vtrimn dc = $&trimn
alter vboostp dc = $&bp
alter vboostn dc = $&bn

* OPERATING POINT AGAINST THE TRANSIENT
op
let op_error = 0
foreach node outp outn vip vin cmfb
  let error = abs(v($node) - tran1.t_$node)
  if error gt op_error
    let op_error = error
  end
end
let op_error_mv = 1000*op_error
echo "op_error_mv = $&op_error_mv"
if op_error_mv gt 10
  echo "error: the operating point misses the settled transient by over 10 mV"
  quit 1
end
.endc
