.subckt lf vint vprop vcm pre0 pre1 pre2 pre3 pre4 pre5 preset ck_cmp vcmp vdd vss

* FILTER
XCI vint vss sky130_fd_pr__cap_mim_m3_1 W=40.47 L=40.47 $ 3.3 pF
XRP vprop vcm vss sky130_fd_pr__res_high_po_1p41 L=85.64 $ 20 k
XCP vprop vss sky130_fd_pr__cap_mim_m3_1 W=24.34 L=24.34 $ 1.2 pF

* PRESET LADDER
* An R-2R ladder from rail-driven legs stands in for a tapped string, because a 64-tap string and
* its decoder would cost over 150 transistors. The 2R pair on the output maps the code to
* vdd/4 + code*vdd/128 (0.45 to 1.34 V at 1.8 V) with a source resistance of 20 k.
* leg drivers
XB0P b0n pre0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XB0N b0n pre0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XB1P b1n pre1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XB1N b1n pre1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XB2P b2n pre2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XB2N b2n pre2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XB3P b3n pre3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XB3N b3n pre3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XB4P b4n pre4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XB4N b4n pre4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XB5P b5n pre5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XB5N b5n pre5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* output stages, about 0.4 k on either side against the 80 k legs
XD0P b0 b0n vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XD0N b0 b0n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD1P b1 b1n vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XD1N b1 b1n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD2P b2 b2n vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XD2N b2 b2n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD3P b3 b3n vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XD3N b3 b3n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD4P b4 b4n vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XD4N b4 b4n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD5P b5 b5n vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XD5N b5 b5n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ladder, every resistor built from one 40 k unit
XRT0 vss t0 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRT1 t0 n0 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRL0A b0 l0 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRL0B l0 n0 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRS0 n0 n1 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRL1A b1 l1 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRL1B l1 n1 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRS1 n1 n2 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRL2A b2 l2 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRL2B l2 n2 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRS2 n2 n3 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRL3A b3 l3 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRL3B l3 n3 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRS3 n3 n4 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRL4A b4 l4 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRL4B l4 n4 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRS4 n4 tap vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRL5A b5 l5 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRL5B l5 tap vss sky130_fd_pr__res_high_po_1p41 L=171.5
* output pair to vdd/2
XRH0 vdd h0 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRH1 h0 tap vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRG0 tap g0 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRG1 g0 vss vss sky130_fd_pr__res_high_po_1p41 L=171.5

* The comparator's tail edge kicks the tap through the input pair, tens of mV on the bare
* ladder node, so the tap gets a capacitor of the same order as C_i.
XCT tap vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* PRESET SWITCH
XPI presetn preset vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XNI presetn preset vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XTN vint preset tap vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XTP vint presetn tap vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* COMPARATOR
* StrongARM latch, lvt input pair so that it still decides at 0.45 V
XK1 tail ck_cmp vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XK2 a1 vint tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XK3 a2 tap tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XK4 o1 o2 a1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XK5 o2 o1 a2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XK6 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XK7 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XK8 o1 ck_cmp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XK9 o2 ck_cmp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XK10 a1 ck_cmp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XK11 a2 ck_cmp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* output inverters keep the latch nodes equally loaded whatever the last decision
XO1P i1 o1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XO1N i1 o1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XO2P i2 o2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XO2N i2 o2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* hold latch, vcmp high when vint is above the tap
XS1 s1 i2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XS2 vcmp vcmpn s1 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XS3 vcmp i2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS4 vcmp vcmpn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS5 s2 i1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XS6 vcmpn vcmp s2 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XS7 vcmpn i1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS8 vcmpn vcmp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends
