charge pumps: up and dn currents against output voltage, and the charge of matched pulses
.option method=trap

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vbn_cml vbn_cp vbp_cp vcm vdd 0 bias
ccml vbn_cml 0 200f
cwn vbn_cp 0 100f
cwp vbp_cp 0 100f

* STATIC CURRENTS
* Each output is held by a source at 0.45, 0.9 and 1.35 V in turn. In every 1 us step, up is on
* from 0.1 to 0.5 us and dn from 0.55 to 0.95 us, long enough for the bias lines to settle.
vouti oi 0 pwl(0 0.45 1.3u 0.45 1.3001u 0.9 2.3u 0.9 2.3001u 1.35 3.3u 1.35 3.3001u 0.9)
vloadp op 0 pwl(0 0.45 1.3u 0.45 1.3001u 0.9 2.3u 0.9 2.3001u 1.35 3.3u 1.35 3.3001u 0.9)
vupa upa_in 0 pwl(0 {vdd} 0.4u {vdd} 0.4001u 0 0.8u 0 0.8001u {vdd} 1.4u {vdd} 1.4001u 0 1.8u 0
+ 1.8001u {vdd} 2.4u {vdd} 2.4001u 0 2.8u 0 2.8001u {vdd})
vupac upac_in 0 pwl(0 0 0.4u 0 0.4001u {vdd} 0.8u {vdd} 0.8001u 0 1.4u 0 1.4001u {vdd} 1.8u {vdd}
+ 1.8001u 0 2.4u 0 2.4001u {vdd} 2.8u {vdd} 2.8001u 0)
vdna dna_in 0 pwl(0 {vdd} 0.85u {vdd} 0.8501u 0 1.25u 0 1.2501u {vdd} 1.85u {vdd} 1.8501u 0 2.25u 0
+ 2.2501u {vdd} 2.85u {vdd} 2.8501u 0 3.25u 0 3.2501u {vdd})
vdnac dnac_in 0 pwl(0 0 0.85u 0 0.8501u {vdd} 1.25u {vdd} 1.2501u 0 1.85u 0 1.8501u {vdd} 2.25u {vdd}
+ 2.2501u 0 2.85u 0 2.8501u {vdd} 3.25u {vdd} 3.2501u 0)
xia1 upa_in 0 0 vdd vdd upa sky130_fd_sc_hd__inv_2
xia2 upac_in 0 0 vdd vdd upab sky130_fd_sc_hd__inv_2
xia3 dna_in 0 0 vdd vdd dna sky130_fd_sc_hd__inv_2
xia4 dnac_in 0 0 vdd vdd dnab sky130_fd_sc_hd__inv_2
xinta upa upab dna dnab oi vbn_cp vbp_cp vdd 0 cp_int
xprpa upa upab dna dnab 0 0 0 0 0 0 0 0 0 op vbn_cp vbp_cp vdd 0 cp_prop

* MATCHED PULSES INTO THE FILTER
* up and dn both high for 300 ps every 10 ns, as in lock with no phase error
vupb upb_in 0 pulse({vdd} 0 3.4u 100p 100p 300p 10n)
vupbc upbc_in 0 pulse(0 {vdd} 3.4u 100p 100p 300p 10n)
xib1 upb_in 0 0 vdd vdd upp sky130_fd_sc_hd__inv_2
xib2 upbc_in 0 0 vdd vdd uppb sky130_fd_sc_hd__inv_2
xib3 upb_in 0 0 vdd vdd dnp sky130_fd_sc_hd__inv_2
xib4 upbc_in 0 0 vdd vdd dnpb sky130_fd_sc_hd__inv_2
xintb upp uppb dnp dnpb pi vbn_cp vbp_cp vdd 0 cp_int
xprpb upp uppb dnp dnpb 0 0 0 0 0 0 0 0 0 pp vbn_cp vbp_cp vdd 0 cp_prop
vmi pi vint 0
vmp pp vprop 0
cwi vint 0 20f
cwpr vprop 0 20f

* vint is preset to code 32 (0.9 V) until 3.35 us
vpreset preset 0 pwl(0 {vdd} 3.35u {vdd} 3.3501u 0)
vpre5 pre5 0 {vdd}
xlf vint vprop vcm 0 0 0 0 0 pre5 preset 0 0 0 vdd 0 vcmp vdd 0 lf
cvcmp vcmp 0 5f

.tran 50p 3.8u
.control
run
let iint = i(vouti)
let iprop = i(vloadp)
let t0 = 0.3u
foreach level 045 090 135
  let tu = t0 + 0.45u
  let tu1 = t0 + 0.5u
  let td = t0 + 0.9u
  let td1 = t0 + 0.95u
  meas tran iup_int_$level avg iint from=$&tu to=$&tu1
  meas tran idn_int_$level avg iint from=$&td to=$&td1
  meas tran iup_prop_$level avg iprop from=$&tu to=$&tu1
  meas tran idn_prop_$level avg iprop from=$&td to=$&td1
  let t0 = t0 + 1.0u
end
meas tran qi integ i(vmi) from=3.6u to=3.8u
meas tran qp integ i(vmp) from=3.6u to=3.8u
meas tran vi_hi max v(vint) from=3.79u to=3.8u
meas tran vi_lo min v(vint) from=3.79u to=3.8u
meas tran vp_hi max v(vprop) from=3.79u to=3.8u
meas tran vp_lo min v(vprop) from=3.79u to=3.8u
meas tran dum_hi max v(xintb.dum) from=3.79u to=3.8u
meas tran dum_lo min v(xintb.dum) from=3.79u to=3.8u

foreach level 045 090 135
  let up = iup_int_$level*1e6
  let dn = -idn_int_$level*1e6
  let mis = 200*(up - dn)/(up + dn)
  echo "int_up_ua_$level = $&up"
  echo "int_dn_ua_$level = $&dn"
  echo "int_mismatch_pct_$level = $&mis"
  let up = iup_prop_$level*1e6
  let dn = -idn_prop_$level*1e6
  let mis = 200*(up - dn)/(up + dn)
  echo "prop_up_ua_$level = $&up"
  echo "prop_dn_ua_$level = $&dn"
  echo "prop_mismatch_pct_$level = $&mis"
end
let q_int_fc = qi/20*1e15
let q_prop_fc = qp/20*1e15
let glitch_int_mv = (vi_hi - vi_lo)*1000
let glitch_prop_mv = (vp_hi - vp_lo)*1000
let dum_int_mv = (dum_hi - dum_lo)*1000
echo "q_int_fc = $&q_int_fc"
echo "q_prop_fc = $&q_prop_fc"
echo "glitch_int_mv = $&glitch_int_mv"
echo "glitch_prop_mv = $&glitch_prop_mv"
echo "dum_int_mv = $&dum_int_mv"
* Quit here, or batch mode runs the .tran card a second time.
quit
.endc
.end
