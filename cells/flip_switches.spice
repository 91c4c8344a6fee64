* Top-plate switches S2 and S4 and the output switches S3 of both paths.
* Each top plate goes to the OTA input of the opposite sign, so a held capacitor closes a
* negative-feedback loop from OUTP to VIN and from OUTN to VIP.
.subckt flip_switches IAP IAN IBP IBN TAP TAN TBP TBN VIP VIN OUTP OUTN VCMI PAE PBE HA HAB HB HBB RS VDD VSS

* S2, TOP PLATE TO VCMI WHILE TRACKING
* W=12 keeps 150 Ohm or less at 0.45 V overdrive, ss_cold, so its mismatch adds little skew
XS2AP TAP PAE VCMI VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS2AN TAN PAE VCMI VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS2BP TBP PBE VCMI VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS2BN TBN PBE VCMI VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* S4, TOP PLATE TO THE OTA INPUT WHILE HOLDING
* same size as S2, its resistance sits inside the hold loop
XS4AP TAP HA VIN VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS4AN TAN HA VIP VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS4BP TBP HB VIN VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS4BN TBN HB VIP VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* S3, OUTPUT TO THE INPUT PLATE WHILE HOLDING
* bootstrapped from the OTA side, because a transmission gate at mid-supply is off at ss_cold
XS3AP OUTP IAP HAD HADB VDD VSS bootstrap_switch
XS3AN OUTN IAN HAD HADB VDD VSS bootstrap_switch
XS3BP OUTP IBP HBD HBDB VDD VSS bootstrap_switch
XS3BN OUTN IBN HBD HBDB VDD VSS bootstrap_switch

* S3 PHASES, DELAYED
* Four inverters (HADB after three, HAD after four) make S3 open about 0.1 ns after S4. The
* boosted gate of S3 falls from the output level plus the boost, and if S4 still conducts, the
* charge it kicks into the input plate reaches the OTA input and is carried into the next
* path's hold.
XDA1P HAD1 HA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum length, PMOS twice the NMOS for even edges
XDA1N HAD1 HA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA2P HAD2 HAD1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDA2N HAD2 HAD1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA3P HADB HAD2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDA3N HADB HAD2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA4P HAD HADB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ each stage drives only the small control gates of two S3
XDA4N HAD HADB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB1P HBD1 HB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDB1N HBD1 HB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB2P HBD2 HBD1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDB2N HBD2 HBD1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB3P HBDB HBD2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDB3N HBDB HBD2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB4P HBD HBDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDB4N HBD HBDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA INPUTS EQUALISED BETWEEN THE HOLDS
* Two series pairs short VIP to VIN while HAB and HBB are both high, so that the difference the
* last hold leaves on the OTA inputs is not carried into the next path's hold. HAB and HBB fall
* one inverter ahead of HA and HB rise, so the short opens before the next S4 closes. The pairs
* are crossed because the device that opens puts more of its channel charge on the OTA input
* than on the series node. One pair puts it on VIP and the other on VIN, so it is common mode
* for either path.
XEQ1 VIP HAB EQ1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small charge, still removes about 70 % of the difference in the 0.15 ns it conducts alone at ff_hot
XEQ2 EQ1 HBB VIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEQ3 VIP HBB EQ2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEQ4 EQ2 HAB VIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA INPUTS TO VCMI DURING RESET
* With the outputs held at VCM at the same time, path B leaves reset holding VCM - VCMI on
* every capacitor, whatever charge they powered up with.
XS6P VIP RS VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6N VIN RS VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends flip_switches
