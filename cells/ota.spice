.subckt ota VIP VIN OUTP OUTN CMFB VBP VBCP VBCN VBN VDD VSS

* TAIL AND INPUT PAIR
xtail tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=120 mult=120  $ 120 PMOS units of the bias diode, 0.35 mA at tt
xinp foldn VIP tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12  $ 1.4 mS at tt, sized against its own 0.13 pF on the feedback factor
xinn foldp VIN tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12  $ matches xinp

* FOLDING SINKS
xsinkn foldn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=27 mult=27  $ 27 NMOS units, L=2 for output resistance, narrow to cut their noise
xsinkp foldp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=27 mult=27  $ matches xsinkn
xcmn foldn CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=27 mult=27  $ half of each sink, so the CMFB node sits at VBN
xcmp foldp CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=27 mult=27  $ matches xcmn

* NMOS CASCODES
xcasn OUTN VBCN foldn VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74  $ L=1 trades gain against capacitance at the folding node
xcasp OUTP VBCN foldp VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74  $ matches xcasn

* PMOS SOURCES AND CASCODES
xtopn srcn VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=47 mult=47  $ 47 PMOS units, 0.14 mA, so each side slews at about 90 V/us
xtopp srcp VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=47 mult=47  $ matches xtopn
xpcn OUTN VBCP srcn VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=40 mult=40  $ L=2 for gain, wide to fit the top 0.6 V of swing at ss_cold
xpcp OUTP VBCP srcp VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=40 mult=40  $ matches xpcn

.ends ota
