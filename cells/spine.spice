.subckt spine i ib q qb lane0_i lane0_q lane0_ib lane0_qb lane1_i lane1_q lane1_ib lane1_qb lane2_i lane2_q lane2_ib lane2_qb lane3_i lane3_q lane3_ib lane3_qb vdd vss

* PHASE I
* The first stage sits at the divider's output pin. The feed then runs 125 um of met3 to the root
* under the divider's centre, and the trunk 600 um on to the last tap, with a tap every 150 um.
* Both are 1 um met3 between vss shields, 0.13 fF/um and 0.047 ohm/um, two pi sections a run of 150 um
* or less, with 1 fF of via and stub at each tap. The line starts from the complement, since its five
* stages invert.
XMPSi ai ib vdd vdd sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 as=1.0875 ad=1.0875 ps=8.08 pd=8.08 $ small gate, so the divider keeps its own bench's load
XMNSi ai ib vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ small gate, so the divider keeps its own bench's load
XMPDi ci ai vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ drives 125 um of feed and the root stage, about 45 fF
XMNDi ci ai vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives 125 um of feed and the root stage, about 45 fF
RFi1 ci fi1 2.94
RFi2 fi1 ri 2.94
CFi0 ci vss 4.06f
CFi1 fi1 vss 8.12f
CFi2 ri vss 4.06f
XMPRi ti0 ri vdd vdd sky130_fd_pr__pfet_01v8 W=15 L=0.15 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ drives 600 um of trunk and four taps, about 105 fF
XMNRi ti0 ri vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ drives 600 um of trunk and four taps, about 105 fF
RTi1 ti0 ti1 3.52
RTi2 ti1 ti2 3.52
RTi3 ti2 ti3 3.52
RTi4 ti3 ti4 3.52
RTi5 ti4 ti5 3.52
RTi6 ti5 ti6 3.52
RTi7 ti6 ti7 3.52
RTi8 ti7 ti8 3.52
CTi0 ti0 vss 4.88f
CTi1 ti1 vss 9.75f
CTi2 ti2 vss 10.8f
CTi3 ti3 vss 9.75f
CTi4 ti4 vss 10.8f
CTi5 ti5 vss 9.75f
CTi6 ti6 vss 10.8f
CTi7 ti7 vss 9.75f
CTi8 ti8 vss 5.88f
XMPA0i b0i ti2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ about 5 fF on the trunk
XMNA0i b0i ti2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ about 5 fF on the trunk
XMPB0i lane0_i b0i vdd vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58 $ drives the 50 fF sampler in about 40 ps; W=11 over the nfet's 4 holds the duty within 1 % at tt, ss and ff, where W=10 left 48 % at ss
XMNB0i lane0_i b0i vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives the 50 fF sampler in about 40 ps
CL0i lane0_i vss 2f $ 20 um of met3 to the sampler
XMPA1i b1i ti4 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMNA1i b1i ti4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPB1i lane1_i b1i vdd vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
XMNB1i lane1_i b1i vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
CL1i lane1_i vss 2f
XMPA2i b2i ti6 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMNA2i b2i ti6 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPB2i lane2_i b2i vdd vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
XMNB2i lane2_i b2i vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
CL2i lane2_i vss 2f
XMPA3i b3i ti8 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMNA3i b3i ti8 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPB3i lane3_i b3i vdd vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
XMNB3i lane3_i b3i vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
CL3i lane3_i vss 2f

* Phases Q, IB and QB repeat phase I.

* PHASE Q
XMPSq aq qb vdd vdd sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XMNSq aq qb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMPDq cq aq vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMNDq cq aq vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
RFq1 cq fq1 2.94
RFq2 fq1 rq 2.94
CFq0 cq vss 4.06f
CFq1 fq1 vss 8.12f
CFq2 rq vss 4.06f
XMPRq tq0 rq vdd vdd sky130_fd_pr__pfet_01v8 W=15 L=0.15 as=4.35 ad=4.35 ps=30.58 pd=30.58
XMNRq tq0 rq vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
RTq1 tq0 tq1 3.52
RTq2 tq1 tq2 3.52
RTq3 tq2 tq3 3.52
RTq4 tq3 tq4 3.52
RTq5 tq4 tq5 3.52
RTq6 tq5 tq6 3.52
RTq7 tq6 tq7 3.52
RTq8 tq7 tq8 3.52
CTq0 tq0 vss 4.88f
CTq1 tq1 vss 9.75f
CTq2 tq2 vss 10.8f
CTq3 tq3 vss 9.75f
CTq4 tq4 vss 10.8f
CTq5 tq5 vss 9.75f
CTq6 tq6 vss 10.8f
CTq7 tq7 vss 9.75f
CTq8 tq8 vss 5.88f
XMPA0q b0q tq2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMNA0q b0q tq2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPB0q lane0_q b0q vdd vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
XMNB0q lane0_q b0q vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
CL0q lane0_q vss 2f
XMPA1q b1q tq4 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMNA1q b1q tq4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPB1q lane1_q b1q vdd vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
XMNB1q lane1_q b1q vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
CL1q lane1_q vss 2f
XMPA2q b2q tq6 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMNA2q b2q tq6 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPB2q lane2_q b2q vdd vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
XMNB2q lane2_q b2q vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
CL2q lane2_q vss 2f
XMPA3q b3q tq8 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMNA3q b3q tq8 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPB3q lane3_q b3q vdd vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
XMNB3q lane3_q b3q vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
CL3q lane3_q vss 2f

