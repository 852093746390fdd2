.subckt qdiv tp tn i ib q qb vbn_cml vdd vss

* INPUT COUPLING AND CLOCK BIAS
* 200 fF against about 20 fF of clock gate passes 90 % of the tank swing
XC1 tp gp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC2 tn gn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* 20 k puts the coupling corner near 40 MHz
XR1 gp cmk vss sky130_fd_pr__res_high_po W=0.35 L=20.56
XR2 gn cmk vss sky130_fd_pr__res_high_po W=0.35 L=20.56
* The clock pairs sit at 0.69 vdd so that the tails keep 0.4 V at the slow corner
XR3 vdd cmk vss sky130_fd_pr__res_high_po W=0.35 L=8.92
XR4 cmk vss vss sky130_fd_pr__res_high_po W=0.35 L=21.42
XC3 cmk vss sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 $ 1 pF holds the common mode at 4.8 GHz

* LATCH I
* 800 ohm at 800 uA gives about 0.64 V of swing
XR5 vdd l1p vss sky130_fd_pr__res_high_po W=1.41 L=2.27
XR6 vdd l1n vss sky130_fd_pr__res_high_po W=1.41 L=2.27
XM1 l1n l2n tr1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM2 l1p l2p tr1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM3 l1p l1n ho1 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 as=1.74 ad=1.74 ps=12.6 pd=12.6
XM4 l1n l1p ho1 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 as=1.74 ad=1.74 ps=12.6 pd=12.6
* W=10 steers the whole tail at 0.4 V peak of differential drive
XM5 tr1 gp tl1 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 as=2.9 ad=2.9 ps=20.6 pd=20.6
XM6 ho1 gn tl1 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 as=2.9 ad=2.9 ps=20.6 pd=20.6
XM7 tl1 vbn_cml vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 8 x the bias diode, 800 uA

* LATCH Q
XR7 vdd l2p vss sky130_fd_pr__res_high_po W=1.41 L=2.27
XR8 vdd l2n vss sky130_fd_pr__res_high_po W=1.41 L=2.27
XM8 l2n l1p tr2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM9 l2p l1n tr2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM10 l2p l2n ho2 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 as=1.74 ad=1.74 ps=12.6 pd=12.6
XM11 l2n l2p ho2 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 as=1.74 ad=1.74 ps=12.6 pd=12.6
XM12 tr2 gn tl2 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 as=2.9 ad=2.9 ps=20.6 pd=20.6
XM13 ho2 gp tl2 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 as=2.9 ad=2.9 ps=20.6 pd=20.6
XM14 tl2 vbn_cml vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 8 x the bias diode, 800 uA

