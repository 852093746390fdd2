loop spine: supply current of the clock spine and its lane samplers, driven by the drawn divider at the channel
.include $ROOT/levels/chain.spice
.param fin=4.71562e9
.csparam fin={fin}

* TANK DRIVE
* The divider's own bench drive: the smallest tank swing (0.382 V peak differential, ss) around vdd less 7 mV,
* from 150 ohm per side, which stands in for the tank's output resistance.
.param swing=0.191 common={vdd-0.007}
vtp stp 0 sin({common} {swing} {fin})
vtn stn 0 sin({common} {-swing} {fin})
rtp stp tp 150
rtn stn tn 150

* SUPPLIES AND BIAS
* The spine has a supply source of its own, so that its current is read apart from the divider's.
vdd vdd 0 {vdd}
vspine vdd_spine 0 {vdd}
xbias vbn_cml vbn_cp vbp_cp vcm vdd 0 bias
cwbn vbn_cml 0 25f
xdec vbn_cml 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* DIVIDER AND CHAIN
* The chain runs as in lock with every modulus bit low (N = 16), and the counter idles.
xdiv tp tn i ib q qb vbn_cml vdd 0 qdiv
cwi i 0 3f
cwib ib 0 3f
cwq q 0 3f
cwqb qb 0 3f
xchain i ib q qb 0 0 0 0 0 ck_fb cnt0 cnt1 cnt2 cnt3 cnt4 vbn_cml vdd 0 chain
* Each count bit carries the loop level's stub and a kit buffer's input, and bit 4 two buffers.
ccnt0 cnt0 0 4f
ccnt1 cnt1 0 4f
ccnt2 cnt2 0 4f
ccnt3 cnt3 0 4f
ccnt4 cnt4 0 7f
cwfb ck_fb 0 15f

* SPINE AND LANE SAMPLERS
* Each lane sampler's input is a kit MIM capacitor of 50 fF at typical.
xspine i ib q qb l0_i l0_q l0_ib l0_qb l1_i l1_q l1_ib l1_qb l2_i l2_q l2_ib l2_qb l3_i l3_q l3_ib l3_qb vdd_spine 0
+ spine
xs0i l0_i 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xs0q l0_q 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xs0ib l0_ib 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xs0qb l0_qb 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xs1i l1_i 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xs1q l1_q 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xs1ib l1_ib 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xs1qb l1_qb 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xs2i l2_i 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xs2q l2_q 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xs2ib l2_ib 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xs2qb l2_qb 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xs3i l3_i 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xs3q l3_q 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xs3ib l3_ib 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xs3qb l3_qb 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

.option method=trap

.control
set num_threads=1
* 14 ns at 100 points a cycle of the input. The divider's start and the converters' self-bias are over by 7 ns at
* every corner, so the mean is taken over the last 6 ns, 28 output cycles.
let step = 1/(100*fin)
tran $&step 14n 0 $&step
meas tran spine_i avg i(vspine) from=8n to=14n
meas tran spine_ip pp v(l3_qb) from=8n to=14n
quit
.endc

.end
