* Estimated wire loads of the blocks that are not drawn, one subcircuit for each block. The
* sampler's own wiring, its input wires included, comes from its extraction, so a run with
* the sampler's schematic (signoff sim --schematic) has no input-wire load.
* Plain capacitors to ground, as an extraction would give them. A block loses its instance here
* once its layout is extracted.

* FLIP SWITCHES AND OTA
* OTA inputs are short; outputs also run to the output pins and the common-mode sense. The
* plates of the drawn sampler reach the flip switches through short met3 and met4 stubs.
.subckt wires_ota VIP VIN OUTP OUTN CMFB VCMI IAP IAN IBP IBN TAP TAN TBP TBN VSS
CVIP VIP VSS 8f
CVIN VIN VSS 8f
COUTP OUTP VSS 40f
COUTN OUTN VSS 40f
CCMFB CMFB VSS 10f
CVCMI VCMI VSS 40f
CIAP IAP VSS 8f
CIAN IAN VSS 8f
CIBP IBP VSS 8f
CIBN IBN VSS 8f
CTAP TAP VSS 6f
CTAN TAN VSS 6f
CTBP TBP VSS 6f
CTBN TBN VSS 6f
.ends wires_ota

* CLOCK GENERATOR
* phase lines run about 100 um across the switch array, roughly 20 fF each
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
