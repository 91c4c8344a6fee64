* Divide-by-two, non-overlapping phase generator of the two sampling paths.

* GATES
.subckt cg_inv A Y VDD VSS wn=0.5 wp=1
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends cg_inv

* slow inverter for the break-before-make delays
.subckt cg_dly A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cg_dly

.subckt cg_nand2 A B Y VDD VSS wn=1 wp=1
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMNA Y A NS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB NS B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends cg_nand2

.subckt cg_nand3 A B C Y VDD VSS wn=1.5 wp=1
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMNA Y A NS1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB NS1 B NS2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNC NS2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends cg_nand3

* clocked inverter, drives Y only while EN is high
.subckt cg_tinv A Y EN ENB VDD VSS
XMP1 NP A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 Y ENB NP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 Y EN NN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN1 NN A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends cg_tinv

.subckt cg_nor2 A B Y VDD VSS
XMPA NP A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB Y B NP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends cg_nor2

* flip-flop on the falling clock edge, Q cleared while RSTN is low
.subckt cg_dffn D CK RSTN Q QB VDD VSS
XCKB CK CKB VDD VSS cg_inv
XRST RSTN RST VDD VSS cg_inv
* master, transparent while CK is high
XMI D MN CK CKB VDD VSS cg_tinv
XMS MN RSTN MP VDD VSS cg_nand2
XMF MP MN CKB CK VDD VSS cg_tinv
* slave, transparent while CK is low
XSI MP SN CKB CK VDD VSS cg_tinv
XSS SN RST Q VDD VSS cg_nor2
XSF Q SN CK CKB VDD VSS cg_tinv
XQB Q QB VDD VSS cg_inv
.ends cg_dffn

* PHASE GENERATOR
.subckt clockgen CLK RSTN ENA ENB T0 T1 T2 T3 T4 VBD PA PAB PAE HA HAB PB PBB PBE HB HBB HR HRB RS PHASE VDD VSS

* clock input buffer, shared by both paths
XCK1 CLK CKN VDD VSS cg_inv wn=1 wp=2
XCK2 CKN CKI VDD VSS cg_inv wn=2 wp=4

* divider, toggles on the falling edge so the select is settled 25 ns before it is used
XDIV SELB CKI RSTN SELA SELB VDD VSS cg_dffn
XSA SELA SA VDD VSS cg_inv
XSA2 SA SAB VDD VSS cg_inv
XSB SELB SB VDD VSS cg_inv
XSB2 SB SBB VDD VSS cg_inv
* PHASE is the select itself: high from the falling edge before A samples to the one after
XPH1 SELA PHB VDD VSS cg_inv
XPH2 PHB PHASE VDD VSS cg_inv wn=1 wp=2

* enables, retimed on the falling edge
XENA ENA CKI RSTN ENAR ENARB VDD VSS cg_dffn
XENB ENB CKI RSTN ENBR ENBRB VDD VSS cg_dffn

* sampling strobes: the rising CLK edge of the selected path, through matched trim delays
XKA CKI SAB KA VDD VSS cg_nand2
XKB CKI SBB KB VDD VSS cg_nand2
XDA KA RA VSS VSS VSS VSS VDD VBD VDD VSS trim_delay
XDB KB RB T0 T1 T2 T3 T4 VBD VDD VSS trim_delay

* token latch: TA high once A has sampled, until B samples. Reset leaves B holding and nothing
* tracking, so the operating point of the whole generator is unique.
XTA RA TB VDD TA VDD VSS cg_nand3
XTB RB TA RSTN TB VDD VSS cg_nand3

* PATH A PHASES
* PAE falls first, at the sampling instant, and rises only after A has left the OTA
XPAEG TB HABD ENAR PAEN VDD VSS cg_nand3
XPAED PAEN PAE VDD VSS cg_inv wn=4 wp=8
XPAD1 PAE PAD1 VDD VSS cg_dly
XPAD2 PAD1 PAD2 VDD VSS cg_dly
XPAD3 PAD2 PAD3 VDD VSS cg_dly
XPAD4 PAD3 PAD4 VDD VSS cg_dly
XPAG PAE PAD4 PAN VDD VSS cg_nand2
XPAI PAN PAI VDD VSS cg_inv
XPA PAI PAB VDD VSS cg_inv wn=1 wp=2
XPAB PAB PA VDD VSS cg_inv wn=1 wp=2
* HA rises once A stops tracking and B has left the OTA; it falls when B stops tracking
XHAO TB PBB HAOR VDD VSS cg_nand2
XHAG PAB HBBD HAOR HAN VDD VSS cg_nand3
XHAI HAN HAI VDD VSS cg_inv wn=1 wp=2
XHAB HAI HAB VDD VSS cg_inv wn=2 wp=4
XHA HAB HA VDD VSS cg_inv wn=4 wp=8
XHAD1 HAB HAD1 VDD VSS cg_inv
XHAD2 HAD1 HABD VDD VSS cg_inv

* PATH B PHASES
XPBEG TA HBBD ENBR PBEN VDD VSS cg_nand3
XPBED PBEN PBE VDD VSS cg_inv wn=4 wp=8
XPBD1 PBE PBD1 VDD VSS cg_dly
XPBD2 PBD1 PBD2 VDD VSS cg_dly
XPBD3 PBD2 PBD3 VDD VSS cg_dly
XPBD4 PBD3 PBD4 VDD VSS cg_dly
XPBG PBE PBD4 PBN VDD VSS cg_nand2
XPBI PBN PBI VDD VSS cg_inv
XPB PBI PBB VDD VSS cg_inv wn=1 wp=2
XPBB PBB PB VDD VSS cg_inv wn=1 wp=2
XHBO TA PAB HBOR VDD VSS cg_nand2
XHBG PBB HABD HBOR HBN VDD VSS cg_nand3
XHBI HBN HBI VDD VSS cg_inv wn=1 wp=2
XHBB HBI HBB VDD VSS cg_inv wn=2 wp=4
XHB HBB HB VDD VSS cg_inv wn=4 wp=8
XHBD1 HBB HBD1 VDD VSS cg_inv
XHBD2 HBD1 HBBD VDD VSS cg_inv

* OUTPUT AND INPUT RESETS
* HR is high while neither path holds and during reset, RS during reset alone
XHRG HAB HBB HRN VDD VSS cg_nand2
XHR HRN RSTN HR VDD VSS cg_nand2 wn=2 wp=2
XHRB HR HRB VDD VSS cg_inv wn=1 wp=2
XRS RSTN RS VDD VSS cg_inv
.ends clockgen
