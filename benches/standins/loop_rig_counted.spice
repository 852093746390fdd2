* The loop rig for the settling run: the fitted oscillator and the counting chain run as XSPICE and logic.

vsupply vdd 0 {vdd}
rrail vdd vdd_osc {rrail}
ikick tn tp pulse(0 1m 0 20p 20p 100p 1)
btank tank 0 v = v(tp) - v(tn)

vrefsrc refsrc 0 pulse(0 {vdd} {ref_delay} 100p 100p 4.9n 10n)
rref refsrc ref_in 50

vb0 b0 0 {vdd*band0}
vb1 b1 0 {vdd*band1}
vb2 b2 0 {vdd*band2}
vb3 b3 0 {vdd*band3}
vb4 b4 0 {vdd*band4}
vrst rst 0 pwl(0 0 1.5n 0 1.6n {vdd})
vcpen cpen_src 0 pwl(0 0 {t_close} 0 {t_close+100p} {vdd})
rcpen cpen_src cp_en_l 50

* FITTED OSCILLATOR AND DIVIDE-BY-TWO
* The divide-by-two output, at a frequency linear in both controls about the preset, with their cross term, and
* the gains fitted to the transistor oscillator at the corner. It stays digital into the logic, so its 4.7 GHz of
* edges place no analog time points, and XSPICE times each edge exactly.
* The varactors take the share osc_beta of a control step only with their gate-bias taps, over osc_tau, so each
* control reaches the tank as its own move less that share of its move not yet followed by the lag node.
.func tank_f(dint, dprop) {osc_f + osc_kvi*dint + osc_kvp*dprop + osc_kx*dint*dprop}
bint_move int_move 0 v = v(vint) - osc_vint
rint_lag int_move int_lag 1k
cint_lag int_lag 0 {osc_tau_i/1k}
bprop_move prop_move 0 v = v(vprop) - osc_vprop
rprop_lag prop_move prop_lag 1k
cprop_lag prop_lag 0 {osc_tau_p/1k}
bcontrol control 0 v = tank_f(v(int_move) - osc_beta_i*(v(int_move) - v(int_lag)), v(prop_move) - osc_beta_p*(v(prop_move) - v(prop_lag))) / 2e9
.model fit_osc d_osc(cntl_array=[0 10] freq_array=[1e3 10e9] duty_cycle=0.5 init_phase={osc_phase} rise_delay=1p fall_delay=1p)
aosc control d_ck_in fit_osc

* LOGIC AND COUNTING CHAIN
* One threshold, because an unknown state between two would clock the logic twice on an edge.
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=60p t_fall=60p)
aclocks [ck_ref rst ck_fb] [d_ck_ref d_rst d_ck_fb] logic_in
alogic [d_ck_ref d_ck_in d_rst d_ck_fb] [d_fb d_mod3 d_mod2 d_mod1 d_mod0 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0] logic
aout [d_fb d_mod0 d_mod1 d_mod2 d_mod3 d_dac0 d_dac1 d_dac2 d_dac3 d_dac4 d_dac5 d_dac6]
+ [standin_fb mod_l0 mod_l1 mod_l2 mod_l3 dac_l0 dac_l1 dac_l2 dac_l3 dac_l4 dac_l5 dac_l6] logic_out

* The fine threshold is tied to code 8, the middle of its range, and the counter's gate cnt_en_l is tied low.
xloop ref_in ck_ref ck_fb ck_in ck_inb ck_q ck_qb
+ mod_l0 mod_l1 mod_l2 mod_l3 dac_l0 dac_l1 dac_l2 dac_l3 dac_l4 dac_l5 dac_l6
+ b0 b1 b2 b3 b4 0 0 0 0 0 0 0 0 0 0 vdd cp_en_l 0 early vcmp
+ ck_cnt cnt_low0 cnt_low1 cnt_low2 cnt_low3 cnt_low4 vint vprop tp tn vdd vdd_osc 0 nukspur_loop

* COUNTER PINS
* The loop is in lock, so the band search's gate stays closed. Each counter pin carries a kit flop's clock or
* data input at the logic, 1.8 to 2.0 fF in the typical Liberty.
cck_cnt ck_cnt 0 2f
clow0 cnt_low0 0 2f
clow1 cnt_low1 0 2f
clow2 cnt_low2 0 2f
clow3 cnt_low3 0 2f
clow4 cnt_low4 0 2f
