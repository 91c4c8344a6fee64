.subckt bias VBP VBCP VBCN VBN VCMI VBD VDD VSS

* VGS OVER R REFERENCE
xr1 gate VSS VSS sky130_fd_pr__res_high_po_0p35 l=101  $ about 101 kOhm, 5.8 uA at tt
xm1 drain gate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ wide, in weak inversion, so its gate-source voltage and the current rise at cold
xm2 mirror drain gate VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2  $ lvt keeps it above saturation at ss_cold, where its drain sits 0.3 V over its source
xm3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=8 mult=8  $ wide for a low source-gate voltage, L=2 for mirror accuracy
xm4 drain mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=8 mult=8  $ matches xm3

* START-UP
xsu1 kick VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, well under 1 uA
xsu2 kick gate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as xm1, sinks the pull-up once the core runs
xsu3 mirror kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls the mirror on while the core is off

* OTA BIASES
xpsink VBP gate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 mult=2  $ two xm1 units, 12 uA
xpdiode VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 mult=4  $ 4 units of the OTA's PMOS sources
xnsrc VBN mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=16 mult=16  $ twice xm3, 12 uA
xndiode VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ 2 units of the OTA's sinks
xcnsrc VBCN mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=8 mult=8  $ as xm3, 6 uA
xcndiode VBCN VBCN cfold VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode replica at the cascodes' current density
xcnfold cfold VBCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ in triode, sets the folding nodes near 0.33 V and follows the sinks over temperature
xcpsink VBCP gate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ one xm1 unit, 6 uA
xcpdiode VBCP VBCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ splits the headroom between the PMOS sources and cascodes, both about 75 mV over saturation at ff, 1.7 V, 85 C

* TRIM DELAY CURRENT
xrd1 VDD half VSS sky130_fd_pr__res_high_po_0p35 l=269.3  $ divider to VDD/2, 0.54 MOhm in all
xrd2 half VSS VSS sky130_fd_pr__res_high_po_0p35 l=269.3  $ matches xrd1
xvtail vtail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit of the OTA's sinks, 6 uA
xvinp vdiode sense vtail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, its inputs sit at VDD/2 over a 6 uA tail
xvinn vgate half vtail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xvinp
xvld1 vdiode vdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror load
xvld2 vgate vdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xvld1
xvcomp vgate sense sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ Miller compensation, about 0.3 pF
xvdrive sense vgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ forces VDD/2 across the replica resistor
xrv sense VSS VSS sky130_fd_pr__res_high_po_0p35 l=144.5  $ replica resistor, about 145 kOhm
xvout VBD vgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 mult=4  $ 4 times the replica current, 25 uA at tt
xdiode VBD VBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of the trim delay's mirror

* INPUT COMMON MODE
* The first tracking phases after reset pull the bottom plates of Cs up from ground and push about
* 2 pC into VCMI. The divider is kept at 10 kOhm so VCMI recovers within 0.5 us.
xrtop VDD VCMI VSS sky130_fd_pr__res_high_po_0p35 l=41.9  $ divider to 0.42 V at 1.8 V, 56 kOhm in all, 32 uA
xrbot VCMI VSS VSS sky130_fd_pr__res_high_po_0p35 l=12.1  $ 0.234 of the divider with 1 um of contacts per resistor
xdecap VDD VCMI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=24 mult=24  $ about 11 pF, inverted at every corner, holds the per-cycle kicks of S2 to a few mV

.ends bias
