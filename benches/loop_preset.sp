nukspur loop opened at fixed V_int and V_prop, for the preset
.include $ROOT/benches/loop_rig.spice
.param vint_set=0.9 vprop_set=0.9 tstop=20n t_close=1
vint_force vint 0 {vint_set}
vprop_force vprop 0 {vprop_set}
.tran {tmax} {tstop} 0 {tmax}
.save v(ck_ref) v(ck_fb) v(ck_in) v(tank) v(xloop.vcm)
.meas tran t_tank_span trig v(tank) val=0 rise=21 targ v(tank) val=0 rise=69
.meas tran t_fb1 when v(ck_fb)={vdd/2} rise=1
.meas tran t_ref1 when v(ck_ref)={vdd/2} rise=1
.meas tran vcm_avg avg v(xloop.vcm) from=5n to={tstop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata preset.txt ck_ref ck_fb ck_in
.endc
.end
