quad: quadrature spacing and duty cycle at the four lane taps, drawn divider and schematic spine
.include $ROOT/levels/chain.spice
.param fin_10mhz=480 fin={fin_10mhz*1e7}

* TANK DRIVE
* The divider's own bench drive: the smallest tank swing (0.382 V peak differential, ss) around vdd less 7 mV,
* from 150 ohm per side, which stands in for the tank's output resistance.
.param swing=0.191 common={vdd-0.007}
vtp stp 0 sin({common} {swing} {fin})
vtn stn 0 sin({common} {-swing} {fin})
rtp stp tp 150
rtn stn tn 150

* SUPPLY AND BIAS
* The divider's tails take the bias cell's own current at the corner, on the loop level's 25 fF of wire and
* 1 pF of decoupling.
vdd vdd 0 {vdd}
xbias vbn_cml vbn_cp vbp_cp vcm vdd 0 bias
cwbn vbn_cml 0 25f
xdec vbn_cml 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* START
* With a still tank the chain's latches and their CMOS converters sit at metastable middles, where mismatch
* samples failed every operating-point stepping and the transient fallback ran past 20 minutes. The chain
* is therefore held by .ic at the nominal point and the divider's outputs at one valid state (I and Q
* high), both released at t = 0, and the bias starts from its nominal point. scripts/quad_start.py writes
* quad_start.spice from the log of a nominal run at tt, and must be run again when the chain or the bias
* changes (a node that is gone voids the run). A 1 Tohm shunt on every node lets source stepping finish at
* ff, -40 C and 1.89 V should it be needed.
.ic v(i)={vdd} v(ib)=0 v(q)={vdd} v(qb)=0
.ic v(xdut.zi)=0 v(xdut.zib)={vdd} v(xdut.zq)=0 v(xdut.zqb)={vdd}
.include quad_start.spice
.option rshunt=1e12

* DIVIDER AND CHAIN
* The chain runs as in lock with every modulus bit low (N = 16), and the counter idles.
xdut tp tn i ib q qb vbn_cml vdd 0 qdiv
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
xspine i ib q qb l0_i l0_q l0_ib l0_qb l1_i l1_q l1_ib l1_qb l2_i l2_q l2_ib l2_qb l3_i l3_q l3_ib l3_qb vdd 0 spine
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
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(l0_i) v(l0_q) v(l0_ib) v(l0_qb) v(l1_i) v(l1_q) v(l1_ib) v(l1_qb)
+ v(l2_i) v(l2_q) v(l2_ib) v(l2_qb) v(l3_i) v(l3_q) v(l3_ib) v(l3_qb)

* 30 output cycles at 100 points a cycle of the input. The reading starts at 8 ns, 18 to 19 output cycles in,
* and takes the last 11 to 12.
foreach tag 460 480
  alterparam fin_10mhz=$tag
  reset
  let f = $tag*1e7
  let step = 1/(100*f)
  let stop = 2*30/f
  tran $&step $&stop 0 $&step
  wrdata quad_$tag v(l0_i) v(l0_q) v(l0_ib) v(l0_qb) v(l1_i) v(l1_q) v(l1_ib) v(l1_qb) v(l2_i) v(l2_q) v(l2_ib) v(l2_qb) v(l3_i) v(l3_q) v(l3_ib) v(l3_qb)
  destroy all
end
quit
.endc

.end
