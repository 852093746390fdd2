* Behavioural oscillator and dividers for the loop's settling run. The oscillator, fitted to the transistor
* oscillator at the run's corner, is in the rig, and the chain counts inside the logic's co-simulation.

* OSCILLATOR AND QUADRATURE DIVIDER
* The fitted oscillator and its divide-by-two run in the settling run's rig, so these leave the tank at the
* rail and the four phases low.
.subckt vco tp tn vint vprop b0 b1 b2 b3 b4 vdd_osc vss
rtp tp vdd_osc 1k
rtn tn vdd_osc 1k
.ends

.subckt coil tp tn ct vss
.ends

.subckt qdiv tp tn i ib q qb vbn_cml vdd vss
ri i vss 1k
rib ib vss 1k
rq q vss 1k
rqb qb vss 1k
.ends

* DIVIDER CHAIN
* The counting chain runs inside the co-simulated logic and reaches the loop on a global node.
.global standin_fb
.subckt chain ck_in ck_inb ck_q ck_qb m0 m1 m2 m3 cnt_en ck_fb cnt0 cnt1 cnt2 cnt3 cnt4 vbn_cml vdd vss
* The transistor chain's own output buffer drives ck_fb, so its edge reaches the PFD with the same shape. With a
* 100 ohm feed the edge rose in 40 ps against the buffer's 150 ps into the wire load, the PFD's pulses differed,
* and the transistor cycles drifted 1.5 ps a cycle from the settling run at tt.
xbuf standin_fb vss vss vdd vdd ck_fb sky130_fd_sc_hd__buf_2
* The counter's gate is closed in lock, so its bits hold still, and here they rest low.
rcnt0 cnt0 vss 10k
rcnt1 cnt1 vss 10k
rcnt2 cnt2 vss 10k
rcnt3 cnt3 vss 10k
rcnt4 cnt4 vss 10k
.ends
