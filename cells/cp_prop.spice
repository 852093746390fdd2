.subckt cp_prop up upb dn dnb dac_pulse ck_ref d0 d1 d2 d3 d4 d5 dsign out vbn_cp vbp_cp vdd vss

* SOURCES
* 22 copies of the reference diodes give 220 uA
XMP pc vbp_cp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=22 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMN nc vbn_cp vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 m=22 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCBP vbp_cp vdd sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCBN vbn_cp vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* STEERING
XSPU out upb pc vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XSPD dum up pc vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XSNU out dn nc vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSND dum dnb nc vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* DUMMY BUFFER
XB1 bd out bt vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
XB2 dum dum bt vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
XB3 bd bd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
XB4 dum bd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
XB5 bt vbn_cp vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCD dum vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 $ 2 pF

* DAC CODE LATCHES
* Each magnitude bit is held behind a single pass device, open while ck_ref is low, and drives its
* switch through two inverters. With the switch gate on the held node, the pass device's kick at each
* closing reached the units and the mirror that the sign had chosen, 0.015 fC a cycle at tt.
* ck_ref drives one inverter whose only load is the next, so the reference edge sees no load that follows
* the code. With the sign's clocked inverter on ck_ref, ck_ref rose 1.6 ps earlier with the sign set, and
* the proportional pump's up pulse gave 0.46 fC more at tt.
XCKP ca ck_ref vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XCKN ca ck_ref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCBP cb ca vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XCBN cb ca vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCCP ckn cb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XCCN ckn cb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XL0 h0 ckn d0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIA0 hb0 h0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIB0 hb0 h0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIC0 k0 hb0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XID0 k0 hb0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XL1 h1 ckn d1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIA1 hb1 h1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIB1 hb1 h1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIC1 k1 hb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XID1 k1 hb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XL2 h2 ckn d2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIA2 hb2 h2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIB2 hb2 h2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIC2 k2 hb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XID2 k2 hb2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XL3 h3 ckn d3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIA3 hb3 h3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIB3 hb3 h3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIC3 k3 hb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XID3 k3 hb3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XL4 h4 ckn d4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIA4 hb4 h4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIB4 hb4 h4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIC4 k4 hb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XID4 k4 hb4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XL5 h5 ckn d5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIA5 hb5 h5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIB5 hb5 h5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIC5 k5 hb5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XID5 k5 hb5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* sign, clocked inverter then inverter
XG1 g1 dsign vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XG2 sgn cb g1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XG3 sgn ckn g2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XG4 g2 dsign vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XG5 sg sgn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XG6 sg sgn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPP pulsen dac_pulse vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPN pulsen dac_pulse vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* DAC MAGNITUDE
* unit W=0.42 L=4 at about 20 nA, fed by a reference diode cut to W=1.2 into 148 units, so that
* one code gives 0.0205 fC at tt (dac bench, schematic, signoff sim of 7dd635d) and one LSB of the
* pattern gives -60.2 to -67.5 dBc at the outputs (model bench at tt, ss and ff, same commit). A pulse
* cut to a third gave a like mean step, but code 1 then delivered 0.008 fC and the two signs differed
* by 30 %, because the sign mirrors do not settle in 0.35 ns.
XQB qn vbp_cp vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=1 as=0.35 ad=0.35 ps=2.98 pd=2.98
XQD qn qn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=148 as=0.12 ad=0.12 ps=1.42 pd=1.42
XQ0 mag qn u0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XQ1 mag qn u1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
XQ2 mag qn u2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
XQ3 mag qn u3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
XQ4 mag qn u4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
XQ5 mag qn u5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=32 as=0.12 ad=0.12 ps=1.42 pd=1.42
XU0 u0 k0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XU1 u1 k1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
XU2 u2 k2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
XU3 u3 k3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
XU4 u4 k4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
XU5 u5 k5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=32 as=0.12 ad=0.12 ps=1.42 pd=1.42

* SIGN MIRRORS
* Each mirror has its own pfet diode and a standing 1 uA (48 units), which is taken out again at its
* output, so a small code never waits for a mirror to come out of cut-off. Without it code 1 delivered
* nothing. The sign steers the code's current into one diode or the other, and both outputs stay on
* their pulse switches.
XQS ms qn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=48 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPD ms ms vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPC1 sp ms vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XQT sp qn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=48 as=0.12 ad=0.12 ps=1.42 pd=1.42
XQR mn qn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=48 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ the sinking diode's standing current, as XQS
XPE mn mn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twin of XPD
XPC2 nm mn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XND nm nm vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNC sn nm vss vss sky130_fd_pr__nfet_01v8 W=1.06 L=1 as=0.31 ad=0.31 ps=2.7 pd=2.7 $ 6 % over its diode, since the sinking side fell 4 to 11 % short of the sourcing one at codes 32 and 63
XQU p0 qn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=48 as=0.12 ad=0.12 ps=1.42 pd=1.42
XP0 p0 p0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPC3 sn p0 vdd vdd sky130_fd_pr__pfet_01v8 W=2.12 L=1 as=0.61 ad=0.61 ps=4.82 pd=4.82 $ returns the standing current that XNC sinks

* SIGN STEERING
* lvt nfets, since the diodes sit about 0.7 V above vss. lvt pfets here passed no more than 20 nA at ss and
* -40 C, where the diodes stand 1 V below vdd.
XS1 mag sgn ms vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS2 mag sg mn vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* PULSE STEERING
* The pulse gates each mirror's output at out and parks it on dum between pulses. Both outputs switch on
* every cycle whatever the sign, so the switches' channel charge and the charge shared across dum's offset
* do not depend on the code.
XK3 out dac_pulse sn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XK4 dum pulsen sn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XK7 out pulsen sp vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
XK8 dum dac_pulse sp vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends
