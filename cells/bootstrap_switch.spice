* Bootstrapped NMOS switch, on while TRACK is high. IN is the driven side that the boost refers to.
.subckt bootstrap_switch IN OUT TRACK TRACKB VDD VSS

* MAIN SWITCH
* W=10 gives about 100 Ohm at a 1.3 V boost with the source at 1.15 V, ss_cold
XMSW OUT G IN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* BOOST CAPACITOR
* 100 fF against about 30 fF on the gate node gives a boost near 0.75 VDD,
* so no oxide sees more than 1.95 V at 1.9 V
XCB BT BB sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* PRECHARGE WHILE OFF
XMBOT BB TRACKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* body on the boosted plate so its drain junction never forward-biases
XMTOP BT G VDD BT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOOST WHILE ON
XMIN BB G IN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPASS G Y BT BT sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PASS GATE CONTROL
* Y follows the bottom plate while on, so the pass device sees only the boost across its oxide
XMYUP Y TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMYSTART Y TRACK BB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMYHOLD Y G BB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE DISCHARGE
* the cascode at VDD keeps the boosted gate off the lower device's oxide
XMOFFC G VDD NOFF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOFF NOFF TRACKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bootstrap_switch
