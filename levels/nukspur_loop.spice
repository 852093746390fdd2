* The closed loop: every analog block, and kit buffers between the logic's outputs and the analog blocks.

.subckt nukspur_loop ref_in ck_ref ck_fb ck_in
+ mod_l0 mod_l1 mod_l2 mod_l3 dac_l0 dac_l1 dac_l2 dac_l3 dac_l4 dac_l5 dac_l6
+ b0 b1 b2 b3 b4 pre0 pre1 pre2 pre3 pre4 pre5 preset fine0 fine1 fine2 fine3 cp_en_l early vcmp vint vprop tp tn
+ vdd vdd_osc vss

* REFERENCE AND PHASE DETECTION
xrefbuf ref_in ck_ref vdd_osc vss refbuf
xpfd ck_ref ck_fb cp_en up upb dn dnb early dac_pulse vdd vss pfd

* BIAS, PUMPS AND FILTER
xbias vbn_cml vbn_cp vbp_cp vcm vdd vss bias
xcpi up upb dn dnb vint vbn_cp vbp_cp vdd vss cp_int
xcpp up upb dn dnb dac_pulse ck_ref d0 d1 d2 d3 d4 d5 dsign vprop vbn_cp vbp_cp vdd vss cp_prop
xlf vint vprop vcm pre0 pre1 pre2 pre3 pre4 pre5 preset fine0 fine1 fine2 fine3 ck_ref vcmp vdd vss lf

* OSCILLATOR
xvco tp tn vint vprop b0 b1 b2 b3 b4 vdd_osc vss vco
xcoil tp tn vdd_osc vss coil

* DIVIDERS
xqdiv tp tn ck_in ck_inb ck_q ck_qb vbn_cml vdd vss qdiv
xchain ck_in ck_inb ck_q ck_qb m0 m1 m2 m3 ck_fb vbn_cml vdd vss chain

* LOGIC TO ANALOG
* The logic's own outputs come in on cp_en_l, mod_l and dac_l; a kit buffer drives each into its block.
xben cp_en_l vss vss vdd vdd cp_en sky130_fd_sc_hd__buf_2
xbm0 mod_l0 vss vss vdd vdd m0 sky130_fd_sc_hd__buf_2
xbm1 mod_l1 vss vss vdd vdd m1 sky130_fd_sc_hd__buf_2
xbm2 mod_l2 vss vss vdd vdd m2 sky130_fd_sc_hd__buf_2
xbm3 mod_l3 vss vss vdd vdd m3 sky130_fd_sc_hd__buf_2
xbd0 dac_l0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xbd1 dac_l1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd2 dac_l2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xbd3 dac_l3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xbd4 dac_l4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xbd5 dac_l5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xbd6 dac_l6 vss vss vdd vdd dsign sky130_fd_sc_hd__buf_2
.ends
