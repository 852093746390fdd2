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
* Magnitude bits are held on the switch gates by single pass devices, open while ck_ref is low.
* A stored one sits a threshold below vdd, which still turns the switches fully on.
XCKP ckn ck_ref vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XCKN ckn ck_ref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XL0 k0 ckn d0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XL1 k1 ckn d1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XL2 k2 ckn d2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XL3 k3 ckn d3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XL4 k4 ckn d4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XL5 k5 ckn d5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* sign, clocked inverter then inverter
XG1 g1 dsign vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XG2 sgn ck_ref g1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XG3 sgn ckn g2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XG4 g2 dsign vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XG5 sg sgn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XG6 sg sgn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPP pulsen dac_pulse vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPN pulsen dac_pulse vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* DAC MAGNITUDE
* unit W=0.42 L=4 at about 15 nA, fed by a reference diode cut to W=1.2 into 148 units, so that
* one code gives about 0.019 fC (the model's fit at tt) and one LSB of the pattern stays under
* -62 dBc at the outputs. A pulse cut to a third gave a like mean step, but code 1 then delivered
* 0.008 fC and the two signs differed by 30 %, because the sign mirrors do not settle in 0.35 ns.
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

* sign mirrors
* A standing 1 uA (48 units) runs through both mirrors and is taken out again at each output, so a
* small code never waits for a mirror to come out of cut-off. Without it code 1 delivered nothing.
XQS mag qn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=48 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPD mag mag vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPC1 sp mag vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XQT sp qn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=48 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPC2 nm mag vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XND nm nm vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNC sn nm vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XQU p0 qn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=48 as=0.12 ad=0.12 ps=1.42 pd=1.42
XP0 p0 p0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPC3 sn p0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* DAC STEERING
* Sign picks the path and the pulse gates it at the output, so the same pulse switches toggle
* on every cycle whatever the sign.
XK1 xn sg sn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XK2 dum sgn sn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XK3 out dac_pulse xn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XK4 dum pulsen xn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XK5 xp sg sp vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
XK6 dum sgn sp vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
XK7 out pulsen xp vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
XK8 dum dac_pulse xp vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends
