* Double-sampled track-and-hold, top level.
.subckt outphase_hold VDD VSS CLK VCM INP INN OUTP OUTN T0 T1 T2 T3 T4 RSTN TEST_EN MODE0 MODE1 PHASE CAPTURE

* BIAS
XBIAS VBP VBCP VBCN VBN VCMI VBD VDD VSS bias

* TEST SEQUENCER
XSEQ CLK RSTN TEST_EN MODE0 MODE1 PHASE ENA ENB CAPTURE MODE_NOW0 MODE_NOW1 VDD VSS sequencer_cosim

* CLOCKS
XCG CLK RSTN ENA ENB T0 T1 T2 T3 T4 VBD PA PAB PAE HA HAB PB PBB PBE HB HBB HR HRB RS PHASE VDD VSS clockgen

* SIGNAL PATH
XSMP INP INN IAP IAN IBP IBN TAP TAN TBP TBN PA PAB PB PBB VDD VSS sampler
XFLIP IAP IAN IBP IBN TAP TAN TBP TBN VIP VIN OUTP OUTN VCMI PAE PBE HA HAB HB HBB RS VDD VSS flip_switches
XOTA VIP VIN OUTP OUTN CMFB VBP VBCP VBCN VBN VDD VSS ota
XCMFB OUTP OUTN VCM VBN CMFB HA HAB HB HBB HR HRB RS VDD VSS cmfb

* ESTIMATED WIRES
XWOTA VIP VIN OUTP OUTN CMFB VCMI VSS wires_ota
XWCG PA PAB PAE HA HAB PB PBB PBE HB HBB HR HRB VSS wires_clockgen
.ends outphase_hold
