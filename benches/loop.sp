nukspur closed loop on transistors at a fractional channel
.include $ROOT/benches/loop_rig.spice
.param vint_set=0.9 vprop_set=0.9 tstop=2u t_close=300n
.ic v(vint)={vint_set} v(vprop)={vprop_set}
.tran {tmax} {tstop} 0 {tmax}
.save v(ck_ref) v(ck_fb) v(ck_in) v(vint) v(vprop) i(vsupply)
.control
set wr_singlescale
set wr_vecnames
* The bench puts its stops, the reference's move and the supply's mean here.
run
wrdata loop.txt ck_ref ck_fb ck_in vint vprop
* Quit here, or batch mode runs the .tran card a second time.
quit
.endc
.end
