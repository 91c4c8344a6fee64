* Estimated wire loads of the blocks that are not drawn, one subcircuit for each block. The
* wiring of the sampler and the flip switches, the sampler's input wires included, comes from
* their extractions, so a run with their schematics (signoff sim --schematic) has none of it.
* Plain capacitors to ground, as an extraction would give them. A block loses its instance here
* once its layout is extracted.

* OTA
* Routes from the flip switches' pins to the OTA and the bias. OTA inputs are short; outputs also
* run to the output pins and the common-mode sense. The plates of the drawn sampler meet the
* flip switches' pins by stubs of a few um, which are left out.
.subckt wires_ota VIP VIN OUTP OUTN CMFB VCMI VSS
CVIP VIP VSS 8f
CVIN VIN VSS 8f
COUTP OUTP VSS 40f
COUTN OUTN VSS 40f
CCMFB CMFB VSS 10f
CVCMI VCMI VSS 40f
.ends wires_ota

* CLOCK GENERATOR
* routes of about 100 um from the clock generator to the drawn sampler and flip switches, whose
* own phase wiring comes from their extractions; roughly 20 fF each
.subckt wires_clockgen PA PAB PAE HA HAB PB PBB PBE HB HBB HR HRB VSS
CPA PA VSS 20f
CPAB PAB VSS 20f
CPAE PAE VSS 20f
CHA HA VSS 25f
CHAB HAB VSS 20f
CPB PB VSS 20f
CPBB PBB VSS 20f
CPBE PBE VSS 20f
CHB HB VSS 25f
CHBB HBB VSS 20f
CHR HR VSS 10f
CHRB HRB VSS 10f
.ends wires_clockgen
