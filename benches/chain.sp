feedback chain with the quadrature divider, stepping the ratio after each ck_fb edge
.param fin=4.8e9 amp=0.25 tmod=1.5n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vddc vddc 0 {vdd}
vddt vddt 0 {vdd}
vddn vddn 0 {vdd}
ibias vdd vbn 100u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* TANK-LIKE DRIVE
* 0.5 V peak per side around 1.8 V, 150 ohm per side like the loaded tank
vtp stp 0 sin(1.8 {amp} {fin})
vtn stn 0 sin(1.8 {-amp} {fin})
rtp stp tp 150
rtn stn tn 150

* DIVIDERS
xq tp tn i ib q qb vbn vddq 0 qdiv
x1 i ib m0 ck_fb md1 o1 vbn vddc 0 div23_cml
x2 o1 m1 md3 ck_fb o2 vddt 0 div23_tspc
x3 o2 m2 md4 md3 o3 vddt 0 div23_tspc
x4 o3 m3 vdd md4 o4 vddt 0 div23_tspc
xcnt q qb 0 0 c0 c1 c2 c3 c4 vbn vddn 0 divcnt
xload ck_fb 0 0 vdd vdd ck_fb_buf sky130_fd_sc_hd__buf_2
cmd1 md1 0 2f
co4 o4 0 2f
cfb ck_fb_buf 0 10f

* RATIO SEQUENCER
* A one-hot ring of twelve flops clocked by ck_fb steps N through
* 20 22 23 24 25 26 28 26 25 24 23 22. Its outputs change tmod after the edge.
.model fb_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model seq_dff d_dff(clk_delay={tmod} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model seq_dff1 d_dff(clk_delay={tmod} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model seq_or d_or(rise_delay=1p fall_delay=1p input_load=1f)
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef=0.9 input_load=1f t_rise=100p t_fall=100p)
afb [ck_fb] [dck] fb_adc
as0 s11 dck nul nul s0 s0b seq_dff1
as1 s0 dck nul nul s1 s1b seq_dff
as2 s1 dck nul nul s2 s2b seq_dff
as3 s2 dck nul nul s3 s3b seq_dff
as4 s3 dck nul nul s4 s4b seq_dff
as5 s4 dck nul nul s5 s5b seq_dff
as6 s5 dck nul nul s6 s6b seq_dff
as7 s6 dck nul nul s7 s7b seq_dff
as8 s7 dck nul nul s8 s8b seq_dff
as9 s8 dck nul nul s9 s9b seq_dff
as10 s9 dck nul nul s10 s10b seq_dff
as11 s10 dck nul nul s11 s11b seq_dff
.model seq_zero d_pulldown(load=1f)
anul nul seq_zero
* m = N - 16 per state: 4 6 7 8 9 10 12 10 9 8 7 6
ab0 [s2 s4 s8 s10] d0 seq_or
ab1 [s1 s2 s5 s7 s10 s11] d1 seq_or
ab2 [s0 s1 s2 s6 s10 s11] d2 seq_or
ab3 [s3 s4 s5 s6 s7 s8 s9] d3 seq_or
adac [d0 d1 d2 d3] [e0 e1 e2 e3] seq_dac
xb0 e0 0 0 vdd vdd m0 sky130_fd_sc_hd__buf_2
xb1 e1 0 0 vdd vdd m1 sky130_fd_sc_hd__buf_2
xb2 e2 0 0 vdd vdd m2 sky130_fd_sc_hd__buf_2
xb3 e3 0 0 vdd vdd m3 sky130_fd_sc_hd__buf_2

.ic v(xq.l1p)=1.7 v(xq.l1n)=1.3
.option method=trap
.tran 1p 135n 0 4p

.control
set num_threads=1
foreach hold 1n 2n
  alterparam tmod=$hold
  reset
  run
  meas tran ta when v(i)=0.9 rise=20
  meas tran tb when v(i)=0.9 rise=220
  let ti=(tb-ta)/200
  meas tran tlast when v(ck_fb)=0.9 rise=last
  meas tran tprev when v(ck_fb)=0.9 rise=2
  let k=3
  let errors=0
  let periods=0
  let tcur=tprev
  while tcur lt tlast
    meas tran tcur when v(ck_fb)=0.9 rise=$&k
    meas tran b0 find v(m0) at=$&tprev
    meas tran b1 find v(m1) at=$&tprev
    meas tran b2 find v(m2) at=$&tprev
    meas tran b3 find v(m3) at=$&tprev
    let nexp=16+8*(b3 gt 0.9)+4*(b2 gt 0.9)+2*(b1 gt 0.9)+(b0 gt 0.9)
    let nmeas=floor((tcur-tprev)/ti+0.5)
    echo period $&k N $&nmeas expected $&nexp
    let errors=errors+(nmeas ne nexp)
    let periods=periods+1
    let tprev=tcur
    let k=k+1
  end
  let tfrom=tlast-1.9*ti
  meas tran to1 when v(o1)=0.9 rise=1 td=$&tfrom
  let tfrom=to1-1.9*ti
  meas tran tas when v(x1.asp)=v(x1.asn) rise=1 td=$&tfrom
  let tfrom=tas-0.9*ti
  meas tran tin when v(i)=0.9 rise=1 td=$&tfrom
  let delay_fb=(tlast-tin)*1e12
  let delay_o1=(to1-tin)*1e12
  meas tran iq avg i(vddq) from=20n to=130n
  meas tran ic avg i(vddc) from=20n to=130n
  meas tran it avg i(vddt) from=20n to=130n
  meas tran in avg i(vddn) from=20n to=130n
  meas tran vs find v(vdd) at=20n
  let pq=-iq*vs*1e3
  let pc=-ic*vs*1e3
  let pt=-it*vs*1e3
  let pn=-in*vs*1e3
  let tag=floor($hold*1e9+0.5)
  echo period_errors_$&tag = $&errors
  echo periods_checked_$&tag = $&periods
  echo ckfb_delay_ps_$&tag = $&delay_fb
  echo o1_delay_ps_$&tag = $&delay_o1
  echo power_qdiv_mw_$&tag = $&pq
  echo power_div23_cml_mw_$&tag = $&pc
  echo power_div23_tspc_mw_$&tag = $&pt
  echo power_divcnt_mw_$&tag = $&pn
end
* Quit here, or batch mode runs the .tran card a second time.
quit
.endc
.end
