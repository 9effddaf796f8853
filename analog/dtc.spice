.subckt dtc VDD VSS NBIAS IN C0 C1 C2 C3 C4 C5 C6 OUT

* LOCAL BIAS
* The starve mirror's gate sees a charge kick on every edge, and its channel rectifies part of it.
* On NBIAS that lifted the DAC's filtered bias by 1.5 mV and drifted the ring, so NBIAS now sees
* only the feed's gate, whose drain sits on a PMOS diode, and the kicks land on a local diode.
XMfeed pm NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 7 uA, long for matching between the two DTCs
XMpd pm pm VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; leaves the feed 0.17 V above saturation at ss, 1.71 V, -40 C
XMpc nbf pm VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnd nbf nbf VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as the feed, so nbf sits at NBIAS
XMdec VSS nbf VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 0.9 pF, kicks return within the edge

* INPUT REPLICA OF THE MULTIPLEXER PATH
* The ring's multiplexer passes OSC or the reference through an enabled NAND and its output
* NAND. The same two gates, with their other inputs high, start the DTC at the multiplexer's
* own input threshold, so a slow OSC edge delays the DTC and the multiplexer alike. Fed
* straight from IN, the starved inverter fired near the NMOS threshold, and the offset grew
* by about 9 ps for every 100 ps of OSC rise time.
XMan1 na IN an VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the multiplexer's input NAND
XMan2 an VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMap1 na IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMap2 na VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off, drain load as in the multiplexer
XMon1 rin na on1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the multiplexer's output NAND
XMon2 on1 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMon3 rin VDD on2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMon4 on2 na VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMop1 rin na VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMop2 rin VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; off

* STARVED INVERTER
* The switch sits between the output and the mirror. With the mirror on the output, its channel
* charge lifted the output by 0.7 V at each rising IN.
XMpu x rin VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; x back within 1 mV of VDD at code 127 in the 700 ps low phase of OSC, slow corner
XMsw x rin s VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcs s nbf VSS VSS sky130_fd_pr__nfet_01v8 w=39 l=1 ad=11.31 as=11.31 pd=78.58 ps=78.58 ; 195 uA, about 1 ps per LSB at tt

* LOAD BIT DRIVERS
* Both devices grow with the bit. A clear bit's source and drain must hold VDD while the output
* falls, otherwise the load follows it and the upper bits weigh more than their share. With
* minimum pull-ups the MSB step was 5.6 LSB.
XMb0n c0b C0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb0p c0b C0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb1n c1b C1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb1p c1b C1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb2n c2b C2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb2p c2b C2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb3n c3b C3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb3p c3b C3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb4n c4b C4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb4p c4b C4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb5n c5b C5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb5p c5b C5 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb6n c6b C6 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb6p c6b C6 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* SWITCHED MOS LOADS
* A set bit grounds the source and drain of its load, which then inverts over the whole swing
* from VDD down to the restoring inverter's trip. A clear bit holds them at VDD and leaves
* about half the capacitance.
XMl0 c0b x c0b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.3 fF step
XMl1 c1b x c1b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl2 c2b x c2b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl3 c3b x c3b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl4 c4b x c4b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl5 c5b x c5b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl6 c6b x c6b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42

* RESTORING INVERTER
XMon OUT x VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMop OUT x VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
Cw_x x VSS 15f ; met1 over 127 gates at 0.5 um pitch (70 um at 0.15 fF/um) and their poly heads
Cw_na na VSS 1f
Cw_rin rin VSS 1f
Cw_s s VSS 1f
.ends dtc
