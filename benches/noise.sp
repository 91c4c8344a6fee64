Differential output noise in hold, an estimate from .noise plus the sampled kT/C

* INPUT
VINP inp_src 0 dc {vcm+0.25} ac 1
VINN inn_src 0 {vcm-0.25}

* OTA
XOTA vip vin outp outn cmfb vbp vbcp vbcn vbn vdd 0 ota

* REFERENCE NOISE
* An RC of known kT/C checks the band and the units on every run
VNREF nref_in 0 dc 0 ac 1
RNREF nref_in nref 1k
CNREF nref 0 10p

* TEMPERATURE
BTEMP tempc 0 v=temper
RTEMP tempc 0 1meg noisy=0

.include $ROOT/benches/hold_setup.inc

.control
* NOISE
* Output noise of the whole hold configuration (OTA, bias, switches, CMFB in one phase) from
* 10 kHz to 1 GHz, well past the closed-loop bandwidth, as the next stage sees the held value.
* It is an estimate. The sampled kT/C of the track phase adds 2kT/Cs differentially, with the
* nominal Cs of 1 pF, at the simulation temperature.
save all
op
let kelvin = v(tempc) + 273.15
noise v(nref) vnref dec 20 10k 1g
let ref_uvrms = 1e6*onoise_total
let fp = 1/(2*pi*1k*10p)
let ref_expected_uvrms = 1e6*sqrt(1.380649e-23*op2.kelvin/10p*(2/pi)*(atan(1g/fp) - atan(10k/fp)))
echo "ref_uvrms = $&ref_uvrms"
echo "ref_expected_uvrms = $&ref_expected_uvrms"
if abs(ref_uvrms/ref_expected_uvrms - 1) gt 0.03
  echo "error: the reference noise is off"
  quit 1
end
noise v(outp,outn) vinp dec 20 10k 1g
let hold_uvrms = 1e6*onoise_total
let ktc_uvrms = 1e6*sqrt(2*1.380649e-23*op2.kelvin/1e-12)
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
