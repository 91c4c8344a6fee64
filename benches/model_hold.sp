model block: held output of each path at code 16 for DC levels and ramps
* benches/model.py fills in the placeholders. The input changes 10 ns after each rising CLK edge,
* while the path that has just sampled holds, so the next path tracks a level or a ramp that is
* centred on its own sampling edge. The sequencer is left out and both paths run.
.include $header
.include $netlist
.include $root/cells/wires.spice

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
Vinp inp_src 0 pwl($inp)
Vinn inn_src 0 pwl($inn)
Rinp inp_src inp 100
Rinn inn_src inn 100
CLP outp 0 1p
CLN outn 0 1p

* HOLD PATH AT CODE 16
XBIAS vbp vbcp vbcn vbn vcmi vbd vdd 0 bias
XCG clk rstn en en 0 0 0 0 vdd vbd pa pab pae ha hab pb pbb pbe hb hbb hr hrb rs phase vdd 0 clockgen
XSMP inp inn iap ian ibp ibn tap tan tbp tbn pa pab pb pbb vdd 0 sampler
XFLIP iap ian ibp ibn tap tan tbp tbn vip vin outp outn vcmi pae pbe ha hab hb hbb rs vdd 0 flip_switches
XOTA vip vin outp outn cmfb vbp vbcp vbcn vbn vdd 0 ota
XCMFB outp outn vcm vbn cmfb ha hab hb hbb hr hrb rs vdd 0 cmfb
XWOTA vip vin outp outn cmfb vcmi 0 wires_ota
XWCG pa pab pae ha hab pb pbb pbe hb hbb hr hrb 0 wires_clockgen

* The trim deck's tolerance, because at the spectrum decks' reltol of 1e-4 the held ramps move by
* 30 to 55 uV, differently on the two paths, which reads as up to 5 ps of skew between mirrored paths.
.options klu reltol=1e-5 trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(rstn) v(outp) v(outn) v(phase)
tran 20p $stop 0 200p
wrdata $output v(clk) v(rstn) v(outp) v(outn) v(phase)
.endc
.end
