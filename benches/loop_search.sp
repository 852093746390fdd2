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

* CHAIN AND PFD AS LOAD
* The tank moves about 150 ppm with the divider's real load, so the chain runs here as in the loop, at the idle
* ratio 23 that the logic gives before the MASH runs, and the PFD loads ck_fb with its pumps held off.
vmodin modin 0 {vdd}
vmodlow modlow 0 0
xbm0 modin 0 0 vdd vdd m0 sky130_fd_sc_hd__buf_2
xbm1 modin 0 0 vdd vdd m1 sky130_fd_sc_hd__buf_2
xbm2 modin 0 0 vdd vdd m2 sky130_fd_sc_hd__buf_2
xbm3 modlow 0 0 vdd vdd m3 sky130_fd_sc_hd__buf_2
xchain ck_in ck_inb ck_q ck_qb m0 m1 m2 m3 ck_fb vbn_cml vdd 0 chain
xpfd 0 ck_fb 0 up upb dn dnb early dac_pulse vdd 0 pfd

.ic v(xqdiv.l1p)={vdd-0.1} v(xqdiv.l1n)={vdd-0.5}

* PROBE
btank tank 0 v = v(tp) - v(tn)

.param vint_set=0.9 vprop_set=0.9 tstop=25n
.tran {tmax} {tstop} 0 {tmax}
.save v(tank) v(ck_in) v(vcm)
.meas tran t_tank_span trig v(tank) val=0 rise=33 targ v(tank) val=0 rise=113
.meas tran vcm_avg avg v(vcm) from=5n to={tstop}
.end