* PHASE IB
XMPSib aib i vdd vdd sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XMNSib aib i vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMPDib cib aib vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMNDib cib aib vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
RFib1 cib fib1 2.94
RFib2 fib1 rib 2.94
CFib0 cib vss 4.06f
CFib1 fib1 vss 8.12f
CFib2 rib vss 4.06f
XMPRib tib0 rib vdd vdd sky130_fd_pr__pfet_01v8 W=15 L=0.15 as=4.35 ad=4.35 ps=30.58 pd=30.58
XMNRib tib0 rib vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
RTib1 tib0 tib1 3.52
RTib2 tib1 tib2 3.52
RTib3 tib2 tib3 3.52
RTib4 tib3 tib4 3.52
RTib5 tib4 tib5 3.52
RTib6 tib5 tib6 3.52
RTib7 tib6 tib7 3.52
RTib8 tib7 tib8 3.52
CTib0 tib0 vss 4.88f
CTib1 tib1 vss 9.75f
CTib2 tib2 vss 10.8f
CTib3 tib3 vss 9.75f
CTib4 tib4 vss 10.8f
CTib5 tib5 vss 9.75f
CTib6 tib6 vss 10.8f
CTib7 tib7 vss 9.75f
CTib8 tib8 vss 5.88f
XMPA0ib b0ib tib2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMNA0ib b0ib tib2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPB0ib lane0_ib b0ib vdd vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
XMNB0ib lane0_ib b0ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
CL0ib lane0_ib vss 2f
XMPA1ib b1ib tib4 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMNA1ib b1ib tib4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPB1ib lane1_ib b1ib vdd vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
XMNB1ib lane1_ib b1ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
CL1ib lane1_ib vss 2f
XMPA2ib b2ib tib6 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMNA2ib b2ib tib6 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPB2ib lane2_ib b2ib vdd vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
XMNB2ib lane2_ib b2ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
CL2ib lane2_ib vss 2f
XMPA3ib b3ib tib8 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMNA3ib b3ib tib8 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPB3ib lane3_ib b3ib vdd vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
XMNB3ib lane3_ib b3ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
CL3ib lane3_ib vss 2f

* PHASE QB
XMPSqb aqb q vdd vdd sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 as=1.0875 ad=1.0875 ps=8.08 pd=8.08
XMNSqb aqb q vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMPDqb cqb aqb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMNDqb cqb aqb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
RFqb1 cqb fqb1 2.94
RFqb2 fqb1 rqb 2.94
CFqb0 cqb vss 4.06f
CFqb1 fqb1 vss 8.12f
CFqb2 rqb vss 4.06f
XMPRqb tqb0 rqb vdd vdd sky130_fd_pr__pfet_01v8 W=15 L=0.15 as=4.35 ad=4.35 ps=30.58 pd=30.58
XMNRqb tqb0 rqb vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
RTqb1 tqb0 tqb1 3.52
RTqb2 tqb1 tqb2 3.52
RTqb3 tqb2 tqb3 3.52
RTqb4 tqb3 tqb4 3.52
RTqb5 tqb4 tqb5 3.52
RTqb6 tqb5 tqb6 3.52
RTqb7 tqb6 tqb7 3.52
RTqb8 tqb7 tqb8 3.52
CTqb0 tqb0 vss 4.88f
CTqb1 tqb1 vss 9.75f
CTqb2 tqb2 vss 10.8f
CTqb3 tqb3 vss 9.75f
CTqb4 tqb4 vss 10.8f
CTqb5 tqb5 vss 9.75f
CTqb6 tqb6 vss 10.8f
CTqb7 tqb7 vss 9.75f
CTqb8 tqb8 vss 5.88f
XMPA0qb b0qb tqb2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMNA0qb b0qb tqb2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPB0qb lane0_qb b0qb vdd vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
XMNB0qb lane0_qb b0qb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
CL0qb lane0_qb vss 2f
XMPA1qb b1qb tqb4 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMNA1qb b1qb tqb4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPB1qb lane1_qb b1qb vdd vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
XMNB1qb lane1_qb b1qb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
CL1qb lane1_qb vss 2f
XMPA2qb b2qb tqb6 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMNA2qb b2qb tqb6 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPB2qb lane2_qb b2qb vdd vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
XMNB2qb lane2_qb b2qb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
CL2qb lane2_qb vss 2f
XMPA3qb b3qb tqb8 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMNA3qb b3qb tqb8 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPB3qb lane3_qb b3qb vdd vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
XMNB3qb lane3_qb b3qb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
CL3qb lane3_qb vss 2f

