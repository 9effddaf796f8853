* counter testbench: select window, terminal count, moduli, gate, speed
.include header.spice
.include cells.spice

.param per=1.3605n
.param lead={per/8}
.param edge=80p
.param high={per/2}
.param nsel=7
.param tgate=1u

* SUPPLIES
Vsup vdd 0 {vdd}
Vcnt vddc 0 {vdd}

* CLOCK AND OSC DRIVERS
* OSC is CLK inverted and delayed by half a period less one stage, which for a square
* wave is CLK advanced by one stage (lead). A negative lead models an early reference.
Vclkin clkin 0 pulse(0 {vdd} {high} {edge} {edge} {per-high-edge} {per})
Xdclkn clkd clkin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdclkp clkd clkin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cring clkd 0 6f $ first ring stage and output buffer on OUT
Vmclk clkd clk 0

Voscin oscin 0 pulse(0 {vdd} {high-lead} {edge} {edge} {per-high-edge} {per})
Xdoscn oscd oscin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdoscp oscd oscin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cosc oscd 0 5.3f $ osc-side DTC input
Vmosc oscd osc 0

* LOGIC INPUTS THROUGH BUF_2
Vrstb rstbin 0 pwl(0 0 4n 0 4.1n {vdd})
Vgate gatein 0 pwl(0 0 {tgate} 0 {tgate+0.1n} {vdd})
Vn0 n0in 0 {vdd*(nsel-4-2*floor((nsel-4)/2))}
Vn1 n1in 0 {vdd*floor((nsel-4)/2)}
Vn2 n2in 0 {vdd}
Xbrst rstbin 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
Xbgate gatein 0 0 vdd vdd gate sky130_fd_sc_hd__buf_2
Xbn0 n0in 0 0 vdd vdd n0 sky130_fd_sc_hd__buf_2
Xbn1 n1in 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_2
Xbn2 n2in 0 0 vdd vdd n2 sky130_fd_sc_hd__buf_2

* COUNTER AND LOADS
Xdut vddc 0 clk osc rstb n0 n1 n2 gate sel tc counter

* MULTIPLEXER ON SEL
* The ring's own multiplexer loads SEL. Its reference input switches with CLK, as it does at
* the replaced edge, and its ring input is OSC ahead of the counter's ammeter.
Xbinj clkin 0 0 vdd vdd inj sky130_fd_sc_hd__buf_2
Xmux vdd 0 inj sel oscd muxout ring_core_mux
Cw_sel sel 0 3f $ top-level wire
Cw_muxout muxout 0 3f
Xbtc tc 0 0 vdd vdd tcbuf sky130_fd_sc_hd__buf_2
Cwire_tc tc 0 2f

.options method=trap
.control
set num_threads=1

* N = 7 AT 735 MHZ, GATE RAISED AT 40 NS
setplot const
let per = 1/735e6
let lead = per/8
alterparam per = $&per
alterparam lead = $&lead
alterparam nsel = 7
alterparam tgate = 40n
reset
let tstop = 42n + 29*per
tran 2p $&tstop 0 10p
let vh = v(vdd)[0]/2
set vh = $&vh
meas tran tselr when v(sel)=$vh rise=2
meas tran tclkf when v(clk)=$vh fall=last to=$&tselr
meas tran tself when v(sel)=$vh fall=2
meas tran tclkr when v(clk)=$vh rise=last to=$&tself
meas tran tarmf when v(xdut.armb)=$vh fall=2
meas tran tarmclk when v(clk)=$vh fall=1 from=$&tarmf
let t_set_ps = (tselr - tclkf)*1e12
let t_clear_ps = (tself - tclkr)*1e12
let arm_lead_ps = (tarmclk - tarmf)*1e12
set t_set_ps = $&t_set_ps
set t_clear_ps = $&t_clear_ps
set arm_lead_ps = $&arm_lead_ps
let vlo = 0.2*v(vdd)[0]
let vhi = 0.8*v(vdd)[0]
meas tran sel_rise trig v(sel) val=$&vlo rise=2 targ v(sel) val=$&vhi rise=2
meas tran sel_fall trig v(sel) val=$&vhi fall=2 targ v(sel) val=$&vlo fall=2
let sel_rise_ps = sel_rise*1e12
let sel_fall_ps = sel_fall*1e12
set sel_rise_ps = $&sel_rise_ps
set sel_fall_ps = $&sel_fall_ps

