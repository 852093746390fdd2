.subckt vco tp tn vint vprop b0 b1 b2 b3 b4 vdd_osc vss
* Junction areas assume 0.29 um of diffusion per finger, with drains shared between finger pairs.

* CROSS-COUPLED PAIR
XM1 tp tn tail vss sky130_fd_pr__nfet_01v8 W=192 L=0.15 nf=48 ad=27.8 pd=206 as=29 ps=214 $ startup gain 1.5 at ss on band 31, where the bank loads the tank most
XM2 tn tp tail vss sky130_fd_pr__nfet_01v8 W=192 L=0.15 nf=48 ad=27.8 pd=206 as=29 ps=214

* TAIL AND BIAS
XR1 vdd_osc nbias vss sky130_fd_pr__res_high_po W=1 L=24 $ about 115 uA at tt
XM3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58
XM4 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=140 L=0.5 nf=28 ad=20.3 pd=148 as=21.8 ps=159 $ x35, 4.0 mA
XC1 nbias vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ mirror noise filter

* VARACTOR GATE BIAS
* Taps at 0.97, 0.72 and 0.46 of vdd_osc. The three gate biases stagger the varactor C-V curves
* so that K_vi and K_vp stay flat from 0.45 to 1.35 V, which a single bias can't do with this swing.
XR2 vdd_osc vhigh vss sky130_fd_pr__res_high_po W=1 L=2.16
XR3 vhigh vmid vss sky130_fd_pr__res_high_po W=1 L=27.08
XR4 vmid vlow vss sky130_fd_pr__res_high_po W=1 L=27.08
XR5 vlow vss vss sky130_fd_pr__res_high_po W=1 L=49.8
XC2 vhigh vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ holds the taps while the swing builds up
XC3 vmid vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC4 vlow vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* VARACTOR GROUPS
* Coupling caps are 4x the varactors. Gate resistors of 5 kOhm settle the gate bias within about
* 2 ns of a change in swing and cost about 4 % of the tank Q.
XC5 tp gph sky130_fd_pr__cap_mim_m3_1 W=14.2 L=14.2
XC6 tn gnh sky130_fd_pr__cap_mim_m3_1 W=14.2 L=14.2
XR6 gph vhigh vss sky130_fd_pr__res_high_po W=1 L=14
XR7 gnh vhigh vss sky130_fd_pr__res_high_po W=1 L=14
XV1 gph vint vss sky130_fd_pr__cap_var_lvt W=5 L=0.5 vm=2.4
XV2 gnh vint vss sky130_fd_pr__cap_var_lvt W=5 L=0.5 vm=2.4
XV3 gph vprop vss sky130_fd_pr__cap_var_lvt W=5 L=0.5 vm=2.5
XV4 gnh vprop vss sky130_fd_pr__cap_var_lvt W=5 L=0.5 vm=2.5

XC7 tp gpm sky130_fd_pr__cap_mim_m3_1 W=14.2 L=14.2
XC8 tn gnm sky130_fd_pr__cap_mim_m3_1 W=14.2 L=14.2
XR8 gpm vmid vss sky130_fd_pr__res_high_po W=1 L=14
XR9 gnm vmid vss sky130_fd_pr__res_high_po W=1 L=14
XV5 gpm vint vss sky130_fd_pr__cap_var_lvt W=5 L=0.5 vm=2.4
XV6 gnm vint vss sky130_fd_pr__cap_var_lvt W=5 L=0.5 vm=2.4
XV7 gpm vprop vss sky130_fd_pr__cap_var_lvt W=5 L=0.5 vm=2.5
XV8 gnm vprop vss sky130_fd_pr__cap_var_lvt W=5 L=0.5 vm=2.5

XC9 tp gpl sky130_fd_pr__cap_mim_m3_1 W=14.2 L=14.2
XC10 tn gnl sky130_fd_pr__cap_mim_m3_1 W=14.2 L=14.2
XR10 gpl vlow vss sky130_fd_pr__res_high_po W=1 L=14
XR11 gnl vlow vss sky130_fd_pr__res_high_po W=1 L=14
XV9 gpl vint vss sky130_fd_pr__cap_var_lvt W=5 L=0.5 vm=2.4
XV10 gnl vint vss sky130_fd_pr__cap_var_lvt W=5 L=0.5 vm=2.4
XV11 gpl vprop vss sky130_fd_pr__cap_var_lvt W=5 L=0.5 vm=2.5
XV12 gnl vprop vss sky130_fd_pr__cap_var_lvt W=5 L=0.5 vm=2.5

