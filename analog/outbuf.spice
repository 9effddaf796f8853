.subckt outbuf VDD VSS IN OUT

* TAPERED CHAIN, FANOUT ABOUT 3
* The pfets are 2.5 times the nfets, because the slow corner rise edge sets the last stage.
XN1 S1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; smallest input, loads the ring
XP1 S1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3 as=0.3 pd=2.68 ps=2.68
XN2 S2 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XP2 S2 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN3 S3 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3 S3 S2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN4 OUT S3 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP4 OUT S3 VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

Cw_s1 S1 VSS 0.5f
Cw_s2 S2 VSS 1f
Cw_s3 S3 VSS 2f
Cw_out OUT VSS 5f
.ends outbuf
