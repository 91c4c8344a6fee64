* Input switches S1 and sampling capacitors of both paths. Cs input plates are the MIM bottom plates (met3),
* top plates go to the flip switches. This is the drawn core.
.subckt sampler INP INN IAP IAN IBP IBN TAP TAN TBP TBN PA PAB PB PBB VDD VSS

* PATH A
XS1AP INP IAP PA PAB VDD VSS bootstrap_switch
XS1AN INN IAN PA PAB VDD VSS bootstrap_switch
* 22 x 22 um gives 1 pF, so 2kT/Cs stays near 90 uVrms differential
XCSAP TAP IAP sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCSAN TAN IAN sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* PATH B
XS1BP INP IBP PB PBB VDD VSS bootstrap_switch
XS1BN INN IBN PB PBB VDD VSS bootstrap_switch
XCSBP TBP IBP sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCSBN TBN IBN sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends sampler
