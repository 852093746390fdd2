nukspur band search's count through the macro's pins, one band and V_int, pumps off
.param band0=0 band1=0 band2=0 band3=0 band4=1 vint_set=0.9 vprop_set=0.9 tmax=5p tstop=560n
.param want_open=12n want_shut=492n ref_delay=2n

* SUPPLIES
vsupply vdd 0 {vdd}
rrail vdd vdd_osc {rrail}

* START-UP
* One 100 ps current kick across the tank starts it, as in the loop's rig.
ikick tn tp pulse(0 1m 0 20p 20p 100p 1)
btank tank 0 v = v(tp) - v(tn)

* REFERENCE
vrefsrc refsrc 0 pulse(0 {vdd} {ref_delay} 100p 100p 4.9n 10n)
rref refsrc ref_in 50

* CODES
* V_int and V_prop start from an initial condition, and with cp_en low the PFD holds both pumps off, so
* the filter keeps them. The ladder's switch stays open.
vb0 b0 0 {vdd*band0}
vb1 b1 0 {vdd*band1}
vb2 b2 0 {vdd*band2}
vb3 b3 0 {vdd*band3}
vb4 b4 0 {vdd*band4}
vcpen cp_en_l 0 0
vmod0 mod_l0 0 {vdd}
vmod1 mod_l1 0 {vdd}
vmod2 mod_l2 0 {vdd}
vmod3 mod_l3 0 0

* GATE
* The logic registers cnt_en on a rising edge of ck_ref. want asks for the gate in the middle of a
* reference period, the flop takes it on the next rising edge of ck_ref, and its output reaches the
* macro's pin with the logic's clock-to-output delay and the bridge's ramp, as in the loop's rig.
vwant want 0 pwl(0 0 {want_open} 0 {want_open+100p} {vdd} {want_shut} {vdd} {want_shut+100p} 0)
.model gate_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model gate_flop d_dff(clk_delay=500p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model gate_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=60p t_fall=60p)
agate_in [ck_ref want] [d_ck_ref d_want] gate_in
agate d_want d_ck_ref NULL NULL d_gate NULL gate_flop
agate_out [d_gate] [cnt_en_l] gate_out

* LOOP
* The fine threshold is tied to code 8, the middle of its range.
xloop ref_in ck_ref ck_fb ck_in ck_inb ck_q ck_qb
+ mod_l0 mod_l1 mod_l2 mod_l3 0 0 0 0 0 0 0
+ b0 b1 b2 b3 b4 0 0 0 0 0 0 0 0 0 0 vdd cp_en_l cnt_en_l early vcmp
+ ck_cnt cnt_low0 cnt_low1 cnt_low2 cnt_low3 cnt_low4 vint vprop tp tn vdd vdd_osc 0 nukspur_loop

* LOGIC'S INPUTS
* A kit flop's clock or data input, 1.8 to 2.0 fF in the typical Liberty
cck_cnt ck_cnt 0 2f
clow0 cnt_low0 0 2f
clow1 cnt_low1 0 2f
clow2 cnt_low2 0 2f
clow3 cnt_low3 0 2f
clow4 cnt_low4 0 2f

* SPINE INPUTS
* The spine's first stage on each phase, as in the loop's rig
csi ck_in 0 9f
csib ck_inb 0 9f
csq ck_q 0 9f
csqb ck_qb 0 9f

.ic v(vint)={vint_set} v(vprop)={vprop_set}
.tran {tmax} {tstop} 0 {tmax}
.save v(tank) v(ck_q) v(ck_ref) v(cnt_en_l) v(xloop.xchain.xcnt.tog) v(xloop.xchain.xcnt.hold)
+ v(ck_cnt) v(cnt_low0) v(cnt_low1) v(cnt_low2) v(cnt_low3) v(cnt_low4) v(vint)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let tog = v(xloop.xchain.xcnt.tog)
let hold = v(xloop.xchain.xcnt.hold)
wrdata count.txt tank ck_q ck_ref cnt_en_l tog hold ck_cnt cnt_low0 cnt_low1 cnt_low2 cnt_low3 cnt_low4 vint
* Quit here, or batch mode runs the .tran card a second time.
quit
.endc
.end