* Each count window spans 3N cycles and starts half a cycle before a TC edge, so
* every count must be 3. The modulus is the mean of two TC intervals in cycles.
let n = length(time)
let tt = time[1,n-1]
let tcn = v(tc) gt $vh
let seln = v(sel) gt $vh
let tcrise = tcn[1,n-1]*(1 - tcn[0,n-2])
let selrise = seln[1,n-1]*(1 - seln[0,n-2])
meas tran tc1 when v(tc)=$vh rise=1 from=6n
meas tran tc2 when v(tc)=$vh rise=2 from=6n
meas tran tc3 when v(tc)=$vh rise=3 from=6n
let mod_n7 = (tc3 - tc1)/(2*per)
let spread_n7 = abs(tc3 - 2*tc2 + tc1)/per
set mod_n7 = $&mod_n7
set spread_n7 = $&spread_n7
let tw1 = tc1 - per/2
meas tran tg1 when v(tc)=$vh rise=1 from=42n
let tw2 = tg1 - per/2
let win1 = (tt gt tw1)*(tt lt tw1 + 21*per)
let win2 = (tt gt tw2)*(tt lt tw2 + 21*per)
let tc_count = mean(tcrise*win1)*length(tt)
let sel_count = mean(selrise*win1)*length(tt)
let tc_count_gated = mean(tcrise*win2)*length(tt)
let gated_sel_mv = 1000*vecmax(v(sel)*(time gt 42n))
set tc_count = $&tc_count
set sel_count = $&sel_count
set tc_count_gated = $&tc_count_gated
set gated_sel_mv = $&gated_sel_mv

* input charge on a rising edge
meas tran tck when v(clk)=$vh rise=12
let t1 = tck - per/4
let t2 = tck + per/4
meas tran qclk integ i(vmclk) from=$&t1 to=$&t2
meas tran tos when v(osc)=$vh rise=12
let t1 = tos - per/4
let t2 = tos + per/4
meas tran qosc integ i(vmosc) from=$&t1 to=$&t2
let cin_clk_ff = qclk/v(vdd)[0]*1e15
let cin_osc_ff = qosc/v(vdd)[0]*1e15
set cin_clk_ff = $&cin_clk_ff
set cin_osc_ff = $&cin_osc_ff

* EARLY REFERENCE, OSC RISES 150 PS AFTER CLK
alterparam tgate = 1u
alterparam lead = -150p
reset
setplot const
let tstop = 6n + 10*per
tran 2p $&tstop 0 10p
meas tran tself when v(sel)=$vh fall=1
meas tran toscr when v(osc)=$vh rise=last to=$&tself
meas tran tclkr when v(clk)=$vh rise=last to=$&tself
let t_clear_osc_ps = (tself - toscr)*1e12
let clear_after_clk_ps = (tself - tclkr)*1e12
set t_clear_osc_ps = $&t_clear_osc_ps
set clear_after_clk_ps = $&clear_after_clk_ps

* N = 4 AT 1 GHZ
setplot const
let per = 1n
let lead = per/8
alterparam per = $&per
alterparam lead = $&lead
alterparam nsel = 4
reset
let tstop = 8n + 14*per
tran 2p $&tstop 0 10p
meas tran tselr when v(sel)=$vh rise=2
meas tran tclkf when v(clk)=$vh fall=last to=$&tselr
meas tran tself when v(sel)=$vh fall=2
meas tran tclkr when v(clk)=$vh rise=last to=$&tself
let t_set_n4_ps = (tselr - tclkf)*1e12
let t_clear_n4_ps = (tself - tclkr)*1e12
let n = length(time)
let tt = time[1,n-1]
let tcn = v(tc) gt $vh
let tcrise = tcn[1,n-1]*(1 - tcn[0,n-2])
meas tran tc1 when v(tc)=$vh rise=1 from=6n
meas tran tc2 when v(tc)=$vh rise=2 from=6n
meas tran tc3 when v(tc)=$vh rise=3 from=6n
let tw1 = tc1 - per/2
let tc_count_n4 = mean(tcrise*(tt gt tw1)*(tt lt tw1 + 12*per))*length(tt)
let mod_n4 = (tc3 - tc1)/(2*per)
let spread_n4 = abs(tc3 - 2*tc2 + tc1)/per
set mod_n4 = $&mod_n4
set spread_n4 = $&spread_n4
set t_set_n4_ps = $&t_set_n4_ps
set t_clear_n4_ps = $&t_clear_n4_ps
set tc_count_n4 = $&tc_count_n4

* N = 5 AND 6 AT 735 MHZ
setplot const
let per = 1/735e6
let lead = per/8
alterparam per = $&per
alterparam lead = $&lead
foreach nsel 5 6
  alterparam nsel = $nsel
  reset
  setplot const
  let tstop = 8n + (3*$nsel + 2)*per
  tran 2p $&tstop 0 20p
  meas tran tc1 when v(tc)=$vh rise=1 from=6n
  meas tran tc2 when v(tc)=$vh rise=2 from=6n
  meas tran tc3 when v(tc)=$vh rise=3 from=6n
  let tw1 = tc1 - per/2
  let n = length(time)
  let tt = time[1,n-1]
  let tcn = v(tc) gt $vh
  let tcrise = tcn[1,n-1]*(1 - tcn[0,n-2])
  let count = mean(tcrise*(tt gt tw1)*(tt lt tw1 + 3*$nsel*per))*length(tt)
  let modulus = (tc3 - tc1)/(2*per)
  let spread = abs(tc3 - 2*tc2 + tc1)/per
  set tc_count_n$nsel = $&count
  set mod_n$nsel = $&modulus
  set spread_n$nsel = $&spread
end

