.subckt div23_cml ck ckb p modin modout o vbn_cml vdd vss

* MODULUS INPUTS
XM1 modinb modin vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
XM2 modinb modin vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88
XM3 pb p vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
XM4 pb p vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88

* A FLIP-FLOP
* 150 uA tails (1.5 x the bias diode) into 3 k loads give about 0.45 V of swing.
* The clock switches see rail-to-rail gates and work in triode.
XR1 vdd amp vss sky130_fd_pr__res_high_po W=0.35 L=2.25
XR2 vdd amn vss sky130_fd_pr__res_high_po W=0.35 L=2.25
XM5 amp asp amt vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM6 amp bsp amt vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM7 amn asn amtm vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM8 amtm bsn amt vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM9 amp amn amh vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM10 amn amp amh vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM11 amt ckb ams vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM12 amh ck ams vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM13 ams vbn_cml vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
Cwamp amp vss 2f $ wire estimate
Cwamn amn vss 2f $ wire estimate
XR3 vdd asp vss sky130_fd_pr__res_high_po W=0.35 L=2.25
XR4 vdd asn vss sky130_fd_pr__res_high_po W=0.35 L=2.25
XM14 asn amp ast vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM15 asp amn ast vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM16 asp asn ash vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM17 asn asp ash vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM18 ast ck ass vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM19 ash ckb ass vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM20 ass vbn_cml vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
Cwasp asp vss 2f $ wire estimate
Cwasn asn vss 2f $ wire estimate

* B FLIP-FLOP
* CMOS inputs sit at the bottom of the series stack, where they act as switches.
XR5 vdd bmp vss sky130_fd_pr__res_high_po W=0.35 L=2.25
XR6 vdd bmn vss sky130_fd_pr__res_high_po W=0.35 L=2.25
XM21 bmp asn bmt vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM22 bmp modinb bmt vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM23 bmp pb bmt vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM24 bmn asp bmtm0 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM25 bmtm0 modin bmtm1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM26 bmtm1 p bmt vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM27 bmp bmn bmh vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM28 bmn bmp bmh vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM29 bmt ckb bms vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM30 bmh ck bms vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM31 bms vbn_cml vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
Cwbmp bmp vss 2f $ wire estimate
Cwbmn bmn vss 2f $ wire estimate
XR7 vdd bsp vss sky130_fd_pr__res_high_po W=0.35 L=2.25
XR8 vdd bsn vss sky130_fd_pr__res_high_po W=0.35 L=2.25
XM32 bsn bmp bst vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM33 bsp bmn bst vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM34 bsp bsn bsh vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM35 bsn bsp bsh vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM36 bst ck bss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM37 bsh ckb bss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM38 bss vbn_cml vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
Cwbsp bsp vss 2f $ wire estimate
Cwbsn bsn vss 2f $ wire estimate

* E FLIP-FLOP
XR9 vdd emp vss sky130_fd_pr__res_high_po W=0.35 L=2.25
XR10 vdd emn vss sky130_fd_pr__res_high_po W=0.35 L=2.25
XM39 emp asn emt vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM40 emp modinb emt vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM41 emn asp emtm0 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM42 emtm0 modin emt vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM43 emp emn emh vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM44 emn emp emh vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM45 emt ckb ems vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM46 emh ck ems vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM47 ems vbn_cml vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
Cwemp emp vss 2f $ wire estimate
Cwemn emn vss 2f $ wire estimate
XR11 vdd esp vss sky130_fd_pr__res_high_po W=0.35 L=2.25
XR12 vdd esn vss sky130_fd_pr__res_high_po W=0.35 L=2.25
XM48 esn emp est vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM49 esp emn est vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM50 esp esn esh vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM51 esn esp esh vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM52 est ck ess vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM53 esh ckb ess vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM54 ess vbn_cml vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
Cwesp esp vss 2f $ wire estimate
Cwesn esn vss 2f $ wire estimate

* CML TO CMOS
* lvt followers drop the CML levels by 0.6 to 0.9 V to leave headroom for the pair tail.
* The o path sets the feedback loop's delay, so its followers are wide (less drop at ss)
* and its pair runs at 400 uA. Narrow followers left the pair tail at 50 mV at ss and
* the converter took 390 ps. At ss and -40 C the bias gives 66 uA, and with a 2 x tail the
* modulus loop missed its window by 28 ps, so the pair takes 4 x.
XM55 vdd asp coa vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM56 coa vbn_cml vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.5 as=0.232 ad=0.232 ps=2.18 pd=2.18
XM57 vdd asn cob vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM58 cob vbn_cml vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.5 as=0.232 ad=0.232 ps=2.18 pd=2.18
XM59 com coa coc vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM60 cox cob coc vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM61 coc vbn_cml vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 4 x the bias diode
XM62 com com vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM63 cox com vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM64 ob cox vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM65 ob cox vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM66 o ob vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 as=1.305 ad=1.305 ps=9.58 pd=9.58
XM67 o ob vss vss sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 as=0.652 ad=0.652 ps=5.08 pd=5.08
XM68 vdd esp cea vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM69 cea vbn_cml vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.5 as=0.232 ad=0.232 ps=2.18 pd=2.18
XM70 vdd esn ceb vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM71 ceb vbn_cml vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.5 as=0.232 ad=0.232 ps=2.18 pd=2.18
XM72 cem cea cec vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM73 cex ceb cec vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM74 cec vbn_cml vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM75 cem cem vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM76 cex cem vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM77 modoutb cex vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
XM78 modoutb cex vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88
XM79 modout modoutb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM80 modout modoutb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