* DUTY-CYCLE BLENDING
* Each phase and its complement are cross-coupled after the divider and again at every tap. The
* divider's outputs run near 46.5 % high, and the pairs pull each edge toward its complement's opposite
* edge, which restores 50 % and moves all four phases alike.
XMPXi aib ai vdd vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.15 as=0.7975 ad=0.7975 ps=6.08 pd=6.08 $ three quarters of the stage that drives the node, so it blends and never latches
XMNXi aib ai vss vss sky130_fd_pr__nfet_01v8 W=1.1 L=0.15 as=0.319 ad=0.319 ps=2.78 pd=2.78 $ three quarters of the stage that drives the node, so it blends and never latches
XMPXib ai aib vdd vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.15 as=0.7975 ad=0.7975 ps=6.08 pd=6.08
XMNXib ai aib vss vss sky130_fd_pr__nfet_01v8 W=1.1 L=0.15 as=0.319 ad=0.319 ps=2.78 pd=2.78
XMPXq aqb aq vdd vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.15 as=0.7975 ad=0.7975 ps=6.08 pd=6.08
XMNXq aqb aq vss vss sky130_fd_pr__nfet_01v8 W=1.1 L=0.15 as=0.319 ad=0.319 ps=2.78 pd=2.78
XMPXqb aq aqb vdd vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.15 as=0.7975 ad=0.7975 ps=6.08 pd=6.08
XMNXqb aq aqb vss vss sky130_fd_pr__nfet_01v8 W=1.1 L=0.15 as=0.319 ad=0.319 ps=2.78 pd=2.78
XMPY0i b0ib b0i vdd vdd sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 as=0.551 ad=0.551 ps=4.38 pd=4.38 $ three quarters of the stage that drives the node, so it blends and never latches
XMNY0i b0ib b0i vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 $ three quarters of the stage that drives the node, so it blends and never latches
XMPY0ib b0i b0ib vdd vdd sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 as=0.551 ad=0.551 ps=4.38 pd=4.38
XMNY0ib b0i b0ib vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XMPY0q b0qb b0q vdd vdd sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 as=0.551 ad=0.551 ps=4.38 pd=4.38
XMNY0q b0qb b0q vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XMPY0qb b0q b0qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 as=0.551 ad=0.551 ps=4.38 pd=4.38
XMNY0qb b0q b0qb vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XMPY1i b1ib b1i vdd vdd sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 as=0.551 ad=0.551 ps=4.38 pd=4.38
XMNY1i b1ib b1i vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XMPY1ib b1i b1ib vdd vdd sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 as=0.551 ad=0.551 ps=4.38 pd=4.38
XMNY1ib b1i b1ib vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XMPY1q b1qb b1q vdd vdd sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 as=0.551 ad=0.551 ps=4.38 pd=4.38
XMNY1q b1qb b1q vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XMPY1qb b1q b1qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 as=0.551 ad=0.551 ps=4.38 pd=4.38
XMNY1qb b1q b1qb vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XMPY2i b2ib b2i vdd vdd sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 as=0.551 ad=0.551 ps=4.38 pd=4.38
XMNY2i b2ib b2i vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XMPY2ib b2i b2ib vdd vdd sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 as=0.551 ad=0.551 ps=4.38 pd=4.38
XMNY2ib b2i b2ib vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XMPY2q b2qb b2q vdd vdd sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 as=0.551 ad=0.551 ps=4.38 pd=4.38
XMNY2q b2qb b2q vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XMPY2qb b2q b2qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 as=0.551 ad=0.551 ps=4.38 pd=4.38
XMNY2qb b2q b2qb vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XMPY3i b3ib b3i vdd vdd sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 as=0.551 ad=0.551 ps=4.38 pd=4.38
XMNY3i b3ib b3i vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XMPY3ib b3i b3ib vdd vdd sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 as=0.551 ad=0.551 ps=4.38 pd=4.38
XMNY3ib b3i b3ib vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XMPY3q b3qb b3q vdd vdd sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 as=0.551 ad=0.551 ps=4.38 pd=4.38
XMNY3q b3qb b3q vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
XMPY3qb b3q b3qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 as=0.551 ad=0.551 ps=4.38 pd=4.38
XMNY3qb b3q b3qb vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
.ends
