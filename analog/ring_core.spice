.subckt ring_core_mux VDD VSS INJ SEL OSC S1 OUT

* ARM LATCH
* ARMB = not (SEL and KEEP and (G and S1 or ARM)), G = INJ and OSC both low. ARM enables the
* INJ side and ARMB the OSC side, so OUT follows OSC until the window has armed. A window that
* opens after the reference has risen never arms and leaves that cycle to the ring. S1 high
* means the ring's own edge has left the first stage, so an early reference edge can't catch
* it and stall the ring. SEL sits on top of the stack, whose lower nodes are low by then.
XMa1 ARMB SEL a1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa2 a1 KEEP a2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa3 a2 G a3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa4 a3 S1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.2 ns from REF at ss, 1.71 V, -40 C
XMa5 a2 ARM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; hold only
XMa6 ARMB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the close
XMa7 ARMB KEEP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the time-out
XMa8 ARMB ARM a4 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; restores ARMB when REF rises in mid-set
XMa9 a4 G VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMa10 a4 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMin ARM ARMB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip ARM ARMB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* BOTH INPUTS LOW
XMgn1 G INJ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgn2 G OSC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgp1 g1 INJ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMgp2 G OSC g1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* RING EDGE TIME-OUT
* While armed, DOSC is OSC inverted. When the ring's own edge has risen and the reference has
* not come within the chain's delay, KEEP falls and the OSC side takes OUT, so OUT never waits
* for a reference edge. The chain holds a reference up to about 3 % late at N = 7, and keeps
* OUT's longest period under 1.45 ring periods at 735 MHz at ss, 1.71 V, -40 C. In lock the reference has raised OUT by then, so the hand-over, which
* comes before the counter closes the window, leaves OUT high.
XMk1n k1 DOSC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMk1p k1 DOSC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMk2n k2 k1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMk2p k2 k1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMk3n k3 k2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMk3p k3 k2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMk4n KEEP k3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMk4p KEEP k3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMj1n j1 DINJ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; DINJ loaded as DOSC
XMj1p j1 DINJ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26

* INPUT NANDS
* Each input drives one enabled and one disabled NAND whatever the window does, so its load does
* not move with it. Data sits on the top device, whose source is already low when it switches.
XMan1 NINJ INJ an VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMan2 an ARM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMap1 NINJ INJ VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMap2 NINJ ARM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn1 NOSC OSC bn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn2 bn ARMB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp1 NOSC OSC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp2 NOSC ARMB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DUMMY NANDS
* DOSC also starts the time-out chain.
XMcn1 DINJ INJ cn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcn2 cn ARMB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcp1 DINJ INJ VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcp2 DINJ ARMB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn1 DOSC OSC dn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn2 dn ARM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp1 DOSC OSC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp2 DOSC ARM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT NAND
* Two stacks in opposite order give NINJ and NOSC the same pull-down delay.
XMon1 OUT NINJ on1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMon2 on1 NOSC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMon3 OUT NOSC on2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMon4 on2 NINJ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMop1 OUT NINJ VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMop2 OUT NOSC VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* WIRE LOADS
Cw_ninj NINJ VSS 1f
Cw_nosc NOSC VSS 1f
Cw_dinj DINJ VSS 0.5f
Cw_dosc DOSC VSS 0.5f
Cw_arm ARM VSS 1.5f
Cw_armb ARMB VSS 1.5f
Cw_g G VSS 1f
Cw_keep KEEP VSS 1f
.ends ring_core_mux

.subckt ring_core_stage VDD VSS IN PG NG B0 B1 B2 B3 B4 OUT

* STARVED INVERTER
* Twice the current and width of a single copy, so that the kit generator's 2.8 um bank units
* set the band steps against a stage, not the fixed loads on OUT and OSC.
XMps sp PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; copies ICTRL 2:1
XMp OUT IN sp VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; strong, so the starve devices set the edge
XMn OUT IN sn VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMns sn NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 3/2 of ICTRL

* BAND BANK
* The switch sits between the stage output and its capacitor, whose other plate is VSS. An off
* unit's node then does not swing and needs no DC path, and band 0 sees only the switches'
* drains. An on switch passes the low swing fully and the high swing to about a threshold below
* VDD, which sets the bits' weight at each corner. The switches are binary, one lvt finger a
* unit, so every bit has the same time constant.
XC0 c0 VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 m=1 ; 17 fF unit, above the generator's 2 um
XC1 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 m=2
XC2 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 m=4
XC3 c3 VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 m=8
XC4 c4 VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 m=16
XS0 OUT B0 c0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1 OUT B1 c1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2 OUT B2 c2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3 OUT B3 c3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4 OUT B4 c4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOADS
Cw_out OUT VSS 3f
Cw_c0 c0 VSS 0.3f
Cw_c1 c1 VSS 0.3f
Cw_c2 c2 VSS 0.5f
Cw_c3 c3 VSS 1f
Cw_c4 c4 VSS 1.5f
.ends ring_core_stage

.subckt ring_core VDD VSS INJ SEL B0 B1 B2 B3 B4 ICTRL OSC OUT

* STARVE MIRROR
* ICTRL sits 0.6 to 0.9 V below VDD over the DAC range and corners (0.87 V at ss, 1.71 V, -40 C),
* inside the DAC's headroom.
XMpd ICTRL ICTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMpm NG ICTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1/4 of ICTRL
XMnd NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MULTIPLEXER AND STAGES
Xmux VDD VSS INJ SEL OSC S1 OUT ring_core_mux
Xs1 VDD VSS OUT ICTRL NG B0 B1 B2 B3 B4 S1 ring_core_stage
Xs2 VDD VSS S1 ICTRL NG B0 B1 B2 B3 B4 S2 ring_core_stage
Xs3 VDD VSS S2 ICTRL NG B0 B1 B2 B3 B4 OSC ring_core_stage

* WIRE LOADS
Cw_out OUT VSS 3f
Cw_osc OSC VSS 3f
Cw_s1 S1 VSS 1.5f
Cw_s2 S2 VSS 1.5f
Cw_ng NG VSS 3f
Cw_ictrl ICTRL VSS 4f
Cw_b0 B0 VSS 3f
Cw_b1 B1 VSS 3f
Cw_b2 B2 VSS 3f
Cw_b3 B3 VSS 3f
Cw_b4 B4 VSS 3f
.ends ring_core
