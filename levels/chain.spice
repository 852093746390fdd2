* The four-cell 2/3 chain on the I phase, and its load twin on Q.
* ck_fb is the second cell's modout, high for two or three I periods; the first cell's is too short for the PFD.

.subckt chain ck_in ck_inb ck_q ck_qb m0 m1 m2 m3 ck_fb vbn_cml vdd vss
xdiv1 ck_in ck_inb m0 ck_fb mo0 c1 vbn_cml vdd vss div23_cml
xdiv2 c1 m1 mo2 ck_fb c2 vdd vss div23_tspc
xdiv3 c2 m2 mo3 mo2 c3 vdd vss div23_tspc
xdiv4 c3 m3 vdd mo3 c4 vdd vss div23_tspc
xcnt ck_q ck_qb vss vdd cnt0 cnt1 cnt2 cnt3 cnt4 vbn_cml vdd vss divcnt
.ends