* CML TO CMOS
* The first inverter biases itself at its own threshold through 40 k.
* Every converter nfet and the first pfet are lvt, because at ss, -40 C and 1.71 V the standard devices
* leave the first inverter too little overdrive at its threshold to swing into the drawn wiring.
* The lvt pfet needs L = 0.35.
* A p/n ratio near 3.6 in the later stages balances rise and fall, which sets the duty cycle.
XC4 l1n xi sky130_fd_pr__cap_mim_m3_1 W=8 L=8 $ 8 um keeps the swing across the larger first gate
XM15 yi xi vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.4 L=0.35 as=2.44 ad=2.44 ps=17.38 pd=17.38 $ 5 x, since a wider gate loads the latch too much at ss and 125 C
XM16 yi xi vss vss sky130_fd_pr__nfet_01v8_lvt W=4.2 L=0.15 as=1.22 ad=1.22 ps=8.98 pd=8.98 $ 5 x, since a wider gate loads the latch too much at ss and 125 C
XR9 yi xi vss sky130_fd_pr__res_high_po W=0.35 L=42.09
XM17 zi yi vdd vdd sky130_fd_pr__pfet_01v8 W=10.8 L=0.15 as=3.13 ad=3.13 ps=22.18 pd=22.18 $ 3 x, to overdrive the keepers
XM18 zi yi vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3 x, to overdrive the keepers
XM19 i zi vdd vdd sky130_fd_pr__pfet_01v8 W=7.6 L=0.15 as=2.2 ad=2.2 ps=15.8 pd=15.8
XM20 i zi vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XC5 l1p xib sky130_fd_pr__cap_mim_m3_1 W=8 L=8 $ 8 um keeps the swing across the larger first gate
XM21 yib xib vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.4 L=0.35 as=2.44 ad=2.44 ps=17.38 pd=17.38 $ 5 x, since a wider gate loads the latch too much at ss and 125 C
XM22 yib xib vss vss sky130_fd_pr__nfet_01v8_lvt W=4.2 L=0.15 as=1.22 ad=1.22 ps=8.98 pd=8.98 $ 5 x, since a wider gate loads the latch too much at ss and 125 C
XR10 yib xib vss sky130_fd_pr__res_high_po W=0.35 L=42.09
XM23 zib yib vdd vdd sky130_fd_pr__pfet_01v8 W=10.8 L=0.15 as=3.13 ad=3.13 ps=22.18 pd=22.18 $ 3 x, to overdrive the keepers
XM24 zib yib vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3 x, to overdrive the keepers
XM25 ib zib vdd vdd sky130_fd_pr__pfet_01v8 W=7.6 L=0.15 as=2.2 ad=2.2 ps=15.8 pd=15.8
XM26 ib zib vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XC6 l2n xq sky130_fd_pr__cap_mim_m3_1 W=8 L=8 $ 8 um keeps the swing across the larger first gate
XM27 yq xq vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.4 L=0.35 as=2.44 ad=2.44 ps=17.38 pd=17.38 $ 5 x, since a wider gate loads the latch too much at ss and 125 C
XM28 yq xq vss vss sky130_fd_pr__nfet_01v8_lvt W=4.2 L=0.15 as=1.22 ad=1.22 ps=8.98 pd=8.98 $ 5 x, since a wider gate loads the latch too much at ss and 125 C
XR11 yq xq vss sky130_fd_pr__res_high_po W=0.35 L=42.09
XM29 zq yq vdd vdd sky130_fd_pr__pfet_01v8 W=10.8 L=0.15 as=3.13 ad=3.13 ps=22.18 pd=22.18 $ 3 x, to overdrive the keepers
XM30 zq yq vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3 x, to overdrive the keepers
XM31 q zq vdd vdd sky130_fd_pr__pfet_01v8 W=7.6 L=0.15 as=2.2 ad=2.2 ps=15.8 pd=15.8
XM32 q zq vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XC7 l2p xqb sky130_fd_pr__cap_mim_m3_1 W=8 L=8 $ 8 um keeps the swing across the larger first gate
XM33 yqb xqb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.4 L=0.35 as=2.44 ad=2.44 ps=17.38 pd=17.38 $ 5 x, since a wider gate loads the latch too much at ss and 125 C
XM34 yqb xqb vss vss sky130_fd_pr__nfet_01v8_lvt W=4.2 L=0.15 as=1.22 ad=1.22 ps=8.98 pd=8.98 $ 5 x, since a wider gate loads the latch too much at ss and 125 C
XR12 yqb xqb vss sky130_fd_pr__res_high_po W=0.35 L=42.09
XM35 zqb yqb vdd vdd sky130_fd_pr__pfet_01v8 W=10.8 L=0.15 as=3.13 ad=3.13 ps=22.18 pd=22.18 $ 3 x, to overdrive the keepers
XM36 zqb yqb vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 3 x, to overdrive the keepers
XM37 qb zqb vdd vdd sky130_fd_pr__pfet_01v8 W=7.6 L=0.15 as=2.2 ad=2.2 ps=15.8 pd=15.8
XM38 qb zqb vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* weak cross-coupled pairs hold i against ib and q against qb
XM39 zib zi vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XM40 zib zi vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XM41 zi zib vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XM42 zi zib vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XM43 zqb zq vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XM44 zqb zq vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XM45 zq zqb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XM46 zq zqb vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends
