.subckt refbuf in out vdd_osc vss

* INPUT COUPLING AND SELF-BIAS
XC1 x in sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 $ 0.5 pF, bottom plate on the 50 ohm side
XR1 n1 x vss sky130_fd_pr__res_high_po_0p35 L=105 $ 100 k, 50 ns bias settling, 90 mV droop

* PRE-DRIVER RAIL FILTER
* The input stage and the second inverter run from a filtered copy of vdd_osc. The input stage current
* differs between the two half periods, and n2 charges on the falling edge, so both must reach the
* shared rail as a near-DC current.
XR2 vdd_osc vpre vss sky130_fd_pr__res_high_po_0p35 L=5 $ 5 k with 3.9 pF, 20 ns
XC2 vpre vss sky130_fd_pr__cap_mim_m3_1 W=44 L=44

* INPUT STAGE
XM1 n1 x vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 n1 x vpre vpre sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND INVERTER
XM3 n2 n1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 n2 n1 vpre vpre sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT DRIVER
* Only this stage draws from vdd_osc directly, and it charges out on the rising edge of ck_ref.
XM5 out n2 vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM6 out n2 vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends refbuf
