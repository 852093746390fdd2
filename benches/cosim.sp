nukspur logic in d_cosim, driving kit buffers

* SUPPLY AND STIMULI
* ck_fb trails ck_ref by 0.3 ns, as in lock, so that one ck_fb edge falls in each reference cycle.
vdd vdd 0 {vdd}
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref ref_src ck_ref 50
cref ck_ref 0 5f
vfb fb_src 0 pulse(0 {vdd} 2.3n 100p 100p 4.9n 10n)
rfb fb_src ck_fb 50
cfb ck_fb 0 5f
vrst rst_src 0 pwl(0 0 30n 0 30.1n {vdd})
rrst rst_src rst_n 50
crst rst_n 0 5f

* LOGIC
* The d_cosim delay stands for the clock-to-output of the logic's flops.
aadc [ck_ref ck_fb rst_n] [ck_ref_d ck_fb_d rst_n_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
alogic [ck_ref_d ck_fb_d rst_n_d] [m3_d m2_d m1_d m0_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] logic
.model logic d_cosim simulation="ivlng" delay=500p
+ sim_args=["$ROOT/build/rtl/nukspur_logic.vvp" "+fcw=47.015625" "+amp=40" "+theta=0" "+cal_dither=0"]
adac [m3_d m2_d m1_d m0_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [m3_a m2_a m1_a m0_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)

* OUTPUT BUFFERS
xm3 m3_a 0 0 vdd vdd m3 sky130_fd_sc_hd__buf_2
xm2 m2_a 0 0 vdd vdd m2 sky130_fd_sc_hd__buf_2
xm1 m1_a 0 0 vdd vdd m1 sky130_fd_sc_hd__buf_2
xm0 m0_a 0 0 vdd vdd m0 sky130_fd_sc_hd__buf_2
xd6 d6_a 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xd5 d5_a 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xd4 d4_a 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xd3 d3_a 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xd2 d2_a 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xd1 d1_a 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xd0 d0_a 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
cm3 m3 0 5f
cm2 m2 0 5f
cm1 m1 0 5f
cm0 m0 0 5f
cd6 d6 0 5f
cd5 d5 0 5f
cd4 d4 0 5f
cd3 d3 0 5f
cd2 d2 0 5f
cd1 d1 0 5f
cd0 d0 0 5f

.option method=trap
.tran 100p 2u

.control
run

* DECODE AT THE CLOCK EDGES
* N is read just before each ck_fb rising edge, the DAC code just before each ck_ref falling edge.
* Cycles before 0.3 us run on the reset FCW and are left out of the mean.
let th = v(vdd)[0] / 2
let np = length(time)
let now = time[1, np - 1]
let fb_hi = v(ck_fb) gt th
let ref_hi = v(ck_ref) gt th
let fb_rise = fb_hi[1, np - 1] gt fb_hi[0, np - 2]
let ref_fall = ref_hi[0, np - 2] gt ref_hi[1, np - 1]
let n_code = 16 + 8 * (v(m3) gt th) + 4 * (v(m2) gt th) + 2 * (v(m1) gt th) + (v(m0) gt th)
let mag = 32 * (v(d5) gt th) + 16 * (v(d4) gt th) + 8 * (v(d3) gt th) + 4 * (v(d2) gt th) + 2 * (v(d1) gt th) + (v(d0) gt th)
let dac_code = (1 - 2 * (v(d6) gt th)) * mag
let in_window = now gt 0.3u
let n_edges = fb_rise * in_window
let fb_cycles = mean(fb_rise) * length(fb_rise)
let mean_cycles = mean(n_edges) * length(n_edges)
let n_mean = mean(n_edges * n_code[0, np - 2]) / mean(n_edges)
let n_target = 47.015625 / 2
let n_error = n_mean - n_target
let n_bound = 2 / mean_cycles
let dac_samples = ref_fall * dac_code[0, np - 2]
let dac_min = vecmin(dac_samples)
let dac_max = vecmax(dac_samples)
let n_in_bound = abs(n_error) le n_bound
let time_points = np
print fb_cycles mean_cycles n_mean n_target n_error n_bound n_in_bound dac_min dac_max time_points
rusage time
* Quit here, or batch mode runs the .tran card a second time.
quit
.endc
.end
