.subckt div23_tspc ck p modin modout o vdd vss

* A FLIP-FLOP
* The clock device sits next to x in stage 1 and next to the output in stage 3
* to keep stack nodes from sharing charge onto the dynamic nodes.
XM1 fax ck fau vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM2 fau0 a vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM3 fau b fau0 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM4 fax a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88
XM5 fax b vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88
XM6 fay ck vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM7 fay fax faw vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM8 faw ck vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM9 a fay vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM10 a ck fav vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM11 fav fay vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* B FLIP-FLOP
XM12 fbx ck fbu vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM13 fbu a vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM14 fbu modin vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM15 fbu p vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM16 fbx a fbd0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM17 fbd0 modin fbd1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM18 fbd1 p vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM19 fby ck vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM20 fby fbx fbw vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM21 fbw ck vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM22 bb fby vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM23 bb ck fbv vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM24 fbv fby vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM25 b bb vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
XM26 b bb vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88

* E FLIP-FLOP
XM27 fex ck feu vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM28 feu a vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM29 feu modin vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM30 fex a fed0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM31 fed0 modin vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM32 fey ck vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM33 fey fex few vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM34 few ck vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM35 eb fey vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* The second cell's modout closes the first cell's modulus loop, so its stack and driver are wide.
* At ss and -40 C this stage took 90 ps with a 2 um stack and a 2/1 driver, and 77 ps at these
* sizes (short runs of the chain bench).
XM36 eb ck fev vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM37 fev fey vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM38 modout eb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM39 modout eb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

* OUTPUT
XM40 ab a vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
XM41 ab a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88
XM42 o ab vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM43 o ab vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
