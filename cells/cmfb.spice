.subckt cmfb OUTP OUTN VCM VBN CMFB HA HAB HB HBB HR HRB RS VDD VSS

* SENSE CAPACITORS
xccp OUTP CMFB sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ about 65 fF, holds the CMFB node while both sets are open
xccn OUTN CMFB sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* SET A, CONNECTED WHILE HA IS HIGH
* Minimum lvt transmission gates throughout, since they refresh 65 fF only and lvt
* conducts at mid-supply at ss_cold
xcap aop acp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ as small as xccp, so a refreshed set kicks the outputs by a few mV only
xcan aon acn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xsaopn aop HA OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaopp aop HAB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaonn aon HA OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaonp aon HAB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsacpn acp HA CMFB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsacpp acp HAB CMFB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsacnn acn HA CMFB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsacnp acn HAB CMFB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xraopn aop HB VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xraopp aop HBB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xraonn aon HB VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xraonp aon HBB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xracpn acp HB VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xracpp acp HBB VBN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xracnn acn HB VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xracnp acn HBB VBN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SET B, CONNECTED WHILE HB IS HIGH
xcbp bop bcp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcbn bon bcn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xsbopn bop HB OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbopp bop HBB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbonn bon HB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbonp bon HBB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbcpn bcp HB CMFB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbcpp bcp HBB CMFB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbcnn bcn HB CMFB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbcnp bcn HBB CMFB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbopn bop HA VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbopp bop HAB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbonn bon HA VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbonp bon HAB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbcpn bcp HA VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbcpp bcp HAB VBN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbcnn bcn HA VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbcnp bcn HAB VBN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT RESET
* The outputs are pulled toward VCM in the 0.2 to 0.35 ns between the holds, so each input
* plate steps by little more than its own sample and S3 and S4 keep their oxide margin at the
* hand-over; the OTA also slews less.
* lvt on both halves, because at 0.85 V and 1.7 V a standard transmission gate is off.
xrsopn OUTP HR VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsopp OUTP HRB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsonn OUTN HR VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsonp OUTN HRB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* START NEAR BALANCE
* While RSTN is low the CMFB node is held at VBN, so the sense capacitors leave reset charged
* to VCM - VBN. The OTA balances a few tens of mV away from VBN, and the sense capacitors pass
* only about 0.15 of an output step to the node, so the first four or five holds after reset
* still have their output common mode up to 0.19 V off VCM at ss_cold.
xinit CMFB RS VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmfb
