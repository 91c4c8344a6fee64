power at 20 MS/s with a full-scale input
* Mean supply current over 20 clock periods once the bias and both paths have settled. It includes
* the clock generator, the bootstrap circuits, the bias and the OTA.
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
Vinp inp_src 0 sin({vcm} 0.25 9.0625meg)
Vinn inn_src 0 sin({vcm} -0.25 9.0625meg)
Rinp inp_src inp 100
Rinn inn_src inn 100
Vlow low 0 0
Vt4 t4 0 {vdd}
CLP outp 0 1p
CLN outn 0 1p

XDUT vdd 0 clk vcm inp inn outp outn low low low low t4 rstn low low low phase capture outphase_hold

.control
set num_threads=1
save v(vdd) i(vdd) v(outp) v(outn) v(xdut.vcmi)
tran 50p 1.32u 0 100p
meas tran idd avg i(vdd) from=320n to=1320n
let power_mw = -1000*idd*v(vdd)[0]
echo "power_mw = $&power_mw"

* VCMI AFTER RESET
* The first tracking phases after reset kick VCMI up. It is read from 0.5 us after reset on.
meas tran vcmi_mean avg v(xdut.vcmi) from=530n to=1320n
meas tran vcmi_low min v(xdut.vcmi) from=530n to=1320n
meas tran vcmi_high max v(xdut.vcmi) from=530n to=1320n
let vcmi_mean_mv = 1000*vcmi_mean
let vcmi_low_mv = 1000*vcmi_low
let vcmi_high_mv = 1000*vcmi_high
echo "vcmi_mean_mv = $&vcmi_mean_mv"
echo "vcmi_low_mv = $&vcmi_low_mv"
echo "vcmi_high_mv = $&vcmi_high_mv"
.endc
.end
