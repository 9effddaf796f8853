.subckt jarim_analog VDD VSS VDDL REF_IN CLKOUT REFB PDQ TC
+ L_B0 L_B1 L_B2 L_B3 L_B4 L_D0 L_D1 L_D2 L_D3 L_D4
+ L_D5 L_D6 L_D7 L_D8 L_D9 L_CR0 L_CR1 L_CR2 L_CR3 L_CR4
+ L_CR5 L_CR6 L_CO0 L_CO1 L_CO2 L_CO3 L_CO4 L_CO5 L_CO6 L_GATE
+ L_N0 L_N1 L_N2 L_RSTB

* LOGIC INTERFACE
* Each logic output reaches its analog input through a kit buf_2 on the logic supply,
* so the analog supply current excludes the drivers.
Xbuf_b0 L_B0 VSS VSS VDDL VDDL B0 sky130_fd_sc_hd__buf_2
Xbuf_b1 L_B1 VSS VSS VDDL VDDL B1 sky130_fd_sc_hd__buf_2
Xbuf_b2 L_B2 VSS VSS VDDL VDDL B2 sky130_fd_sc_hd__buf_2
Xbuf_b3 L_B3 VSS VSS VDDL VDDL B3 sky130_fd_sc_hd__buf_2
Xbuf_b4 L_B4 VSS VSS VDDL VDDL B4 sky130_fd_sc_hd__buf_2
Xbuf_d0 L_D0 VSS VSS VDDL VDDL D0 sky130_fd_sc_hd__buf_2
Xbuf_d1 L_D1 VSS VSS VDDL VDDL D1 sky130_fd_sc_hd__buf_2
Xbuf_d2 L_D2 VSS VSS VDDL VDDL D2 sky130_fd_sc_hd__buf_2
Xbuf_d3 L_D3 VSS VSS VDDL VDDL D3 sky130_fd_sc_hd__buf_2
Xbuf_d4 L_D4 VSS VSS VDDL VDDL D4 sky130_fd_sc_hd__buf_2
Xbuf_d5 L_D5 VSS VSS VDDL VDDL D5 sky130_fd_sc_hd__buf_2
Xbuf_d6 L_D6 VSS VSS VDDL VDDL D6 sky130_fd_sc_hd__buf_2
Xbuf_d7 L_D7 VSS VSS VDDL VDDL D7 sky130_fd_sc_hd__buf_2
Xbuf_d8 L_D8 VSS VSS VDDL VDDL D8 sky130_fd_sc_hd__buf_2
Xbuf_d9 L_D9 VSS VSS VDDL VDDL D9 sky130_fd_sc_hd__buf_2
Xbuf_cr0 L_CR0 VSS VSS VDDL VDDL CR0 sky130_fd_sc_hd__buf_2
Xbuf_cr1 L_CR1 VSS VSS VDDL VDDL CR1 sky130_fd_sc_hd__buf_2
Xbuf_cr2 L_CR2 VSS VSS VDDL VDDL CR2 sky130_fd_sc_hd__buf_2
Xbuf_cr3 L_CR3 VSS VSS VDDL VDDL CR3 sky130_fd_sc_hd__buf_2
Xbuf_cr4 L_CR4 VSS VSS VDDL VDDL CR4 sky130_fd_sc_hd__buf_2
Xbuf_cr5 L_CR5 VSS VSS VDDL VDDL CR5 sky130_fd_sc_hd__buf_2
Xbuf_cr6 L_CR6 VSS VSS VDDL VDDL CR6 sky130_fd_sc_hd__buf_2
Xbuf_co0 L_CO0 VSS VSS VDDL VDDL CO0 sky130_fd_sc_hd__buf_2
Xbuf_co1 L_CO1 VSS VSS VDDL VDDL CO1 sky130_fd_sc_hd__buf_2
Xbuf_co2 L_CO2 VSS VSS VDDL VDDL CO2 sky130_fd_sc_hd__buf_2
Xbuf_co3 L_CO3 VSS VSS VDDL VDDL CO3 sky130_fd_sc_hd__buf_2
Xbuf_co4 L_CO4 VSS VSS VDDL VDDL CO4 sky130_fd_sc_hd__buf_2
Xbuf_co5 L_CO5 VSS VSS VDDL VDDL CO5 sky130_fd_sc_hd__buf_2
Xbuf_co6 L_CO6 VSS VSS VDDL VDDL CO6 sky130_fd_sc_hd__buf_2
Xbuf_gate L_GATE VSS VSS VDDL VDDL GATE sky130_fd_sc_hd__buf_2
Xbuf_n0 L_N0 VSS VSS VDDL VDDL N0 sky130_fd_sc_hd__buf_2
Xbuf_n1 L_N1 VSS VSS VDDL VDDL N1 sky130_fd_sc_hd__buf_2
Xbuf_n2 L_N2 VSS VSS VDDL VDDL N2 sky130_fd_sc_hd__buf_2
Xbuf_rstb L_RSTB VSS VSS VDDL VDDL RSTB sky130_fd_sc_hd__buf_2

* BIAS AND FINE TUNING
Xbias VDD VSS NBIAS PBIAS bias
Xdac VDD VSS NBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 ICTRL dac

* RING
Xrefbuf VDD VSS REF_IN REFB refbuf
Xring VDD VSS REFB SEL B0 B1 B2 B3 B4 ICTRL OSC OUT ring_core
Xcounter VDD VSS OUT OSC RSTB N0 N1 N2 GATE SEL TC counter
Xoutbuf VDD VSS OUT CLKOUT outbuf

* DETECTOR AND DTC PAIR
Xdtc_ref VDD VSS NBIAS REFB CR0 CR1 CR2 CR3 CR4 CR5 CR6 PDCLK dtc
Xdtc_osc VDD VSS NBIAS OSC CO0 CO1 CO2 CO3 CO4 CO5 CO6 PDDATA dtc
Xpd VDD VSS PDCLK PDDATA PDQ PDQB pd

* WIRE LOADS
Cw_refb REFB VSS 4f
Cw_pdclk PDCLK VSS 2f
Cw_pddata PDDATA VSS 2f
Cw_sel SEL VSS 3f
Cw_tc TC VSS 3f
Cw_ictrl ICTRL VSS 5f
Cw_pdq PDQ VSS 2f
.ends jarim_analog
