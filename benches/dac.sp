DAC transfer into a ring-like PMOS diode
.include header.spice
.include cells.spice

* The supply step is used by the start-up transient only, DC analyses see the DC value.
Vsupply VDD 0 dc {vdd} pwl(0 0 1u 0 1.1u {vdd})
Xbias VDD 0 NBIAS PBIAS bias

* CODE BITS THROUGH BUF_2
* The code is swept as a DC source and split into bits, each bit a buf_2 input.
Vcode CODE 0 0
Bbit0 A0 0 V = {vdd}*(floor(v(CODE)+0.5) - 2*floor((v(CODE)+0.5)/2))
Bbit1 A1 0 V = {vdd}*(floor((v(CODE)+0.5)/2) - 2*floor((v(CODE)+0.5)/4))
Bbit2 A2 0 V = {vdd}*(floor((v(CODE)+0.5)/4) - 2*floor((v(CODE)+0.5)/8))
Bbit3 A3 0 V = {vdd}*(floor((v(CODE)+0.5)/8) - 2*floor((v(CODE)+0.5)/16))
Bbit4 A4 0 V = {vdd}*(floor((v(CODE)+0.5)/16) - 2*floor((v(CODE)+0.5)/32))
Bbit5 A5 0 V = {vdd}*(floor((v(CODE)+0.5)/32) - 2*floor((v(CODE)+0.5)/64))
Bbit6 A6 0 V = {vdd}*(floor((v(CODE)+0.5)/64) - 2*floor((v(CODE)+0.5)/128))
Bbit7 A7 0 V = {vdd}*(floor((v(CODE)+0.5)/128) - 2*floor((v(CODE)+0.5)/256))
Bbit8 A8 0 V = {vdd}*(floor((v(CODE)+0.5)/256) - 2*floor((v(CODE)+0.5)/512))
Bbit9 A9 0 V = {vdd}*(floor((v(CODE)+0.5)/512) - 2*floor((v(CODE)+0.5)/1024))
Xbuf0 A0 0 0 VDD VDD D0 sky130_fd_sc_hd__buf_2
Xbuf1 A1 0 0 VDD VDD D1 sky130_fd_sc_hd__buf_2
Xbuf2 A2 0 0 VDD VDD D2 sky130_fd_sc_hd__buf_2
Xbuf3 A3 0 0 VDD VDD D3 sky130_fd_sc_hd__buf_2
Xbuf4 A4 0 0 VDD VDD D4 sky130_fd_sc_hd__buf_2
Xbuf5 A5 0 0 VDD VDD D5 sky130_fd_sc_hd__buf_2
Xbuf6 A6 0 0 VDD VDD D6 sky130_fd_sc_hd__buf_2
Xbuf7 A7 0 0 VDD VDD D7 sky130_fd_sc_hd__buf_2
Xbuf8 A8 0 0 VDD VDD D8 sky130_fd_sc_hd__buf_2
Xbuf9 A9 0 0 VDD VDD D9 sky130_fd_sc_hd__buf_2

Vdac_supply VDD VDD_DAC 0
Xdac VDD_DAC 0 NBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 ICTRL dac

* RING-SIDE LOAD
* Same diode as the starve mirror input of the ring core, pfet_01v8_lvt 4 x W=10 L=0.5.
* Vshift moves ICTRL away from the diode voltage for the compliance check.
Vsense VDD LOAD_SOURCE 0
Vshift ICTRL LOAD_GATE 0
Hsense NOISE_OUT 0 Vsense 1
Vnoise_ref NOISE_REF 0 dc 0 ac 1
Rnoise_ref NOISE_REF 0 1k
XP_load LOAD_GATE LOAD_GATE LOAD_SOURCE VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
dc Vcode 0 1023 1
let current = i(Vsense)
let current_ua = current*1e6
let n = length(current)
let i_min_ua = current_ua[0]
let i_fs_ua = current_ua[n-1] - current_ua[0]
let lsb_ua = i_fs_ua/1023
let step_lsb = (current_ua[1,n-1] - current_ua[0,n-2])/lsb_ua
let dnl_max_lsb = vecmax(abs(step_lsb - 1))
let step_min_lsb = vecmin(step_lsb)
let supply_ua = (i(Vdac_supply) + i(Vsense))*1e6
let dac_power_uw = supply_ua[n-1]*v(VDD)[0]
let ictrl_code0_v = v(ICTRL)[0]
let ictrl_code1023_v = v(ICTRL)[n-1]
echo "i_min_ua = $&i_min_ua"
echo "i_fs_ua = $&i_fs_ua"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "dac_power_uw = $&dac_power_uw"
echo "step_min_lsb = $&step_min_lsb"
echo "ictrl_code0_v = $&ictrl_code0_v"
echo "ictrl_code1023_v = $&ictrl_code1023_v"
let i_code0_ua = current_ua[0]
let i_code1_ua = current_ua[1]
let i_code31_ua = current_ua[31]
let i_code32_ua = current_ua[32]
let i_code511_ua = current_ua[511]
let i_code512_ua = current_ua[512]
let i_code992_ua = current_ua[992]
let i_code1023_ua = current_ua[1023]
echo "i_code0_ua = $&i_code0_ua"
echo "i_code1_ua = $&i_code1_ua"
echo "i_code31_ua = $&i_code31_ua"
echo "i_code32_ua = $&i_code32_ua"
echo "i_code511_ua = $&i_code511_ua"
echo "i_code512_ua = $&i_code512_ua"
echo "i_code992_ua = $&i_code992_ua"
echo "i_code1023_ua = $&i_code1023_ua"
* TRANSFER TABLE
* echo keeps six digits, which resolves 1 nA (0.013 LSB).
echo "code,current_ua" > dac.csv
let k = 0
while k < n
  let value = current_ua[k]
  echo "$&k,$&value" >> dac.csv
  let k = k + 1
end

* COMPLIANCE AT BOTH ENDS OF THE ICTRL RANGE
dc Vshift -0.2 0.4 0.6 Vcode 0 1023 1023
let current_ua = i(Vsense)*1e6
let i_min_low_ua = current_ua[0]
let i_min_high_ua = current_ua[1]
let i_fs_low_ua = current_ua[2] - current_ua[0]
let i_fs_high_ua = current_ua[3] - current_ua[1]
let ictrl_low_v = v(ICTRL)[2]
let ictrl_high_v = v(ICTRL)[1]
echo "ictrl_low_v = $&ictrl_low_v"
echo "i_min_at_ictrl_low_ua = $&i_min_low_ua"
echo "i_fs_at_ictrl_low_ua = $&i_fs_low_ua"
echo "ictrl_high_v = $&ictrl_high_v"
echo "i_min_at_ictrl_high_ua = $&i_min_high_ua"
echo "i_fs_at_ictrl_high_ua = $&i_fs_high_ua"

* OUTPUT CURRENT NOISE AT MID-SCALE
* The diode is fed by a current source, so the noise of i(Vsense) is the DAC noise, bias included.
alter Vshift dc=0
alter Vcode dc=512
noise v(NOISE_OUT) Vnoise_ref dec 20 10k 50Meg
let noise_rms_na = onoise_total*1e9
echo "noise_10k_50m_na = $&noise_rms_na"
setplot previous
let density = onoise_spectrum*1e12
let noise_100k_pa = density[20]
let noise_1m_pa = density[40]
let noise_10m_pa = density[60]
echo "noise_100k_pa = $&noise_100k_pa"
echo "noise_1m_pa = $&noise_1m_pa"
echo "noise_10m_pa = $&noise_10m_pa"
noise v(NOISE_OUT) Vnoise_ref dec 20 1Meg 50Meg
let noise_band_na = onoise_total*1e9
echo "noise_1m_50m_na = $&noise_band_na"

* START-UP FROM A 100 NS SUPPLY STEP AT MID-SCALE
tran 10n 12u
let final_ua = i(Vsense)[length(i(Vsense))-1]*1e6
let settled = 0.99*final_ua*1e-6
meas tran settle_s when i(Vsense)=settled rise=last
let settle_us = settle_s*1e6 - 1.1
echo "startup_final_ua = $&final_ua"
echo "settle_99_us = $&settle_us"
.endc
.end
