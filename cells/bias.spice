.subckt bias vbn_cml vbn_cp vbp_cp vcm vdd vss

* BETA MULTIPLIER
* K = 4 with a res_high_po source resistor, 10 uA a branch
* Long nfets and wide pfets hold the current's supply sensitivity near the top of the range to about
* 0.25 %/%, so that a 20 us ramp settles within the sequencer's bias wait. With L=1 and W=2 the core was
* short of headroom at the low supply and the CML current stayed outside 1 % for 550 to 670 ns after the
* supply's 95 % point. Longer pfets (W=16 L=2) cut the sensitivity further, but their gate load on pb
* slowed the start from a 10 ns ramp to 400 ns at tt.
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMN2 pb nb ns vss sky130_fd_pr__nfet_01v8 W=8 L=4 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XRS ns vss vss sky130_fd_pr__res_high_po_1p41 L=35.0 $ 98 uA on vbn_cml at tt
XMP1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMP2 nb pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* start-up
* The kick device pulls pb to vss rather than into nb. Tied to nb it held both gates together in
* a stable low state at ff and -40 C.
XMS1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak pull-up
XMS2 kick nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMS3 pb kick vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* CML tail reference, 100 uA
XMP3 vbn_cml pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=10 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMN3 vbn_cml vbn_cml vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* DIVIDER
* six equal units, taps at vdd/6 (pump reference) and vdd/2 (vcm)
XRD1 vss vsixth vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRD2 vsixth d2 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRD3 d2 vhalf vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRD4 vhalf d4 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRD5 d4 d5 vss sky130_fd_pr__res_high_po_1p41 L=171.5
XRD6 d5 vdd vss sky130_fd_pr__res_high_po_1p41 L=171.5
XCD1 vsixth vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCD2 vhalf vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* V/R PUMP REFERENCE
* Only vdd/6 is forced across R_b, because the pfet diode on the pass device drain needs 1.2 V.
XMA1 ao rb at vdd sky130_fd_pr__pfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMA2 ad vsixth at vdd sky130_fd_pr__pfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMA3 ad ad vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMA4 ao ad vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMA5 at pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCA ao vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8

* R_b is three 10 k units of the R_p width
XMB vbp_cp ao rb vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XRB1 rb rb1 vss sky130_fd_pr__res_high_po_1p41 L=42.22
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po_1p41 L=42.22
XRB3 rb2 vss vss sky130_fd_pr__res_high_po_1p41 L=42.22

XMB1 vbp_cp vbp_cp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
* The vbn_cp diode runs 40 uA in four units of the pump's source geometry. Its noise and that of its
* pfet feed reach the down sources alone, uncorrelated with the up sources, and fall as 1/m. At one
* unit they set the in-band phase noise through the proportional pump.
XMB2 vbn_cp vbp_cp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMB3 vbn_cp vbn_cp vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCB1 vbp_cp vdd sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCB2 vbn_cp vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* VCM BUFFER
* two-stage Miller amplifier, class A output sinking up to 40 uA
XMV1 vd vcm vt vss sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMV2 vo vhalf vt vss sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMV3 vd vd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMV4 vo vd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMV5 vt nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMV6 vcm vo vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMV7 vcm nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ core geometry, or the sink falls short cold
XCV vo vcm sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCL vcm vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20

.ends
