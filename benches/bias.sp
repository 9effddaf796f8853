Bias reference, start-up from a VDD ramp
.include header.spice
.include cells.spice

* SUPPLY RAMP
Vsupply VDD 0 pwl(0 0 1u 0 11u {vdd})
Vbias_supply VDD VDD_BIAS 0
Xbias VDD_BIAS 0 NBIAS PBIAS bias

* CONSUMER COPIES
* Each copy holds its drain at the diode voltage, so it carries the reference exactly.
Edrain_n DRAIN_N 0 NBIAS 0 1
Vsense_n DRAIN_N DRAIN_NM 0
XN_copy DRAIN_NM NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Edrain_p DRAIN_P 0 PBIAS 0 1
Vsense_p DRAIN_PM DRAIN_P 0
XP_copy DRAIN_PM PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
tran 5n 16u 0 5n uic
meas tran iref find i(Vsense_n) at=16u
meas tran iref_p find i(Vsense_p) at=16u
meas tran nbias_v find v(NBIAS) at=16u
meas tran pbias_v find v(PBIAS) at=16u
meas tran isupply find i(Vbias_supply) at=16u
meas tran start_s when i(Vsense_n)=0.9*iref rise=1
meas tran vdd_start find v(VDD) when i(Vsense_n)=0.9*iref rise=1
let iref_ua = iref*1e6
let iref_p_ua = iref_p*1e6
let isupply_ua = isupply*1e6
let start_us = start_s*1e6
echo "iref_ua = $&iref_ua"
echo "iref_p_ua = $&iref_p_ua"
echo "nbias_v = $&nbias_v"
echo "pbias_v = $&pbias_v"
echo "isupply_ua = $&isupply_ua"
echo "start_us = $&start_us"
echo "vdd_start_v = $&vdd_start"
.endc
.end
