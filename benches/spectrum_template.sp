whole circuit from reset with the tester pins of the spectrum bench
* benches/spectrum.py fills in the placeholders and runs the result. Every deck it makes
* holds the same netlist in the same order, so one seed gives every deck the same mismatch draw.
.include $header
.include $netlist
.include $sequencer
.include $root/cells/wires.spice
.include $root/cells/outphase_hold.spice

.param fin = {29/64*20e6}
.include $root/benches/whole_stimulus.inc

* TESTER PINS
Vten test_en 0 {vdd}
Vm0 mode0 0 pwl($mode0)
Vm1 mode1 0 pwl($mode1)
Vt0 t0 0 pwl($t0)
Vt1 t1 0 pwl($t1)
Vt2 t2 0 pwl($t2)
Vt3 t3 0 pwl($t3)
Vt4 t4 0 pwl($t4)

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
tran 20p $stop 0 200p
wrdata $output v(clk) v(rstn) v(outp) v(outn) v(phase) v(capture) v(mode0) v(mode1) v(test_en) v(t0) v(t1) v(t2) v(t3) v(t4)
.endc
.end
