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
