Loop gain of the OTA in hold, differential and common mode

* INPUT
VINP inp_src 0 {vcm+0.25}
VINN inn_src 0 {vcm-0.25}

* OTA
XOTA vip vin outp_ota outn_ota cmfb vbp vbcp vbcn vbn vdd 0 ota

* LOOP PROBES
* Voltage and current injection at each OTA output, combined as in Middlebrook's method
VXP outp_ota oap 0
VTP outp oap dc 0 ac 0
ITP 0 oap dc 0 ac 0
VXN outn_ota oan 0
VTN outn oan dc 0 ac 0
ITN 0 oan dc 0 ac 0

* SMALL STEP
* A 0.1 V differential step through 20 fF moves the held output by about 4 mV
VSTEP step_src 0 pwl(0 0 1.6u 0 1.6002u 0.1)
CSTEPP step_src vip 20f
ESTEPN stepn 0 step_src 0 -1
CSTEPN stepn vin 20f

* REFERENCE LOOP
* A small ideal loop checks the loop-gain arithmetic on every run. One copy is probed as the
* OTA is, and two more are cut exactly at the control input of their transconductor, one
* for each mode. Its differential and common-mode margins differ by about 10 degrees.
BRP 0 rpo i=-1m*(v(rpi)-v(rni))/2 - 0.3m*(v(rpi)+v(rni))/2
BRN 0 rno i=1m*(v(rpi)-v(rni))/2 - 0.3m*(v(rpi)+v(rni))/2
RROP rpo 0 100k
CROP rpo 0 1p
RRON rno 0 100k
CRON rno 0 1p
VRXP rpo rpa 0
VRTP rpb rpa dc 0 ac 0
IRTP 0 rpa dc 0 ac 0
VRXN rno rna 0
VRTN rnb rna dc 0 ac 0
IRTN 0 rna dc 0 ac 0
CRLP rpb 0 0.5p
CRLN rnb 0 0.5p
RRFP rpb rpi 1k
CRFP rpi 0 1p
RRFN rnb rni 1k
CRFN rni 0 1p
VDINJ dinj 0 dc 0 ac 1
BDP 0 dpo i=-1m*v(dinj)/2 - 0.3m*(v(dpi)+v(dni))/2
BDN 0 dno i=1m*v(dinj)/2 - 0.3m*(v(dpi)+v(dni))/2
RDOP dpo 0 100k
CDOP dpo 0 1.5p
RDON dno 0 100k
CDON dno 0 1.5p
RDFP dpo dpi 1k
CDFP dpi 0 1p
RDFN dno dni 1k
CDFN dni 0 1p
VCINJ cinj 0 dc 0 ac 1
BCP 0 cpo i=-1m*(v(cpi)-v(cni))/2 - 0.3m*v(cinj)
BCN 0 cno i=1m*(v(cpi)-v(cni))/2 - 0.3m*v(cinj)
RCOP cpo 0 100k
CCOP cpo 0 1.5p
RCON cno 0 100k
CCON cno 0 1.5p
RCFP cpo cpi 1k
CCFP cpi 0 1p
RCFN cno cni 1k
CCFN cni 0 1p

.include $ROOT/benches/hold_setup.inc

.control
setplot tran1
let vdiff = v(outp) - v(outn)
meas tran d_before find vdiff at=1.599u
meas tran d_after find vdiff at=1.999u
meas tran d_peak max vdiff from=1.6u to=1.649u
let step_mv = 1000*(d_after - d_before)
let overshoot_pct = 100*(d_peak - d_after)/(d_after - d_before)
if step_mv lt 1
  echo "error: the small step did not reach the output"
  quit 1
end
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
* margin of the second-order loop with this overshoot
if overshoot_pct gt 0.01
  let lnos = ln(overshoot_pct/100)
  let zeta = -lnos/sqrt(pi^2 + lnos^2)
  let pm_step_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
  echo "pm_step_deg = $&pm_step_deg"
else
  echo "no overshoot: the step response is overdamped"
end

save v(oap) v(oan) i(vxp) i(vxn) i(vtp) i(vtn)
save v(rpa) v(rna) v(rpb) v(rnb) i(vrxp) i(vrxn) i(vrtp) i(vrtn) v(dinj) v(dpi) v(dni) v(cinj) v(cpi) v(cni)

