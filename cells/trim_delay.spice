* Current-starved delay, linear in the code. The slewing node discharges at one fixed current and
* the code adds unit capacitors to it, so each step is close to Cunit x (VDD/2) / I.
.subckt trim_delay IN OUT D0 D1 D2 D3 D4 VBD VDD VSS

* INPUT INVERTER
XMIP N1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN N1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STARVED STAGE
* precharge is fast; the discharge through the mirror sets the timed (falling IN) edge
XMPRE S N1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSTEP S N1 NSRC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sixteen units of the bias block's 2/0.5 diode: about 400 uA at tt, only while the node slews
XMSRC NSRC VBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16

* CODE INVERTERS
* Each bit has one 1/0.5 inverter per load unit, because the falling node pulls every conducting
* switch gate below ground through its channel. With one inverter per bit the 16-unit gate bounced
* furthest, and that bit weighed about one unit too much at ss_cold.
XMDP0 DB0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one per load unit
XMDN0 DB0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one per load unit
XMDP1 DB1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2  $ 2 units, one per load
XMDN1 DB1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2  $ 2 units, one per load
XMDP2 DB2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ 4 units, one per load
XMDN2 DB2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4  $ 4 units, one per load
XMDP3 DB3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ 8 units, one per load
XMDN3 DB3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8  $ 8 units, one per load
XMDP4 DB4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16  $ 16 units, one per load
XMDN4 DB4 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16  $ 16 units, one per load

* UNIT LOADS
* a PMOS switch passes the node's whole swing from VDD down to the output threshold; each
* unit is an inverted 0.5/0.5 NMOS gate, about 2.5 fF in the swing, 2^bit units per bit
* The units of a bit always switch together, so each bit is one switch and one gate with m and
* mult at its unit count. The kit divides their mismatch by the square root of mult, as for that
* many separate units, and the simulator evaluates two devices a bit instead of 2^(bit+1).
XSW0 S DB0 C0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCU0 VSS C0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSW1 S DB1 C1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XCU1 VSS C1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
XSW2 S DB2 C2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XCU2 VSS C2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XSW3 S DB3 C3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XCU3 VSS C3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
XSW4 S DB4 C4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XCU4 VSS C4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16

* OUTPUT
XMO1P N2 S VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO1N N2 S VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMO2P OUT N2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2N OUT N2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trim_delay
