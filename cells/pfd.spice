.subckt pfd ck_ref ck_fb en up upb dn dnb early dac_pulse vdd vss

* REFERENCE SIDE
* Precharged edge-triggered stage. a_up holds low while ck_ref stays high after a reset, so a reset
* inside the high phase is not followed by a second up pulse. The stage takes its clock from its own
* buffer, so its edge does not depend on what drives the pin.
XMU1 sa_up rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU2 a_up ckr_c sa_up vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU3 a_up rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU4 b_up a_up vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast recharge of b at the reset, for a short overlap
XMU5 b_up ckr_c sb_up vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ b settles to ground before the reset even when up is the later pulse
XMU6 sb_up a_up vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XMU5

* UP AND UPB OUTPUTS
* The always-on pass gate matches the extra inverter on upb, so up and upb switch together. Each output
* carries 15 fF of lvt pfet switch gates and 5 fF of wire, against 5 fF and 5 fF on dn and dnb.
* The last stages are skewed so that each switch pair makes before it breaks: up and upb fall fast and
* rise slowly and cross near 0.4 V, where both pfet switches conduct, and dn and dnb cross near 1.3 V.
* With both switches of a pair off at the crossing, the switch node jumped by 130 mV at ss and its
* recovery ran into the next cycle.
XMU7 t_up vdd b_up vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate twice the feedback side's, for t_up's heavier load
XMU8 t_up vss b_up vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMU9 up t_up vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong fall, 20 fF of pump gates and wire
XMU10 up t_up vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ weak rise
XMU11 i_up b_up vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ with XMU12, sets upb's edges against up's
XMU12 i_up b_up vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMU13 upb i_up vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong fall, 20 fF of pump gates and wire
XMU14 upb i_up vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ weak rise

* FEEDBACK SIDE
XMD1 sa_dn rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2 a_dn ckf_c sa_dn vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD3 a_dn rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4 b_dn a_dn vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD5 b_dn ckf_c sb_dn vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMD6 sb_dn a_dn vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* DN AND DNB OUTPUTS
* Skewed the other way, strong rise and weak fall, for the nfet switches.
XMD7 t_dn vdd b_dn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD8 t_dn vss b_dn vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD9 dn t_dn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak fall, 10 fF of pump gates and wire
XMD10 dn t_dn vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong rise
XMD11 i_dn b_dn vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sets dnb's edges against dn's
XMD12 i_dn b_dn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD13 dnb i_dn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak fall
XMD14 dnb i_dn vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong rise

* RESET PATH
* NOR of the two b nodes, then an inverter and a NAND with en. The NOR's pfets form two stacks in opposite
* order, so the reset delay is the same whichever b node falls last.
XMR1 nr1 b_up vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR2 r0 b_dn nr1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR11 nr2 b_dn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR12 r0 b_up nr2 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR3 r0 b_up vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 r0 b_dn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR5 r1 r0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset delay 130 ps at tt and 180 ps at ss, enough for full pump pulses
XMR6 r1 r0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The last stage is a NAND with en, so en low holds both sides in reset and the pumps off.
XMR7 rst r1 sr1 vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ series pair, twice the inverter's width
XMR9 sr1 en vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMR8 rst r1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMR10 rst en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds reset only

* INPUT BUFFERS
XMB1 ckr_b ck_ref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2 ckr_b ck_ref vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB3 ckr ckr_b vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMB4 ckr ckr_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* Each pin sees one inverter, and the core on either side runs from a second one.
XMB5 ckf_b ck_fb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load twin of XMB1
XMB6 ckf_b ck_fb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load twin of XMB2
XMB7 ckr_c ckr_b vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ core clock
XMB8 ckr_c ckr_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMB9 ckf_c ckf_b vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMB10 ckf_c ckf_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMB11 ckf_d ckf_b vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ load twin of XMB3
XMB12 ckf_d ckf_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ load twin of XMB4

* ARBITER
* A NAND latch decides which clock rose first. It is symmetric, so its offset comes from mismatch alone,
* and both outputs carry an equal inverter to keep it so.
XMA1 ref_won_b ck_ref na1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA2 na1 fb_won_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA3 ref_won_b ck_ref vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA4 ref_won_b fb_won_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA5 fb_won_b ck_fb na2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA6 na2 ref_won_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA7 fb_won_b ck_fb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA8 fb_won_b ref_won_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA9 fb_won fb_won_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA10 fb_won fb_won_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA11 ref_won ref_won_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load twin of XMA9
XMA12 ref_won ref_won_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load twin of XMA10

* DAC PULSE
* The width follows R*C of res_high_po and MIM. The DAC current is vdd/R of the same resistor type,
* so most of the resistor corner drops out of the DAC charge.
XRP ckr rc vss sky130_fd_pr__res_high_po_0p35 L=11 $ 11 k
XCP rc vss sky130_fd_pr__cap_mim_m3_1 W=6 L=6 $ 76 fF
XMP1 late_b rc vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 late_b rc vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3 pn ckr np1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP4 np1 late_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP5 pn ckr vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP6 pn late_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP7 dac_pulse pn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 10 fF of DAC switch gates
XMP8 dac_pulse pn vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP9 late late_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP10 late late_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* EARLY FLOP
* TSPC flop clocked by late, about 1 ns after ck_ref, when the arbiter has settled.
XME1 se1 fb_won vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XME2 ex late se1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XME3 ex fb_won vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XME4 ey late vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XME5 ey ex se2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XME6 se2 late vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XME7 eqb ey vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XME8 eqb late se3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XME9 se3 ey vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XME10 early eqb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XME11 early eqb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends pfd
