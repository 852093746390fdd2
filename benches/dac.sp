cancellation DAC charge per pulse into the proportional filter
.option method=trap

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vbn_cml vbn_cp vbp_cp vcm vdd 0 bias
ccml vbn_cml 0 200f
cwn vbn_cp 0 100f
cwp vbp_cp 0 100f

* CLOCK AND PULSE
* ck_ref rises at 100 ns + k*10 ns, dac_pulse follows 0.3 ns later for 1 ns
vck ck_in 0 pulse({vdd} 0 0.1u 100p 100p 4.9n 10n)
vpl pl_in 0 pulse({vdd} 0 0.1003u 100p 100p 0.9n 10n)
xick ck_in 0 0 vdd vdd ck_ref sky130_fd_sc_hd__inv_2
xipl pl_in 0 0 vdd vdd dac_pulse sky130_fd_sc_hd__inv_2

* CODE
* codes 0, 1, -1, 32, -32, 63, -63 for six cycles each, written 1 ns after the edge
vd0 d0_in 0 pwl(0 {vdd} 0.36095u {vdd} 0.36105u 0 0.48095u 0 0.48105u {vdd} 0.60095u {vdd} 0.60105u 0)
vd1 d1_in 0 pwl(0 {vdd} 0.60095u {vdd} 0.60105u 0)
vd2 d2_in 0 pwl(0 {vdd} 0.60095u {vdd} 0.60105u 0)
vd3 d3_in 0 pwl(0 {vdd} 0.60095u {vdd} 0.60105u 0)
vd4 d4_in 0 pwl(0 {vdd} 0.60095u {vdd} 0.60105u 0)
vd5 d5_in 0 pwl(0 {vdd} 0.48095u {vdd} 0.48105u 0)
vds dsign_in 0 pwl(0 {vdd} 0.42095u {vdd} 0.42105u 0 0.48095u 0 0.48105u {vdd} 0.54095u {vdd} 0.54105u 0 0.60095u 0 0.60105u {vdd} 0.66095u {vdd} 0.66105u 0)
xid0 d0_in 0 0 vdd vdd d0 sky130_fd_sc_hd__inv_1
xid1 d1_in 0 0 vdd vdd d1 sky130_fd_sc_hd__inv_1
xid2 d2_in 0 0 vdd vdd d2 sky130_fd_sc_hd__inv_1
xid3 d3_in 0 0 vdd vdd d3 sky130_fd_sc_hd__inv_1
xid4 d4_in 0 0 vdd vdd d4 sky130_fd_sc_hd__inv_1
xid5 d5_in 0 0 vdd vdd d5 sky130_fd_sc_hd__inv_1
xids dsign_in 0 0 vdd vdd dsign sky130_fd_sc_hd__inv_1

* PUMP IDLE
vhi hi 0 {vdd}
xiu hi 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xiub 0 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xidn hi 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xidnb 0 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2

xprop up upb dn dnb dac_pulse ck_ref d0 d1 d2 d3 d4 d5 dsign pout vbn_cp vbp_cp vdd 0 cp_prop
vmeas pout vprop 0
cwire vprop 0 20f
xlf vint vprop vcm 0 0 0 0 0 0 0 0 0 0 vdd 0 vcmp vdd 0 lf
cvcmp vcmp 0 5f

.tran 20p 0.73u
.control
run
meas tran qc_0 integ i(vmeas) from=0.33000u to=0.37000u
meas tran qc_1 integ i(vmeas) from=0.39000u to=0.43000u
meas tran qc_m1 integ i(vmeas) from=0.45000u to=0.49000u
meas tran qc_32 integ i(vmeas) from=0.51000u to=0.55000u
meas tran qc_m32 integ i(vmeas) from=0.57000u to=0.61000u
meas tran qc_63 integ i(vmeas) from=0.63000u to=0.67000u
meas tran qc_m63 integ i(vmeas) from=0.69000u to=0.73000u
foreach code 0 1 m1 32 m32 63 m63
  let q = qc_$code/4*1e15
  echo "q_fc_$code = $&q"
end
let lsb = (qc_63 - qc_m63)/4/126*1e15
let pos = (qc_63 - qc_0)/4/63*1e15
let neg = (qc_0 - qc_m63)/4/63*1e15
let step1 = (qc_1 - qc_m1)/4/2*1e15
let mid = (qc_32 - qc_m32)/4/64*1e15
let vprop_v = v(vprop)[length(v(vprop))-1]
echo "lsb_fc = $&lsb"
echo "lsb_source_fc = $&pos"
echo "lsb_sink_fc = $&neg"
echo "lsb_at_1_fc = $&step1"
echo "lsb_at_32_fc = $&mid"
echo "vprop_v = $&vprop_v"
* Quit here, or batch mode runs the .tran card a second time.
quit
.endc
.end
