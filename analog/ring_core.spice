.subckt ring_core_mux VDD VSS INJ SEL OSC OUT

* SELECT COMPLEMENT
XMsn SELB SEL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsp SELB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* INJECTION ARM
* The INJ side is enabled from ARM, not SEL. ARM rises only while INJ is low inside the window,
* so a window that opens while the reference is still high holds OUT low until the next
* reference edge instead of passing REF's level at once; and ARM falls two gates after SEL,
* one gate after the OSC side has taken OUT over, so OUT does not dip when the window closes.
* ARMB = not (SEL and (DINJ or ARM)), an OAI21 with ARM fed back; DINJ is not INJ while ARM is low.
XMrn1 ARMB SEL rn VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; a two-high stack, slower than SELB, which only has to be up before the reference edge
XMrn2 rn DINJ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMrn3 rn ARM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMrp1 ARMB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; the close path: one device, as fast as the SELB inverter's rise
XMrp2 ARMB DINJ rp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; held state only, kept small
XMrp3 rp ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMin ARM ARMB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the INJ NAND as SELB drives the OSC NAND
XMip ARM ARMB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* INPUT NANDS
* Each input drives one enabled and one disabled NAND whatever SEL is, so its load does not
* move with SEL. Data sits on the top device, whose source is already low when it switches.
XMan1 NINJ INJ an VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMan2 an ARM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMap1 NINJ INJ VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMap2 NINJ ARM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn1 NOSC OSC bn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn2 bn SELB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp1 NOSC OSC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp2 NOSC SELB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DUMMY NANDS
* The INJ dummy, enabled from ARMB, also gives the arm its inverted reference.
XMcn1 DINJ INJ cn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcn2 cn ARMB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcp1 DINJ INJ VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcp2 DINJ ARMB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn1 DOSC OSC dn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn2 dn SEL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp1 DOSC OSC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp2 DOSC SEL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
Cw_selb SELB VSS 1.5f
Cw_arm ARM VSS 1.5f
Cw_armb ARMB VSS 1f
.ends ring_core_mux

.subckt ring_core_stage VDD VSS IN PG NG B0 B1 B2 B3 B4 OUT

* STARVED INVERTER
* Sized against the bank: an 11 fF unit seen in full is a step of 13 % from band 0 to band 1
* at tt, inside band 0's fine span of 22 %. The starve copies of 9:4 and 7:4 of ICTRL (2:1 and
* 3:2 with the bank this replaces) carry band 0 above 735 MHz at ss, 1.71 V, -40 C against
* the switches' drains and the keepers.
XMps sp PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=9 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; copies ICTRL 9:4
XMp OUT IN sp VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; strong, so the starve devices set the edge
XMn OUT IN sn VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMns sn NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 7/4 of ICTRL

* BAND BANK
* One plate of each unit is on the stage output; the switch grounds the other plate, xk, with
* its full gate drive whatever OUT does, so an on unit is a plain 11 fF load that is charged
* afresh each half period (a period memory of 0.1 ps a ps at slow, against 1.44 for a switch
* between OUT and the unit). A switch between OUT and the unit would charge it as a source follower
* toward a threshold below VDD, and the charge left when the edge turns would carry into the
* next period (Ring core note, Design failures). Bit k has 2^k units and 2^k switch fingers,
* so every bit has the same time constant.
* An off unit is two capacitances in series, the unit and xk's stray, so the stage sees about
* the stray alone. The keeper holds xk at OUT's level when the bit is off, so the plate follows
* OUT and never swings below VSS to forward-bias the switch's drain; it is off when the switch
* is on. The layout should give xk the plate with the smaller stray capacitance.
XC0 OUT x0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.4 m=1 ; 11 fF unit, above the generator's 2 um
XC1 OUT x1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.4 m=2
XC2 OUT x2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.4 m=4
XC3 OUT x3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.4 m=8
XC4 OUT x4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.4 m=16
XS0 x0 B0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; one finger a unit
XS1 x1 B1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2 x2 B2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3 x3 B3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4 x4 B4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK0 x0 B0 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; least device: its channel loads band 0
XK1 x1 B1 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2 x2 B2 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK3 x3 B3 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK4 x4 B4 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOADS
Cw_out OUT VSS 3f
Cw_x0 x0 VSS 0.3f
Cw_x1 x1 VSS 0.3f
Cw_x2 x2 VSS 0.5f
Cw_x3 x3 VSS 1f
Cw_x4 x4 VSS 1.5f
.ends ring_core_stage

.subckt ring_core VDD VSS INJ SEL B0 B1 B2 B3 B4 ICTRL OSC OUT

* STARVE MIRROR
* ICTRL sits 0.6 to 0.9 V below VDD over the DAC range and corners (0.87 V at ss, 1.71 V, -40 C),
* inside the DAC's headroom.
XMpd ICTRL ICTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMpm NG ICTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1/4 of ICTRL
XMnd NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MULTIPLEXER AND STAGES
Xmux VDD VSS INJ SEL OSC OUT ring_core_mux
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
