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
.subckt chain ck_in ck_inb ck_q ck_qb m0 m1 m2 m3 ck_fb vbn_cml vdd vss
rfb standin_fb ck_fb 100
.ends

* SPINE
* The stand-in divider holds the four phases low, so the lane taps rest low too.
.subckt spine i ib q qb lane0_i lane0_q lane0_ib lane0_qb lane1_i lane1_q lane1_ib lane1_qb
+ lane2_i lane2_q lane2_ib lane2_qb lane3_i lane3_q lane3_ib lane3_qb vdd vss
rlane0_i lane0_i vss 1k
rlane0_q lane0_q vss 1k
rlane0_ib lane0_ib vss 1k
rlane0_qb lane0_qb vss 1k
rlane1_i lane1_i vss 1k
rlane1_q lane1_q vss 1k
rlane1_ib lane1_ib vss 1k
rlane1_qb lane1_qb vss 1k
rlane2_i lane2_i vss 1k
rlane2_q lane2_q vss 1k
rlane2_ib lane2_ib vss 1k
rlane2_qb lane2_qb vss 1k
rlane3_i lane3_i vss 1k
rlane3_q lane3_q vss 1k
rlane3_ib lane3_ib vss 1k
rlane3_qb lane3_qb vss 1k
.ends
