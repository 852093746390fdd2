* Supplies, reference, logic and codes around the loop, shared by the preset and lock decks.

* SUPPLIES
vsupply vdd 0 {vdd}
rrail vdd vdd_osc {rrail}

* START-UP
* One 100 ps current kick across the tank starts it the same way in every run.
ikick tn tp pulse(0 1m 0 20p 20p 100p 1)

* PROBE
* The tank's differential voltage, for the preset's frequency; it loads nothing.
btank tank 0 v = v(tp) - v(tn)

* REFERENCE
* A 50 ohm source with 100 ps edges; its first edge is placed by ref_delay.
vrefsrc refsrc 0 pulse(0 {vdd} {ref_delay} 100p 100p 4.9n 10n)
rref refsrc ref_in 50

* CODES FROM THE DECK
* V_int starts from an initial condition, so the preset ladder and its switch stay off.
vb0 b0 0 {vdd*band0}
vb1 b1 0 {vdd*band1}
vb2 b2 0 {vdd*band2}
vb3 b3 0 {vdd*band3}
vb4 b4 0 {vdd*band4}
vrst rst 0 pwl(0 0 1.5n 0 1.6n {vdd})
* The pumps stay off until the logic's MASH runs, and the loop closes at t_close.
vcpen cpen_src 0 pwl(0 0 {t_close} 0 {t_close+100p} {vdd})
rcpen cpen_src cp_en_l 50

* V_INT TRIM
* The bench's preset of V_int, like the .ic at the start. Once the transistor tank's own frequency is known, the
* switch closes for 1 ns onto the V_int that puts the tank on the channel, and is open (1 Tohm) before and after.
vtrim trim_set 0 {vint_set}
vtrim_gate trim_gate 0 pulse(0 0 1 100p 100p 1n 1)
strim vint trim_set trim_gate 0 trim_switch
.model trim_switch sw(vt={vdd/2} ron=10 roff=1e12)

* LOGIC
* Every bridge and the co-simulated logic have their delays set; none is left at the 1 ns default.
* One threshold, because an unknown state between two would clock the logic twice on an edge.
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=60p t_fall=60p)
aclocks [ck_ref ck_fb rst] [d_ck_ref d_ck_fb d_rst] logic_in
* The logic's output vector runs from mod[3] down to dac[0].
alogic [d_ck_ref d_ck_fb d_rst] [d_mod3 d_mod2 d_mod1 d_mod0 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0] logic
aout [d_mod0 d_mod1 d_mod2 d_mod3 d_dac0 d_dac1 d_dac2 d_dac3 d_dac4 d_dac5 d_dac6]
+ [mod_l0 mod_l1 mod_l2 mod_l3 dac_l0 dac_l1 dac_l2 dac_l3 dac_l4 dac_l5 dac_l6] logic_out

* LOOP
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

* SPINE INPUTS
* The transistor run leaves the spine out to hold its CPU, so each phase carries the spine's first stage
* alone (pfet 3.75 um and nfet 1.5 um at 0.15 um, about 9 fF with overlap and Miller).
csi ck_in 0 9f
csib ck_inb 0 9f
csq ck_q 0 9f
csqb ck_qb 0 9f
