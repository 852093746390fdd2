* The IP: the closed loop and the clock spine to the four lane taps.
* The spine's first stages sit at the divider's output pins, so the phases carry no wire between the two
* levels beyond the loop level's own stubs.

.subckt nukspur ref_in ck_ref ck_fb ck_in
+ mod_l0 mod_l1 mod_l2 mod_l3 dac_l0 dac_l1 dac_l2 dac_l3 dac_l4 dac_l5 dac_l6
+ b0 b1 b2 b3 b4 pre0 pre1 pre2 pre3 pre4 pre5 preset fine0 fine1 fine2 fine3 cp_en_l cnt_en_l early vcmp
+ ck_cnt cnt_low0 cnt_low1 cnt_low2 cnt_low3 cnt_low4 vint vprop tp tn
+ lane0_i lane0_q lane0_ib lane0_qb lane1_i lane1_q lane1_ib lane1_qb
+ lane2_i lane2_q lane2_ib lane2_qb lane3_i lane3_q lane3_ib lane3_qb
+ vdd vdd_osc vss
xloop ref_in ck_ref ck_fb ck_in ck_inb ck_q ck_qb
+ mod_l0 mod_l1 mod_l2 mod_l3 dac_l0 dac_l1 dac_l2 dac_l3 dac_l4 dac_l5 dac_l6
+ b0 b1 b2 b3 b4 pre0 pre1 pre2 pre3 pre4 pre5 preset fine0 fine1 fine2 fine3 cp_en_l cnt_en_l early vcmp
+ ck_cnt cnt_low0 cnt_low1 cnt_low2 cnt_low3 cnt_low4 vint vprop tp tn vdd vdd_osc vss nukspur_loop
xspine ck_in ck_inb ck_q ck_qb
+ lane0_i lane0_q lane0_ib lane0_qb lane1_i lane1_q lane1_ib lane1_qb
+ lane2_i lane2_q lane2_ib lane2_qb lane3_i lane3_q lane3_ib lane3_qb
+ vdd vss spine
.ends