* LOOP GAIN
* Runs 1 and 2 inject voltage and current differentially, runs 3 and 4 in common mode
alter @vtp[acmag] = 1
alter @vrtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vrtn[acmag] = 1
alter @vtn[acphase] = 180
alter @vrtn[acphase] = 180
ac dec 40 10k 10g
alter @vtp[acmag] = 0
alter @vrtp[acmag] = 0
alter @vtn[acmag] = 0
alter @vrtn[acmag] = 0
alter @itp[acmag] = 1
alter @irtp[acmag] = 1
alter @itn[acmag] = 1
alter @irtn[acmag] = 1
alter @itn[acphase] = 180
alter @irtn[acphase] = 180
ac dec 40 10k 10g
alter @vtp[acmag] = 1
alter @vrtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vrtn[acmag] = 1
alter @vtn[acphase] = 0
alter @vrtn[acphase] = 0
alter @itp[acmag] = 0
alter @irtp[acmag] = 0
alter @itn[acmag] = 0
alter @irtn[acmag] = 0
ac dec 40 10k 10g
alter @vtp[acmag] = 0
alter @vrtp[acmag] = 0
alter @vtn[acmag] = 0
alter @vrtn[acmag] = 0
alter @itp[acmag] = 1
alter @irtp[acmag] = 1
alter @itn[acmag] = 1
alter @irtn[acmag] = 1
alter @itn[acphase] = 0
alter @irtn[acphase] = 0
ac dec 40 10k 10g

let tv_dm = -(ac1.oap - ac1.oan)/(ac1.outp - ac1.outn)
let ti_dm = (ac2.vxp#branch - ac2.vxn#branch)/(ac2.vtp#branch - ac2.vtn#branch)
let tv_cm = -(ac3.oap + ac3.oan)/(ac3.outp + ac3.outn)
let ti_cm = (vxp#branch + vxn#branch)/(vtp#branch + vtn#branch)
let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)
let rv_dm = -(ac1.rpa - ac1.rna)/(ac1.rpb - ac1.rnb)
let ri_dm = (ac2.vrxp#branch - ac2.vrxn#branch)/(ac2.vrtp#branch - ac2.vrtn#branch)
let rv_cm = -(ac3.rpa + ac3.rna)/(ac3.rpb + ac3.rnb)
let ri_cm = (vrxp#branch + vrxn#branch)/(vrtp#branch + vrtn#branch)
let r_dm = (rv_dm*ri_dm - 1)/(rv_dm + ri_dm + 2)
let r_cm = (rv_cm*ri_cm - 1)/(rv_cm + ri_cm + 2)
let x_dm = -(ac1.dpi - ac1.dni)/ac1.dinj
let x_cm = -(ac1.cpi + ac1.cni)/(2*ac1.cinj)
let dm_db = db(t_dm)
let cm_db = db(t_cm)
let dm_ph = 180/pi*cph(t_dm)
let cm_ph = 180/pi*cph(t_cm)
let dm_ph0 = dm_ph[0]
let cm_ph0 = cm_ph[0]
let dm_lf_db = dm_db[0]
meas ac f_dm when dm_db=0
meas ac ph_dm find dm_ph when dm_db=0
meas ac f_cm when cm_db=0
meas ac ph_cm find cm_ph when cm_db=0
let rdm_db = db(r_dm)
let rcm_db = db(r_cm)
let xdm_db = db(x_dm)
let xcm_db = db(x_cm)
let rdm_ph = 180/pi*cph(r_dm)
let rcm_ph = 180/pi*cph(r_cm)
let xdm_ph = 180/pi*cph(x_dm)
let xcm_ph = 180/pi*cph(x_cm)
meas ac rdm_p find rdm_ph when rdm_db=0
meas ac rcm_p find rcm_ph when rcm_db=0
meas ac xdm_p find xdm_ph when xdm_db=0
meas ac xcm_p find xcm_ph when xcm_db=0
let ref_dm_deg = 180 + rdm_p - 360*floor((rdm_ph[0] + 180)/360)
let ref_cm_deg = 180 + rcm_p - 360*floor((rcm_ph[0] + 180)/360)
let exact_dm_deg = 180 + xdm_p - 360*floor((xdm_ph[0] + 180)/360)
let exact_cm_deg = 180 + xcm_p - 360*floor((xcm_ph[0] + 180)/360)
echo "ref_dm_deg = $&ref_dm_deg"
echo "ref_cm_deg = $&ref_cm_deg"
echo "exact_dm_deg = $&exact_dm_deg"
echo "exact_cm_deg = $&exact_cm_deg"
if abs(ref_dm_deg - exact_dm_deg) gt 0.5
  echo "error: the reference loop's differential margin is off"
  quit 1
end
if abs(ref_cm_deg - exact_cm_deg) gt 0.5
  echo "error: the reference loop's common-mode margin is off"
  quit 1
end
let pm_dm_deg = 180 + ph_dm - 360*floor((dm_ph0 + 180)/360)
let pm_cm_deg = 180 + ph_cm - 360*floor((cm_ph0 + 180)/360)
let ugf_dm_mhz = f_dm/1e6
let ugf_cm_mhz = f_cm/1e6
echo "loop_gain_db = $&dm_lf_db"
echo "ugf_dm_mhz = $&ugf_dm_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
