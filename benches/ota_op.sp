OTA operating point in hold at both ends of the output swing

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VCMS vcm_src 0 {vcm}
RCM vcm_src vcm 100
VHA ha_src 0 {vdd}
RHA ha_src ha 50
VHAB hab_src 0 0
RHAB hab_src hab 50
VHB hb_src 0 0
RHB hb_src hb 50
VHBB hbb_src 0 {vdd}
RHBB hbb_src hbb 50

* CORE
XBIAS vbp vbcp vbcn vbn vcmi vbd vdd 0 bias
XDUT vip vin outp outn cmfb vbp vbcp vbcn vbn vdd 0 ota
XCMFB outp outn vcm vbn cmfb ha hab hb hbb 0 vdd 0 vdd 0 cmfb
CLP outp 0 1p
CLN outn 0 1p

* HELD CHARGE AT DC
* Every capacitor is open at DC, so noiseless high resistors to mirrored levels stand in for
* the held charge. Each OTA input sits the held voltage of its sampling capacitor below the
* output it is fed back from, which puts the outputs at VCM plus or minus the swing and the
* inputs near VCMI. The CMFB node gets the level its sense capacitors hold, VBN plus the
* output common mode less VCM.
VSWING swing 0 0.25
EGP gp 0 vol='v(outp) - (v(vcm) + v(swing) - v(vcmi))'
RGP vin gp 1e8 noisy=0
EGN gn 0 vol='v(outn) - (v(vcm) - v(swing) - v(vcmi))'
RGN vip gn 1e8 noisy=0
RCMFB cmfb cmref 1e8 noisy=0
ECMFB cmref 0 vol='v(vbn) + (v(outp) + v(outn))/2 - v(vcm)'

.control
set num_threads=1

* Results cross from one operating point to the next in variables, since each op starts a
* new plot
set margin = 10
set worst = none
set gain = 1e9
set ends = 0
foreach sw 0.25 -0.25
  alter vswing dc = $sw*0.96
  op
  let vo = v(outp) - v(outn)
  let vi = v(vip) - v(vin)
  set vo_near = "$&vo"
  set vi_near = "$&vi"
  alter vswing dc = $sw
  op
  if abs(v(outp) - v(outn) - 2*$sw) gt 0.02
    echo "error: output swing not reached"
    quit 1
  end
  let a = (v(outp) - v(outn) - $vo_near)/(v(vip) - v(vin) - $vi_near)
  if a lt $gain
    set gain = "$&a"
  end
  let m = abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if m lt $margin
    set margin = "$&m"
    set worst = xtail
  end
  let m = abs(@m.xdut.xinp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if m lt $margin
    set margin = "$&m"
    set worst = xinp
  end
  let m = abs(@m.xdut.xinn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if m lt $margin
    set margin = "$&m"
    set worst = xinn
  end
  let m = abs(@m.xdut.xtopn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtopn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if m lt $margin
    set margin = "$&m"
    set worst = xtopn
  end
  let m = abs(@m.xdut.xtopp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xtopp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if m lt $margin
    set margin = "$&m"
    set worst = xtopp
  end
  let m = abs(@m.xdut.xpcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if m lt $margin
    set margin = "$&m"
    set worst = xpcn
  end
  let m = abs(@m.xdut.xpcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if m lt $margin
    set margin = "$&m"
    set worst = xpcp
  end
  let m = abs(@m.xdut.xsinkn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsinkn.msky130_fd_pr__nfet_01v8[vdsat])
  if m lt $margin
    set margin = "$&m"
    set worst = xsinkn
  end
  let m = abs(@m.xdut.xsinkp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsinkp.msky130_fd_pr__nfet_01v8[vdsat])
  if m lt $margin
    set margin = "$&m"
    set worst = xsinkp
  end
  let m = abs(@m.xdut.xcmn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcmn.msky130_fd_pr__nfet_01v8[vdsat])
  if m lt $margin
    set margin = "$&m"
    set worst = xcmn
  end
  let m = abs(@m.xdut.xcmp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcmp.msky130_fd_pr__nfet_01v8[vdsat])
  if m lt $margin
    set margin = "$&m"
    set worst = xcmp
  end
  let m = abs(@m.xdut.xcasn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcasn.msky130_fd_pr__nfet_01v8[vdsat])
  if m lt $margin
    set margin = "$&m"
    set worst = xcasn
  end
  let m = abs(@m.xdut.xcasp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcasp.msky130_fd_pr__nfet_01v8[vdsat])
  if m lt $margin
    set margin = "$&m"
    set worst = xcasp
  end
  let n = $ends + 1
  set ends = "$&n"
end
if $ends ne 2
  echo "error: operating points missing"
  quit 1
end
if $gain le 0
  echo "error: the OTA gain has the wrong sign"
  quit 1
end
let sat_margin_min_mv = 1000*$margin
let gain_min_db = 20*log10($gain)
let tail_ua = 1e6*abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8_lvt[id])
let ota_ma = 1e3*(abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xtopn.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xtopp.msky130_fd_pr__pfet_01v8_lvt[id]))
let supply_ma = -1e3*i(vdd)
let vbd_ua = 1e6*@m.xbias.xdiode.msky130_fd_pr__nfet_01v8[id]
let vcmi_v = v(vcmi)
let out_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
echo "worst device: $worst"
echo "sat_margin_min_mv = $&sat_margin_min_mv"
echo "gain_min_db = $&gain_min_db"
echo "tail_ua = $&tail_ua"
echo "ota_ma = $&ota_ma"
echo "supply_ma = $&supply_ma"
echo "vbd_ua = $&vbd_ua"
echo "vcmi_v = $&vcmi_v"
echo "out_cm_mv = $&out_cm_mv"
.endc
.end