* FIXED CAPACITANCE
XC11 tp tn sky130_fd_pr__cap_mim_m3_1 W=14.85 L=14.85 $ centres 4.7 GHz on band 16 at tt
Cwp tp vss 20f $ tank wiring estimate
Cwn tn vss 20f

* BANK BIT 0
* Every bit is m copies of one unit cell, so the MIM edge term and the switch junctions scale with the
* weight at every corner. The unit switch sets a unit Q near 60, and 81 kOhm keeps the off nodes at
* vdd_osc with 3.5 ns settling.
XC20 tp x0 sky130_fd_pr__cap_mim_m3_1 W=4.37 L=4.37
XC21 y0 tn sky130_fd_pr__cap_mim_m3_1 W=4.37 L=4.37
XM10 x0 b0 y0 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 pd=17.2 as=3.48 ps=25.7
XR20 x0 bb0 vss sky130_fd_pr__res_high_po W=0.35 L=80
XR21 y0 bb0 vss sky130_fd_pr__res_high_po W=0.35 L=80
XM20 bb0 b0 vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
XM21 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 pd=1.58 as=0.145 ps=1.58

* BANK BIT 1
XC22 tp x1 sky130_fd_pr__cap_mim_m3_1 W=4.37 L=4.37 m=2
XC23 y1 tn sky130_fd_pr__cap_mim_m3_1 W=4.37 L=4.37 m=2
XM11 x1 b1 y1 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 pd=17.2 as=3.48 ps=25.7 m=2
XR22 x1 bb1 vss sky130_fd_pr__res_high_po W=0.35 L=80 m=2
XR23 y1 bb1 vss sky130_fd_pr__res_high_po W=0.35 L=80 m=2
XM22 bb1 b1 vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
XM23 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 pd=1.58 as=0.145 ps=1.58

* BANK BIT 2
XC24 tp x2 sky130_fd_pr__cap_mim_m3_1 W=4.37 L=4.37 m=4
XC25 y2 tn sky130_fd_pr__cap_mim_m3_1 W=4.37 L=4.37 m=4
XM12 x2 b2 y2 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 pd=17.2 as=3.48 ps=25.7 m=4
XR24 x2 bb2 vss sky130_fd_pr__res_high_po W=0.35 L=80 m=4
XR25 y2 bb2 vss sky130_fd_pr__res_high_po W=0.35 L=80 m=4
XM24 bb2 b2 vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
XM25 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 pd=1.58 as=0.145 ps=1.58

* BANK BIT 3
XC26 tp x3 sky130_fd_pr__cap_mim_m3_1 W=4.37 L=4.37 m=8
XC27 y3 tn sky130_fd_pr__cap_mim_m3_1 W=4.37 L=4.37 m=8
XM13 x3 b3 y3 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 pd=17.2 as=3.48 ps=25.7 m=8
XR26 x3 bb3 vss sky130_fd_pr__res_high_po W=0.35 L=80 m=8
XR27 y3 bb3 vss sky130_fd_pr__res_high_po W=0.35 L=80 m=8
XM26 bb3 b3 vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
XM27 bb3 b3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 pd=1.58 as=0.145 ps=1.58

* BANK BIT 4
XC28 tp x4 sky130_fd_pr__cap_mim_m3_1 W=4.37 L=4.37 m=16
XC29 y4 tn sky130_fd_pr__cap_mim_m3_1 W=4.37 L=4.37 m=16
XM14 x4 b4 y4 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 pd=17.2 as=3.48 ps=25.7 m=16
XR28 x4 bb4 vss sky130_fd_pr__res_high_po W=0.35 L=80 m=16
XR29 y4 bb4 vss sky130_fd_pr__res_high_po W=0.35 L=80 m=16
XM28 bb4 b4 vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
XM29 bb4 b4 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 pd=1.58 as=0.145 ps=1.58
.ends vco
