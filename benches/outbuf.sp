Output buffer into the clock spine at 700 MHz
.include header.spice
.include cells.spice

.param period=1.4286n

* RING-LIKE DRIVE
* The pulse passes an inverter sized like the ring multiplexer output stage, so IN has ring edges.
Vsupply VDD 0 {vdd}
Vclock CLOCK 0 pulse(0 {vdd} 0.2n 60p 60p {period/2-60p} {period})
XN_drive DRIVE CLOCK 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP_drive DRIVE CLOCK VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Vin_sense DRIVE IN 0
Cring IN 0 8f ; ring stage and counter inputs on OUT

* BUFFER AND CLOCK SPINE
Vbuffer_supply VDD VDD_BUFFER 0
Xoutbuf VDD_BUFFER 0 IN OUT outbuf
Cspine OUT 0 150f

.control
set num_threads=1
tran 1p 17.1432n
let period = 1.4286e-9
let supply = v(VDD)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
meas tran tpd_rise trig v(IN) val=$&half rise=7 targ v(OUT) val=$&half rise=7
meas tran tpd_fall trig v(IN) val=$&half fall=7 targ v(OUT) val=$&half fall=7
meas tran trise trig v(OUT) val=$&low rise=7 targ v(OUT) val=$&high rise=7
meas tran tfall trig v(OUT) val=$&high fall=7 targ v(OUT) val=$&low fall=7
meas tran in_rise trig v(IN) val=$&low rise=7 targ v(IN) val=$&high rise=7
let t_start = 6*period
let t_stop = 11*period
meas tran qbuffer integ i(Vbuffer_supply) from=$&t_start to=$&t_stop
meas tran in_low when v(IN)=$&low rise=7
let t_in_start = in_low - period/4
let t_in_end = in_low + period/4
meas tran qin integ i(Vin_sense) from=$&t_in_start to=$&t_in_end
let tpd_ps = 0.5*(tpd_rise + tpd_fall)*1e12
let tpd_rise_ps = tpd_rise*1e12
let tpd_fall_ps = tpd_fall*1e12
let trise_ps = trise*1e12
let tfall_ps = tfall*1e12
let in_edge_ps = in_rise*1e12
let power_uw = qbuffer*supply/(5*period)*1e6
let cin_ff = qin/supply*1e15 - 8
echo "tpd_ps = $&tpd_ps"
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "trise_ps = $&trise_ps"
echo "tfall_ps = $&tfall_ps"
echo "power_uw = $&power_uw"
echo "in_edge_ps = $&in_edge_ps"
echo "cin_ff = $&cin_ff"
.endc
.end
