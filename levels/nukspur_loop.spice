* The closed loop: every analog block, and kit buffers between the logic's outputs and the analog blocks.

.subckt nukspur_loop ref_in ck_ref ck_fb ck_in ck_inb ck_q ck_qb
+ mod_l0 mod_l1 mod_l2 mod_l3 dac_l0 dac_l1 dac_l2 dac_l3 dac_l4 dac_l5 dac_l6
+ b0 b1 b2 b3 b4 pre0 pre1 pre2 pre3 pre4 pre5 preset fine0 fine1 fine2 fine3 cp_en_l cnt_en_l early vcmp
+ ck_cnt cnt_low0 cnt_low1 cnt_low2 cnt_low3 cnt_low4 vint vprop tp tn vdd vdd_osc vss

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
* The first cell's tails kick vbn_cml once an I period. Without the 1 pF at the dividers the drawn divider
* lost its rhythm at ss, and I and Q moved by 0.6 ps on alternate cycles at tt.
xqdiv tp tn ck_in ck_inb ck_q ck_qb vbn_cml vdd vss qdiv
xdec vbn_cml vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
xchain ck_in ck_inb ck_q ck_qb m0 m1 m2 m3 cnt_en ck_fb cnt0 cnt1 cnt2 cnt3 cnt4 vbn_cml vdd vss chain

* LOGIC TO ANALOG
* The logic's own outputs come in on cp_en_l, cnt_en_l, mod_l and dac_l; a kit buffer drives each into its block.
xben cp_en_l vss vss vdd vdd cp_en sky130_fd_sc_hd__buf_2
xbcen cnt_en_l vss vss vdd vdd cnt_en sky130_fd_sc_hd__buf_2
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

* COUNTER TO LOGIC
* Kit buffers beside divcnt drive its bits to the logic's edge. Bit 4 has two, one for the logic's wrap
* counter (ck_cnt) and one for its low bits.
xbck cnt4 vss vss vdd vdd ck_cnt sky130_fd_sc_hd__buf_2
xbc0 cnt0 vss vss vdd vdd cnt_low0 sky130_fd_sc_hd__buf_2
xbc1 cnt1 vss vss vdd vdd cnt_low1 sky130_fd_sc_hd__buf_2
xbc2 cnt2 vss vss vdd vdd cnt_low2 sky130_fd_sc_hd__buf_2
xbc3 cnt3 vss vss vdd vdd cnt_low3 sky130_fd_sc_hd__buf_2
xbc4 cnt4 vss vss vdd vdd cnt_low4 sky130_fd_sc_hd__buf_2

* WIRE LOADS
* Distances come from the floorplan in the spine's design notes, at 0.1 fF/um of met2 unless stated.
cwref ck_ref vss 15f $ 150 um, refbuf to the PFD, the DAC latch and the comparator
cwfb ck_fb vss 15f $ 150 um, chain buffer to the PFD and the logic's edge
cwup up vss 8f $ 80 um, PFD to both pumps
cwupb upb vss 8f
cwdn dn vss 8f
cwdnb dnb vss 8f
cwdac dac_pulse vss 5f $ 50 um, PFD to cp_prop
cwen cp_en vss 10f $ 100 um, buffer at the logic's edge to the PFD
cwcnten cnt_en vss 13f $ 130 um, buffer at the logic's edge to divcnt and its twin on I
cwearly early vss 10f $ 100 um, PFD to the logic's edge
cwcmp vcmp vss 15f $ 150 um, comparator to the logic's edge
cwc0 cnt0 vss 2f $ 20 um, divcnt to its buffers
cwc1 cnt1 vss 2f
cwc2 cnt2 vss 2f
cwc3 cnt3 vss 2f
cwc4 cnt4 vss 2f
cwckcnt ck_cnt vss 15f $ 150 um, counter buffers to the logic's edge, as ck_fb
cwlow0 cnt_low0 vss 15f
cwlow1 cnt_low1 vss 15f
cwlow2 cnt_low2 vss 15f
cwlow3 cnt_low3 vss 15f
cwlow4 cnt_low4 vss 15f
cwint vint vss 20f $ 200 um, filter and pumps to the varactors, as in the pump bench
cwprop vprop vss 20f
cwcm vcm vss 10f $ 100 um, bias to the filter
cwbn vbn_cml vss 25f $ 250 um, bias to qdiv, div23_cml and divcnt
cwbncp vbn_cp vss 10f $ 100 um, bias to both pumps
cwbpcp vbp_cp vss 10f
cwi ck_in vss 3f $ 30 um, qdiv to div23_cml
cwib ck_inb vss 3f
cwq ck_q vss 3f $ 30 um, qdiv to divcnt
cwqb ck_qb vss 3f
cwm0 m0 vss 10f $ 100 um, buffers at the logic's edge to the chain
cwm1 m1 vss 10f
cwm2 m2 vss 10f
cwm3 m3 vss 10f
cwd0 d0 vss 15f $ 150 um, buffers at the logic's edge to cp_prop
cwd1 d1 vss 15f
cwd2 d2 vss 15f
cwd3 d3 vss 15f
cwd4 d4 vss 15f
cwd5 d5 vss 15f
cwdsign dsign vss 15f
* Static codes, from the logic's edge to the bank and the preset ladder
cwb0 b0 vss 30f $ 300 um
cwb1 b1 vss 30f
cwb2 b2 vss 30f
cwb3 b3 vss 30f
cwb4 b4 vss 30f
cwpre0 pre0 vss 15f $ 150 um
cwpre1 pre1 vss 15f
cwpre2 pre2 vss 15f
cwpre3 pre3 vss 15f
cwpre4 pre4 vss 15f
cwpre5 pre5 vss 15f
cwpreset preset vss 15f
cwfine0 fine0 vss 15f
cwfine1 fine1 vss 15f
cwfine2 fine2 vss 15f
cwfine3 fine3 vss 15f
* The tank's run to qdiv is inside the 20 fF tank wiring estimate of vco.
.ends
