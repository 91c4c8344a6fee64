whole circuit sampling a full-scale 9.375 MHz sine at the mid trim code, both paths running
* The record starts at CLK edge 12 after reset (670 ns), once the output common mode has settled.
* The input sits at 15/32 of the clock, not at the spectrum bench's 29/64, so a coherent record
* needs only 32 samples.
.include $ROOT/cells/sequencer_cosim.spice
.include $ROOT/cells/wires.spice
.include $ROOT/cells/outphase_hold.spice

.param fin = {15/32*20e6}
.include $ROOT/benches/whole_stimulus.inc

* tester pins: normal operation, code 16
Vten test_en 0 0
Vm0 mode0 0 0
Vm1 mode1 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}

XDUT vdd 0 clk vcm inp inn outp outn t0 t1 t2 t3 t4 rstn test_en mode0 mode1 phase capture outphase_hold

* At the default reltol the output samples carry about 100 uV of integration error. reltol 1e-4
* with steps of up to 200 ps comes within a few uV of 1e-4 with 50 ps, and KLU runs it faster
* than the sparse solver with the same waveforms.
.options klu reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(rstn) v(outp) v(outn) v(phase) v(capture) v(mode0) v(mode1) v(test_en) v(t0) v(t1) v(t2) v(t3) v(t4)
tran 20p 2280n 0 200p
* 32 slots from edge 12: the last sample is at 70 + 43*50 + 48 = 2268 ns
wrdata function.dat v(clk) v(rstn) v(outp) v(outn) v(phase) v(capture) v(mode0) v(mode1) v(test_en) v(t0) v(t1) v(t2) v(t3) v(t4)
let cm = (v(outp) + v(outn))/2
meas tran out_cm_v avg cm from=670n to=2268n
echo "out_cm_v = $&out_cm_v"
.endc
.end
