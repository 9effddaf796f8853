.subckt dac VDD VSS NBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 ICTRL

* NBIAS FILTER
* The bias generator noise reaches ICTRL multiplied by up to eight and dominates the DAC noise,
* so NBIAS is low-pass filtered at about 480 kHz. The filter adds about 2.5 us to the power-up.
XR_filter NBIAS NBIAS_QUIET VSS sky130_fd_pr__res_xhigh_po_0p35 l=9 ; about 66 kOhm
XC_filter NBIAS_QUIET VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4 mult=4 ; 5 pF

* START-UP BYPASS
* The filter alone takes 2 to 4 us to settle from power-up, so a switch shorts it until a timer
* fed from NBIAS has charged, 0.4 to 1 us after the supply. The timer's plate falls with VDD
* through the copy's drain junction, which rearms it for the next power-up. At the operating
* point the timer sits at VDD, so decks started from it see the filter alone.
XN_timer_feed TIMER_MIRROR NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 1.7 uA
XP_timer_diode TIMER_MIRROR TIMER_MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP_timer_copy TIMER TIMER_MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC_timer TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF
XN_bypass_drive BYPASS TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP_bypass_drive BYPASS TIMER VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN_bypass NBIAS BYPASS NBIAS_QUIET VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 3 kOhm at ss, -40 C, no dummy: its turn-off charge moves the 5 pF by about 0.3 mV

* MINIMUM CURRENT
* The bias falls to two thirds of its typical current at ss and -40 C, so both ends of the
* range are 25 % above what the ring needs at tt. That keeps band 0 above 735 MHz there.
XN_min MIN_TAIL NBIAS_QUIET VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; ten reference diodes, 200 uA
XN_min_switch ICTRL VDD MIN_TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; always on, cascode at high ICTRL
* The ring's ripple on ICTRL reaches MIN_TAIL under the cascode, and XN_min's gate rectifies it
* into NBIAS_QUIET, about 0.4 mV over a microsecond at tt. The cap shunts the ripple.
XC_tail MIN_TAIL VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2 mult=2 ; 1.6 pF, tail ripple 1.7 to 0.17 mV

* UNIT BIAS
* The cell sources are long units, so they get a diode of the same units. A unit at NBIAS
* would drift by about 10 % against the L = 1 reference over the corners.
XN_unit_feed UNIT_MIRROR NBIAS_QUIET VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 20 uA, same width as the reference diode
XP_unit_diode UNIT_MIRROR UNIT_MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1 m=4 mult=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2 uA/um
XP_unit_copy UNIT_BIAS UNIT_MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=1 m=5 mult=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 5:4, 25 uA
XN_unit UNIT_BIAS UNIT_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 m=31 mult=31 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 31 units, not 32, to make up the feed loss

* LOW BIAS FOR BITS 0 TO 2
* Two units are mirrored into a diode of sixteen, so each unit at LOW_BIAS carries 1 LSB.
XN_low_feed LOW_MIRROR UNIT_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP_low_diode LOW_MIRROR LOW_MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for matching
XP_low_copy LOW_BIAS LOW_MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN_low LOW_BIAS LOW_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ROW THERMOMETER, D9 D8
Xrow1n ROW1B D9 D8 VDD VSS dac_nor2
Xrow1 ROW1 ROW1B VDD VSS dac_inv
Xrow2n ROW2B D9 VDD VSS dac_inv
Xrow2 ROW2 ROW2B VDD VSS dac_inv
Xrow3n ROW3B D9 D8 VDD VSS dac_nand2
Xrow3 ROW3 ROW3B VDD VSS dac_inv

* COLUMN THERMOMETER, D7 D6 D5
Xcol1n COL1B D7 D6 D5 VDD VSS dac_nor3
Xcol1 COL1 COL1B VDD VSS dac_inv
Xcol2n COL2B D7 D6 VDD VSS dac_nor2
Xcol2 COL2 COL2B VDD VSS dac_inv
Xcol3n COL3B D7 D6 D5 VDD VSS dac_aoi21
Xcol3 COL3 COL3B VDD VSS dac_inv
Xcol4n COL4B D7 VDD VSS dac_inv
Xcol4 COL4 COL4B VDD VSS dac_inv
Xcol5n COL5B D7 D6 D5 VDD VSS dac_oai21
Xcol5 COL5 COL5B VDD VSS dac_inv
Xcol6n COL6B D7 D6 VDD VSS dac_nand2
Xcol6 COL6 COL6B VDD VSS dac_inv
Xcol7n COL7B D7 D6 D5 VDD VSS dac_nand3
Xcol7 COL7 COL7B VDD VSS dac_inv

* UNARY CELLS
* Cell 8r+c is on when ROW(r+1) or ROW(r) and COL(c). ROW0 and COL0 are VDD, ROW4 is VSS,
* and each cell also takes the three complements for its dump path.
Xu1 VDD VSS UNIT_BIAS ICTRL ROW1 VDD COL1 ROW1B VSS COL1B dac_unary
Xu2 VDD VSS UNIT_BIAS ICTRL ROW1 VDD COL2 ROW1B VSS COL2B dac_unary
Xu3 VDD VSS UNIT_BIAS ICTRL ROW1 VDD COL3 ROW1B VSS COL3B dac_unary
Xu4 VDD VSS UNIT_BIAS ICTRL ROW1 VDD COL4 ROW1B VSS COL4B dac_unary
Xu5 VDD VSS UNIT_BIAS ICTRL ROW1 VDD COL5 ROW1B VSS COL5B dac_unary
Xu6 VDD VSS UNIT_BIAS ICTRL ROW1 VDD COL6 ROW1B VSS COL6B dac_unary
Xu7 VDD VSS UNIT_BIAS ICTRL ROW1 VDD COL7 ROW1B VSS COL7B dac_unary
Xu8 VDD VSS UNIT_BIAS ICTRL ROW2 ROW1 VDD ROW2B ROW1B VSS dac_unary
Xu9 VDD VSS UNIT_BIAS ICTRL ROW2 ROW1 COL1 ROW2B ROW1B COL1B dac_unary
Xu10 VDD VSS UNIT_BIAS ICTRL ROW2 ROW1 COL2 ROW2B ROW1B COL2B dac_unary
Xu11 VDD VSS UNIT_BIAS ICTRL ROW2 ROW1 COL3 ROW2B ROW1B COL3B dac_unary
Xu12 VDD VSS UNIT_BIAS ICTRL ROW2 ROW1 COL4 ROW2B ROW1B COL4B dac_unary
Xu13 VDD VSS UNIT_BIAS ICTRL ROW2 ROW1 COL5 ROW2B ROW1B COL5B dac_unary
Xu14 VDD VSS UNIT_BIAS ICTRL ROW2 ROW1 COL6 ROW2B ROW1B COL6B dac_unary
Xu15 VDD VSS UNIT_BIAS ICTRL ROW2 ROW1 COL7 ROW2B ROW1B COL7B dac_unary
Xu16 VDD VSS UNIT_BIAS ICTRL ROW3 ROW2 VDD ROW3B ROW2B VSS dac_unary
Xu17 VDD VSS UNIT_BIAS ICTRL ROW3 ROW2 COL1 ROW3B ROW2B COL1B dac_unary
Xu18 VDD VSS UNIT_BIAS ICTRL ROW3 ROW2 COL2 ROW3B ROW2B COL2B dac_unary
Xu19 VDD VSS UNIT_BIAS ICTRL ROW3 ROW2 COL3 ROW3B ROW2B COL3B dac_unary
Xu20 VDD VSS UNIT_BIAS ICTRL ROW3 ROW2 COL4 ROW3B ROW2B COL4B dac_unary
Xu21 VDD VSS UNIT_BIAS ICTRL ROW3 ROW2 COL5 ROW3B ROW2B COL5B dac_unary
Xu22 VDD VSS UNIT_BIAS ICTRL ROW3 ROW2 COL6 ROW3B ROW2B COL6B dac_unary
Xu23 VDD VSS UNIT_BIAS ICTRL ROW3 ROW2 COL7 ROW3B ROW2B COL7B dac_unary
Xu24 VDD VSS UNIT_BIAS ICTRL VSS ROW3 VDD VDD ROW3B VSS dac_unary
Xu25 VDD VSS UNIT_BIAS ICTRL VSS ROW3 COL1 VDD ROW3B COL1B dac_unary
Xu26 VDD VSS UNIT_BIAS ICTRL VSS ROW3 COL2 VDD ROW3B COL2B dac_unary
Xu27 VDD VSS UNIT_BIAS ICTRL VSS ROW3 COL3 VDD ROW3B COL3B dac_unary
Xu28 VDD VSS UNIT_BIAS ICTRL VSS ROW3 COL4 VDD ROW3B COL4B dac_unary
Xu29 VDD VSS UNIT_BIAS ICTRL VSS ROW3 COL5 VDD ROW3B COL5B dac_unary
Xu30 VDD VSS UNIT_BIAS ICTRL VSS ROW3 COL6 VDD ROW3B COL6B dac_unary
Xu31 VDD VSS UNIT_BIAS ICTRL VSS ROW3 COL7 VDD ROW3B COL7B dac_unary

