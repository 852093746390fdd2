nukspur oscillator with its divider load, at fixed V_int and V_prop, for the loop's preset
* SUPPLIES
vsupply vdd 0 {vdd}
rrail vdd vdd_osc {rrail}

* START-UP
* One 100 ps current kick across the tank starts it the same way in every run.
ikick tn tp pulse(0 1m 0 20p 20p 100p 1)

* CODES AND CONTROLS
vb0 b0 0 {vdd*band0}
vb1 b1 0 {vdd*band1}
vb2 b2 0 {vdd*band2}
vb3 b3 0 {vdd*band3}
vb4 b4 0 {vdd*band4}
vint_force vint 0 {vint_set}
vprop_force vprop 0 {vprop_set}

* OSCILLATOR, DIVIDER AND BIAS
xbias vbn_cml vbn_cp vbp_cp vcm vdd 0 bias
xvco tp tn vint vprop b0 b1 b2 b3 b4 vdd_osc 0 vco
xcoil tp tn vdd_osc 0 coil
xqdiv tp tn ck_in ck_inb ck_q ck_qb vbn_cml vdd 0 qdiv
* The spine's first stage, a running 2/3 cell, an idle counter and their stub load each phase; 30 fF stands for
* them here, and the transistor run measures its own tank.
cli ck_in 0 30f
clib ck_inb 0 30f
clq ck_q 0 30f
clqb ck_qb 0 30f

.ic v(xqdiv.l1p)={vdd-0.1} v(xqdiv.l1n)={vdd-0.5}

* PROBE
btank tank 0 v = v(tp) - v(tn)

.param vint_set=0.9 vprop_set=0.9 tstop=20n
.tran {tmax} {tstop} 0 {tmax}
.save v(tank) v(ck_in) v(vcm)
.meas tran t_tank_span trig v(tank) val=0 rise=21 targ v(tank) val=0 rise=69
.meas tran vcm_avg avg v(vcm) from=5n to={tstop}
.end
