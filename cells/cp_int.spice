.subckt cp_int up upb dn dnb out vbn_cp vbp_cp vdd vss

* SOURCES
* four copies of the reference diodes give 40 uA
XMP pc vbp_cp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMN nc vbn_cp vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCBP vbp_cp vdd sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCBN vbn_cp vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* STEERING
XSPU out upb pc vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSPD dum up pc vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSNU out dn nc vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSND dum dnb nc vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* DUMMY BUFFER
* The 1 pF on dum takes the steered charge of one cycle, so the amplifier only has to
* return its average, which is zero in lock.
XB1 bd out bt vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XB2 dum dum bt vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XB3 bd bd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XB4 dum bd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XB5 bt vbn_cp vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCD dum vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

.ends
