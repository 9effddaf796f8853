JARIM behavioural loop
.include params.spice
.include jitter.spice

* REFERENCE WITH PHASE STEP
Vshift shift 0 pwl(0 {ref_delay} {t_step} {ref_delay} {t_step + 1n} {ref_delay + step_ps})
Nref shift ref refb reference
.model reference jarim_ref_model fref={fref} vdd={vdd}

* LOGIC
* The bridges switch at 0.5 V because Q and the reset ramp swing 0 to 1 V.
Vreset rstv 0 pwl(0 0 {t_reset} 0 {t_reset + 100p} 1)
Ain [refb rstv tc q] [clk rst_n tc_d pd_q] to_logic
Alogic [clk rst_n tc_d pd_q]
+ [fallback cal_fail cal_done lock cnt_rstb n2 n1 n0 gate dtc_sign
+  m6 m5 m4 m3 m2 m1 m0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 b4 b3 b2 b1 b0] logic
Aout [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 b0 b1 b2 b3 b4 m0 m1 m2 m3 m4 m5 m6 dtc_sign gate cnt_rstb
+  n0 n1 n2]
+ [vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7 vd8 vd9 vb0 vb1 vb2 vb3 vb4
+  vm0 vm1 vm2 vm3 vm4 vm5 vm6 vsign gatev rstbv vn0 vn1 vn2] to_model
Aflags [lock cal_done cal_fail fallback] [vlock vcal_done vcal_fail vfallback] to_flags
.model to_logic adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.model logic d_cosim simulation="./jarim_cosim.so" delay=1p
.model to_model dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
.model to_flags dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p

* CODES AS VOLTAGES
Bcode code 0 V = v(vd0) + 2*v(vd1) + 4*v(vd2) + 8*v(vd3) + 16*v(vd4)
+ + 32*v(vd5) + 64*v(vd6) + 128*v(vd7) + 256*v(vd8) + 512*v(vd9)
Bband band 0 V = v(vb0) + 2*v(vb1) + 4*v(vb2) + 8*v(vb3) + 16*v(vb4)
Bdtc dtc 0 V = (1 - 2*v(vsign)) * (v(vm0) + 2*v(vm1) + 4*v(vm2) + 8*v(vm3)
+ + 16*v(vm4) + 32*v(vm5) + 64*v(vm6))
Bmodulus modulus 0 V = v(vn0) + 2*v(vn1) + 4*v(vn2)

* DTC CURVE
* dtc_skew comes from params.spice as a pwl table of OTW, in ps, and loop_offset moves it at every
* OTW to the detector's offset in the loop.
Bskew skew 0 V = dtc_skew(v(dtc)) + {loop_offset}

* TUNING
* band_low and band_high come from params.spice as pwl tables of the band code. tuning.spice holds
* the frequency source, which a cold start scales by the DAC's current after the supply ramp.
.include tuning.spice

* RING, COUNTER AND DETECTOR
Nring freq modulus gatev rstbv shift tau free injected moved out osc sel tc ring
.model ring jarim_ring_model fref={fref} vdd={vdd} t_mux_inj={t_mux_inj} t_mux_osc={t_mux_osc}
+ strength={strength} memory1={memory1} memory2={memory2} memory3={memory3}
+ slope1={slope1} slope2={slope2} slope3={slope3} moved_ref={moved_ref}
Npd freq modulus free injected shift skew jitter q error detector
.model detector jarim_pd_model fref={fref} t_mux_inj={t_mux_inj} t_window={t_window}

.ic v(tau)={tau_start} v(free)={tau_start} v(injected)=0 v(moved)=0 v(q)=0 v(error)=0
.options method=gear reltol=1e-4
.tran {t_max_step} {t_stop} 0 {t_max_step} uic

.control
set num_threads=1
pre_osdi ring.osdi
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waveform.txt v(tau) v(free) v(q) v(error) v(sel) v(code) v(dtc) v(vlock) v(ref) v(out) v(modulus)
quit
.endc
.end