* LONG LOW PHASE, CLK HIGH FOR 680 PS EVERY 10 NS AT N = 4
* The ring waits up to a reference period with OUT low while SEL is high, so every
* dynamic node must hold for about 10 ns.
setplot const
let per = 10n
alterparam per = $&per
alterparam high = 680p
alterparam lead = 170p
alterparam nsel = 4
reset
let tstop = 4n + 16*per
tran 10p $&tstop 0 50p
let tc1 = 0
let tc3 = 0
meas tran tc1 when v(tc)=$vh rise=1 from=4n
meas tran tc2 when v(tc)=$vh rise=2 from=4n
meas tran tc3 when v(tc)=$vh rise=3 from=4n
meas tran tsr when v(sel)=$vh rise=2
let t1 = tsr + 1n
let t2 = tsr + 8n
meas tran hold_sel min v(sel) from=$&t1 to=$&t2
let mod_hold = (tc3 - tc1)/(2*per)
let spread_hold = abs(tc3 - 2*tc2 + tc1)/per
let hold_sel_v = hold_sel
set mod_hold = $&mod_hold
set spread_hold = $&spread_hold
set hold_sel_v = $&hold_sel_v

* POWER AT 700 MHZ, N = 7
setplot const
let per = 1/700e6
let lead = per/8
let high = per/2
alterparam per = $&per
alterparam lead = $&lead
alterparam high = $&high
alterparam nsel = 7
reset
let tstop = 6n + 14*per
tran 2p $&tstop 0 10p
meas tran icnt avg i(vcnt) from=6n to=$&tstop
let power_uw = -icnt*v(vdd)[0]*1e6
set power_uw = $&power_uw

* HIGHEST CLOCK COUNTING RIGHT AT N = 4, GATE HIGH AS IN THE BAND SEARCH
alterparam nsel = 4
alterparam tgate = 1p
set fmax_n4_mhz = 0
foreach f 1500 1750 2000 2250 2500 2750 3000
  setplot const
  let per = 1e-6/$f
  let lead = per/8
  alterparam per = $&per
  alterparam lead = $&lead
  alterparam edge = $&lead
  let high = per/2
  alterparam high = $&high
  reset
  let tstop = 5n + 22*per
  let tmax = per/50
  tran 1p $&tstop 0 $&tmax
  let tc1 = 0
  let tc2 = 0
  let tc4 = 0
  let tc5 = 0
  meas tran tc1 when v(tc)=$vh rise=1 from=5n
  meas tran tc2 when v(tc)=$vh rise=2 from=5n
  meas tran tc4 when v(tc)=$vh rise=4 from=5n
  meas tran tc5 when v(tc)=$vh rise=5 from=5n
  let first = abs((tc2 - tc1)/per - 4)
  let last = abs((tc5 - tc4)/per - 4)
  if first lt 0.25 & last lt 0.25
    set fmax_n4_mhz = $f
  else
    break
  end
end

setplot const
let count_errors = ($tc_count ne 3) + ($sel_count ne 3) + ($tc_count_gated ne 3) + ($tc_count_n4 ne 3) + ($tc_count_n5 ne 3) + ($tc_count_n6 ne 3)
let modulus_errors = (abs($mod_n4 - 4) gt 0.1) + (abs($mod_n5 - 5) gt 0.1) + (abs($mod_n6 - 6) gt 0.1) + (abs($mod_n7 - 7) gt 0.1)
let modulus_errors = modulus_errors + ($spread_n4 gt 0.1) + ($spread_n5 gt 0.1) + ($spread_n6 gt 0.1) + ($spread_n7 gt 0.1)
let gate_errors = $gated_sel_mv gt 180
let hold_errors = (abs($mod_hold - 4) gt 0.1) + ($spread_hold gt 0.1) + ($hold_sel_v lt 1.5)
let errors = count_errors + modulus_errors + gate_errors + hold_errors

echo "t_set_ps = $t_set_ps"
echo "t_clear_ps = $t_clear_ps"
echo "t_set_n4_ps = $t_set_n4_ps"
echo "t_clear_n4_ps = $t_clear_n4_ps"
echo "t_clear_osc_ps = $t_clear_osc_ps"
echo "clear_after_clk_ps = $clear_after_clk_ps"
echo "arm_lead_ps = $arm_lead_ps"
echo "sel_rise_ps = $sel_rise_ps"
echo "sel_fall_ps = $sel_fall_ps"
echo "tc_count = $tc_count"
echo "sel_count = $sel_count"
echo "tc_count_gated = $tc_count_gated"
echo "tc_count_n4 = $tc_count_n4"
echo "tc_count_n5 = $tc_count_n5"
echo "tc_count_n6 = $tc_count_n6"
echo "mod_n4 = $mod_n4"
echo "mod_n5 = $mod_n5"
echo "mod_n6 = $mod_n6"
echo "mod_n7 = $mod_n7"
echo "gated_sel_mv = $gated_sel_mv"
echo "mod_hold = $mod_hold"
echo "hold_sel_v = $hold_sel_v"
echo "cin_clk_ff = $cin_clk_ff"
echo "cin_osc_ff = $cin_osc_ff"
echo "power_uw = $power_uw"
echo "fmax_n4_mhz = $fmax_n4_mhz"
echo "errors = $&errors"
.endc
.end