* BINARY CELLS
Xb4 VDD VSS UNIT_BIAS ICTRL D4 dac_binary units=2
Xb3 VDD VSS UNIT_BIAS ICTRL D3 dac_binary units=1
Xb2 VDD VSS LOW_BIAS ICTRL D2 dac_binary units=4
Xb1 VDD VSS LOW_BIAS ICTRL D1 dac_binary units=2
Xb0 VDD VSS LOW_BIAS ICTRL D0 dac_binary units=1

Cw_ictrl ICTRL VSS 20f
Cw_unit UNIT_BIAS VSS 10f
Cw_low LOW_BIAS VSS 5f
.ends dac

* UNARY CELL, 32 LSB
* The steering switches decode the cell, so it holds no gates. As HIGH implies LOW, the cell
* is on for LOW and (HIGH or COLUMN). LOW is the one switch in saturation, so the source sees the
* same drain voltage whichever switches below it conduct, and those are wide to keep their drop
* small. The dump path conducts for the complement, HIGHB and (LOWB or COLUMNB).
.subckt dac_unary VDD VSS BIAS ICTRL HIGH LOW COLUMN HIGHB LOWB COLUMNB
XN_source TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four 8 LSB units
XN_low ICTRL LOW OUT_MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as the binary cells' switch
XN_high OUT_MID HIGH TAIL VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; four times LOW, a few mV of drop
XN_column OUT_MID COLUMN TAIL VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; as HIGH, so either path drops the same
XN_dump_high DUMP_MID HIGHB TAIL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; series pair, twice the binary switch
XN_dump_low VDD LOWB DUMP_MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN_dump_column VDD COLUMNB DUMP_MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends dac_unary

* BINARY CELL
.subckt dac_binary VDD VSS BIAS ICTRL D units=1
Xinvert OFF D VDD VSS dac_inv
Xdrive ON OFF VDD VSS dac_inv
XN_source TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
XN_out ICTRL ON TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN_dump VDD OFF TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dac_binary

* DECODER GATES
.subckt dac_inv Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends dac_inv

.subckt dac_nand2 Y A B VDD VSS
XNA Y A MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends dac_nand2

.subckt dac_nand3 Y A B C VDD VSS
XNA Y A MID1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB MID1 B MID2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNC MID2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends dac_nand3

.subckt dac_nor2 Y A B VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XPB Y B MID VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends dac_nor2

.subckt dac_nor3 Y A B C VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA MID1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XPB MID2 B MID1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XPC Y C MID2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends dac_nor3

* Y = not (A or (B and C))
.subckt dac_aoi21 Y A B C VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB Y B MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNC MID C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPA Y A UPPER VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XPB UPPER B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XPC UPPER C VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends dac_aoi21

* Y = not (A and (B or C))
.subckt dac_oai21 Y A B C VDD VSS
XNA Y A LOWER VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB LOWER B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNC LOWER C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB Y B MID VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XPC MID C VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends dac_oai21
