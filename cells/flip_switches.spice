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
XS3AP OUTP IAP HA HAB VDD VSS bootstrap_switch
XS3AN OUTN IAN HA HAB VDD VSS bootstrap_switch
XS3BP OUTP IBP HB HBB VDD VSS bootstrap_switch
XS3BN OUTN IBN HB HBB VDD VSS bootstrap_switch

* OTA INPUTS TO VCMI DURING RESET
* With the outputs held at VCM at the same time, path B leaves reset holding VCM - VCMI on
* every capacitor, whatever charge they powered up with.
XS6P VIP RS VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6N VIN RS VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends flip_switches
