* The four-cell 2/3 chain on the I phase, and the counter on Q. Each phase carries one running 2/3 cell and one
* counter, so that I and Q see the same load: an idle counter on Q alone loaded it less than the running first
* cell loads I, and Q led I at the lane taps by 5.7, 8.1 and 3.8 ps at tt, ss and ff.
* The second cell's modout (mfb) closes the first cell's modulus loop. It must rise within one I period
* of the launching edge, so it carries only that input and a kit buffer, which drives ck_fb to the PFD and
* the logic.

.subckt chain ck_in ck_inb ck_q ck_qb m0 m1 m2 m3 cnt_en ck_fb cnt0 cnt1 cnt2 cnt3 cnt4 vbn_cml vdd vss
xdiv1 ck_in ck_inb m0 mfb mo0 c1 vbn_cml vdd vss div23_cml
xdiv2 c1 m1 mo2 mfb c2 vdd vss div23_tspc
xdiv3 c2 m2 mo3 mo2 c3 vdd vss div23_tspc
xdiv4 c3 m3 vdd mo3 c4 vdd vss div23_tspc
xbuf mfb vss vss vdd vdd ck_fb sky130_fd_sc_hd__buf_2
cmfb mfb vss 3f $ wire estimate, second cell to first

* WIRE LOADS
* The cells stand in a row, 30 um from one to the next, at 0.1 fF/um of met2.
cc1 c1 vss 3f $ each cell's output to the next cell's clock
cc2 c2 vss 3f
cc3 c3 vss 3f
cmo2 mo2 vss 3f $ each cell's modout to the cell before
cmo3 mo3 vss 3f

* BAND SEARCH COUNTER
* The logic takes differences of the count and never clears it, so rst is tied low and the counter runs
* free whenever cnt_en opens its gate.
xcnt ck_q ck_qb cnt_en vss cnt0 cnt1 cnt2 cnt3 cnt4 vbn_cml vdd vss divcnt

* LOAD TWINS
xtwq ck_q ck_qb vss vss tmo to vbn_cml vdd vss div23_cml $ running 2/3 cell on Q, dividing by two, output unused
* The counter twin on I takes the same gate, so that both counters wake and idle together and I and Q carry
* the same load while the band search counts as well as in lock.
xtwi ck_in ck_inb cnt_en vss ti0 ti1 ti2 ti3 ti4 vbn_cml vdd vss divcnt
.ends
