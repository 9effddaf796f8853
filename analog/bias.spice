.subckt bias VDD VSS NBIAS PBIAS

* BETA MULTIPLIER
XN1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NBIAS diode, 5 uA/um
XN2 PBIAS NBIAS SOURCE VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four times XN1
XP1 NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; PBIAS diode, 2 uA/um
XR1 SOURCE VSS VSS sky130_fd_pr__res_high_po_0p69 l=8.28 ; sets 20 uA a branch

* START-UP
XP3 KICK VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up
XN3 KICK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 PBIAS KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

Cw_nbias NBIAS VSS 10f
Cw_pbias PBIAS VSS 10f
.ends bias
