Differential output noise in hold, an estimate from .noise plus the sampled kT/C

* SUPPLY, REFERENCE AND INPUT
VDD vdd 0 {vdd}
VCMS vcm_src 0 {vcm}
RCM vcm_src vcm 100
VINP inp_src 0 dc {vcm+0.25} ac 1
RINP inp_src inp 100
VINN inn_src 0 {vcm-0.25}
RINN inn_src inn 100

* CORE
XBIAS vbp vbcp vbcn vbn vcmi vbd vdd 0 bias
XOTA vip vin outp outn cmfb vbp vbcp vbcn vbn vdd 0 ota
XCMFB outp outn vcm vbn cmfb hac hbc vdd 0 cmfb
CLP outp 0 1p
CLN outn 0 1p

* PATH A, HOLDING
* S3 at the high end of the swing on the P side
XS1AP inp iap pa pab vdd 0 bootstrap_switch
XS1AN inn ian pa pab vdd 0 bootstrap_switch
XCSAP tap iap sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCSAN tan ian sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XS2AP tap pae vcmi 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS2AN tan pae vcmi 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS4AP tap ha vin 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS4AN tan ha vip 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS3AP outp iap ha hab vdd 0 bootstrap_switch
XS3AN outn ian ha hab vdd 0 bootstrap_switch

* PATH B, TRACKING
XCSBP tbp inp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCSBN tbn inn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XS2BP tbp pbe vcmi 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS2BN tbn pbe vcmi 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS4BP tbp hb vin 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS4BN tbn hb vip 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS3BP outp inp hb hbb vdd 0 bootstrap_switch
XS3BN outn inn hb hbb vdd 0 bootstrap_switch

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
VPBE pbe_src 0 {vdd}
RPBE pbe_src pbe 50

* CMFB CLOCKS
VHAC hac_src 0 pulse({vdd} 0 49.5n 0.5n 0.5n 50n 100n)
RHAC hac_src hac 50
VHBC hbc_src 0 pulse(0 {vdd} 50.1n 0.5n 0.5n 48.8n 100n)
RHBC hbc_src hbc 50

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
VBOOSTP btp xs3ap.bb {0.75*vdd}
RBOOSTP btp xs3ap.bt 1e8 noisy=0
VBOOSTN btn xs3an.bb {0.75*vdd}
RBOOSTN btn xs3an.bt 1e8 noisy=0

* REFERENCE NOISE
* An RC of known kT/C checks the band and the units on every run
VNREF nref_in 0 dc 0 ac 1
RNREF nref_in nref 1k
CNREF nref 0 10p

* TEMPERATURE
BTEMP tempc 0 v=temper
RTEMP tempc 0 1meg noisy=0

.control
set num_threads=1
save v(outp) v(outn) v(vip) v(vin) v(cmfb) v(xs3ap.bt) v(xs3ap.bb) v(xs3an.bt) v(xs3an.bb)
save v(iap) v(tap) v(ian) v(tan) v(vcmi) v(vcm)
save v(tempc)

* SETTLED TRANSIENT
tran 0.1n 1.6u 0 0.2n
let vdiff = v(outp) - v(outn)
meas tran boostp find v(xs3ap.bt) at=1.549u
meas tran bbp find v(xs3ap.bb) at=1.549u
meas tran boostn find v(xs3an.bt) at=1.549u
meas tran bbn find v(xs3an.bb) at=1.549u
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
let e1 = abs(v(outp) - tran1.t_outp)
let e2 = abs(v(outn) - tran1.t_outn)
let e3 = abs(v(vip) - tran1.t_vip)
let e4 = abs(v(vin) - tran1.t_vin)
let e5 = abs(v(cmfb) - tran1.t_cmfb)
let op_error = e1
if e2 gt op_error
  let op_error = e2
end
if e3 gt op_error
  let op_error = e3
end
if e4 gt op_error
  let op_error = e4
end
if e5 gt op_error
  let op_error = e5
end
let op_error_mv = 1000*op_error
echo "op_error_mv = $&op_error_mv"
if op_error_mv gt 10
  echo "error: the operating point misses the settled transient by over 10 mV"
  quit 1
end

* NOISE
* Output noise of the whole hold configuration (OTA, bias, switches, CMFB in one phase) from
* 10 kHz to 1 GHz, well past the closed-loop bandwidth, as the next stage sees the held value.
* It is an estimate. The sampled kT/C of the track phase adds 2kT/Cs differentially, with the
* nominal Cs of 1 pF, at the simulation temperature.
let kelvin = v(tempc) + 273.15
save all
noise v(nref) vnref dec 20 10k 1g
setplot noise2
let ref_uvrms = 1e6*onoise_total
let fp = 1/(2*pi*1k*10p)
let ref_expected_uvrms = 1e6*sqrt(1.380649e-23*op1.kelvin/10p*(2/pi)*(atan(1g/fp) - atan(10k/fp)))
echo "ref_uvrms = $&ref_uvrms"
echo "ref_expected_uvrms = $&ref_expected_uvrms"
if abs(ref_uvrms/ref_expected_uvrms - 1) gt 0.03
  echo "error: the reference noise is off"
  quit 1
end
noise v(outp,outn) vinp dec 20 10k 1g
setplot noise4
let hold_uvrms = 1e6*onoise_total
let ktc_uvrms = 1e6*sqrt(2*1.380649e-23*op1.kelvin/1e-12)
let noise_uvrms = sqrt(hold_uvrms^2 + ktc_uvrms^2)
if hold_uvrms le 0
  echo "error: no hold noise"
  quit 1
end
echo "hold_uvrms = $&hold_uvrms"
echo "ktc_uvrms = $&ktc_uvrms"
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
