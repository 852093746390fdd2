2/3 chain at 4.8 GHz with the PFD on ck_fb and the ratios written on ck_fb's falling edge
.include $ROOT/levels/chain.spice
.param fin=4.8e9 amp=0.25 tearly=0.32n tlate=0.62n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vddc vddc 0 {vdd}
* The loop's own bias sets the tails, so each corner and crossing runs on its own CML current
* (66 to 136 uA over the range), not on a fixed 100 uA.
xbias vbn vbn_cp vbp_cp vcm vdd 0 bias
cvcm vcm 0 30f $ wire to the filter
* The whole deck's operating point leaves the beta multiplier in a false state with vbn near 1.5 V,
* from which the quadrature divider never started at ff, 125 C and 1.71 V. A rough running point
* held at the start brings the reference to within 1 % of its own value by rise 5 of ck_fb.
.ic v(xbias.kick)=0 v(xbias.nb)=0.8 v(xbias.pb)=0.35 v(xbias.ns)=0.09 v(vbn)=1.1
vpcml dcml 0 0.6
xmcml dcml vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy of one tail reference

* TANK-LIKE DRIVE
* 0.25 V peak per side around 1.8 V, 150 ohm per side like the loaded tank
vtp stp 0 sin(1.8 {amp} {fin})
vtn stn 0 sin(1.8 {-amp} {fin})
rtp stp tp 150
rtn stn tn 150

* DIVIDERS
xq tp tn i ib q qb vbn vddq 0 qdiv
xchain i ib q qb m0 m1 m2 m3 0 ck_fb cnt0 cnt1 cnt2 cnt3 cnt4 vbn vddc 0 chain
* Each count bit carries the loop level's stub and a kit buffer's input, and bit 4 two buffers.
ccnt0 cnt0 0 4f
ccnt1 cnt1 0 4f
ccnt2 cnt2 0 4f
ccnt3 cnt3 0 4f
ccnt4 cnt4 0 7f

* PHASE DETECTOR AS THE LOAD ON CK_FB
vref refs 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref refs ck_ref 50
xpfd ck_ref ck_fb vdd up upb dn dnb early dac_pulse vdd 0 pfd
cup up 0 10f $ both pumps' switch gates
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
cearly early 0 2f
cdac dac_pulse 0 5f

* RATIO SEQUENCER
* A one-hot ring clocked on the falling edge of ck_fb steps N through
* 22 23 22 24 22 25 22 26 23 24 23 25 23 26 24 25 24 26 25 26, which holds every transition among 22 to 26.
* Successive periods take the early and the late delay in turn. Both delay paths hold the
* same bits when the select flips, so the bits never glitch. With the bridge and the kit
* buffer, tearly and tlate put the bits about 0.5 and 0.8 ns after the fall of ck_fb.
.model fb_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model seq_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1f)
.model seq_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model seq_dff1 d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model seq_or d_or(rise_delay=1p fall_delay=1p input_load=1f)
.model seq_and d_and(rise_delay=1p fall_delay=1p input_load=1f)
.model seq_early d_buffer(rise_delay={tearly} fall_delay={tearly} input_load=1f)
.model seq_late d_buffer(rise_delay={tlate} fall_delay={tlate} input_load=1f)
.model seq_zero d_pulldown(load=1f)
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
afb [ck_fb] [dfb] fb_adc
ainv dfb dfbn seq_inv
anul nul seq_zero
as0 s19 dfbn nul nul s0 s0b seq_dff1
as1 s0 dfbn nul nul s1 s1b seq_dff
as2 s1 dfbn nul nul s2 s2b seq_dff
as3 s2 dfbn nul nul s3 s3b seq_dff
as4 s3 dfbn nul nul s4 s4b seq_dff
as5 s4 dfbn nul nul s5 s5b seq_dff
as6 s5 dfbn nul nul s6 s6b seq_dff
as7 s6 dfbn nul nul s7 s7b seq_dff
as8 s7 dfbn nul nul s8 s8b seq_dff
as9 s8 dfbn nul nul s9 s9b seq_dff
as10 s9 dfbn nul nul s10 s10b seq_dff
as11 s10 dfbn nul nul s11 s11b seq_dff
as12 s11 dfbn nul nul s12 s12b seq_dff
as13 s12 dfbn nul nul s13 s13b seq_dff
as14 s13 dfbn nul nul s14 s14b seq_dff
as15 s14 dfbn nul nul s15 s15b seq_dff
as16 s15 dfbn nul nul s16 s16b seq_dff
as17 s16 dfbn nul nul s17 s17b seq_dff
as18 s17 dfbn nul nul s18 s18b seq_dff
as19 s18 dfbn nul nul s19 s19b seq_dff
apar parb dfbn nul nul par parb seq_dff
* m = N - 16 per state
ab0 [s1 s5 s8 s10 s11 s12 s15 s18] d0 seq_or
ab1 [s0 s1 s2 s4 s6 s7 s8 s10 s12 s13 s17 s19] d1 seq_or
ab2 [s0 s1 s2 s4 s6 s8 s10 s12] d2 seq_or
ab3 [s3 s5 s7 s9 s11 s13 s14 s15 s16 s17 s18 s19] d3 seq_or
ae0 d0 e0 seq_early
al0 d0 l0 seq_late
ase0 [e0 par] se0 seq_and
asl0 [l0 parb] sl0 seq_and
ao0 [se0 sl0] o0 seq_or
ae1 d1 e1 seq_early
al1 d1 l1 seq_late
ase1 [e1 par] se1 seq_and
asl1 [l1 parb] sl1 seq_and
ao1 [se1 sl1] o1 seq_or
ae2 d2 e2 seq_early
al2 d2 l2 seq_late
ase2 [e2 par] se2 seq_and
asl2 [l2 parb] sl2 seq_and
ao2 [se2 sl2] o2 seq_or
ae3 d3 e3 seq_early
al3 d3 l3 seq_late
ase3 [e3 par] se3 seq_and
asl3 [l3 parb] sl3 seq_and
ao3 [se3 sl3] o3 seq_or
adac [o0 o1 o2 o3] [g0 g1 g2 g3] seq_dac
xb0 g0 0 0 vdd vdd m0 sky130_fd_sc_hd__buf_2
xb1 g1 0 0 vdd vdd m1 sky130_fd_sc_hd__buf_2
xb2 g2 0 0 vdd vdd m2 sky130_fd_sc_hd__buf_2
xb3 g3 0 0 vdd vdd m3 sky130_fd_sc_hd__buf_2

.ic v(xq.l1p)=1.7 v(xq.l1n)=1.3
.save v(vdd) v(i) v(ck_fb) v(m0) v(m1) v(m2) v(m3) v(xchain.mfb) v(xchain.c1) v(xchain.xdiv1.asp) v(xchain.xdiv1.asn) i(vddq) i(vddc) i(vpcml)
* Bypass and the 8 ps step together moved slack_ps by 0.3 ps and delay_ps by 0.6 ps at tt against
* trap alone at 4 ps, and halved the run. The step sets nearly every time point, and the cost per
* point did not drop with bypass, so the saving is the step's.
.option method=trap bypass=1
.tran 1p 255n 0 8p

.control
set num_threads=1
run
meas tran vs find v(vdd) at=1n
let vh=vs/2
meas tran ta when v(i)=$&vh rise=20
meas tran tb when v(i)=$&vh rise=60
let ti=(tb-ta)/40

* PERIODS
* The four periods before rise 5 belong to the start and the bias's settling. The 21 periods
* after it run the ring once round and back into the transition they began with.
* The period from rise k-1 to rise k of ck_fb is checked against the bits read at rise k-1, which
* were written after the fall that follows rise k-2 (lag 2), and against those read at rise k (lag 1).
* Every measure inside the loop is unlet first. A failed measure keeps its old vector otherwise,
* and the figures would go on with a stale value instead of failing the run.
let first=5
let last=first+21
let periods=0
let errors=0
let errors_lag1=0
let bad_m0=0
let bad_m1=0
let bad_m2=0
let bad_m3=0
let bad_lag1=0
let worst_mod=0
let delay_sum=0
let delay_min=1
let delay_max=0
let odd_moves=0
let odd_min=1
let odd_max=0
let even_moves=0
let even_min=1
let even_max=0
meas tran tstart when v(ck_fb)=$&vh rise=$&first
let tprev=tstart
let k=first+1
while k le last
  unlet tcur
  meas tran tcur when v(ck_fb)=$&vh rise=$&k
  let nmeas=floor((tcur-tprev)/ti+0.5)
  unlet va0 va1 va2 va3 vb0 vb1 vb2 vb3
  meas tran va0 find v(m0) at=$&tprev
  meas tran va1 find v(m1) at=$&tprev
  meas tran va2 find v(m2) at=$&tprev
  meas tran va3 find v(m3) at=$&tprev
  meas tran vb0 find v(m0) at=$&tcur
  meas tran vb1 find v(m1) at=$&tcur
  meas tran vb2 find v(m2) at=$&tcur
  meas tran vb3 find v(m3) at=$&tcur
  let was0=va0 gt vh
  let was1=va1 gt vh
  let was2=va2 gt vh
  let was3=va3 gt vh
  let now0=vb0 gt vh
  let now1=vb1 gt vh
  let now2=vb2 gt vh
  let now3=vb3 gt vh
  let rest=nmeas-16
  let got0=rest-2*floor(rest/2)
  let rest=floor(rest/2)
  let got1=rest-2*floor(rest/2)
  let rest=floor(rest/2)
  let got2=rest-2*floor(rest/2)
  let rest=floor(rest/2)
  let got3=rest-2*floor(rest/2)
  let nexp=16+8*was3+4*was2+2*was1+was0
  let nexp1=16+8*now3+4*now2+2*now1+now0
  let errors=errors+(nmeas ne nexp)
  let errors_lag1=errors_lag1+(nmeas ne nexp1)
  let bad_m0=bad_m0+(got0 ne was0)
  let bad_m1=bad_m1+(got1 ne was1)
  let bad_m2=bad_m2+(got2 ne was2)
  let bad_m3=bad_m3+(got3 ne was3)
  let bad_lag1=bad_lag1+(got0 ne now0)+(got1 ne now1)+(got2 ne now2)+(got3 ne now3)
  let periods=periods+1

  * launching i edge, traced back from the first cell's modulus input
  unlet tmod tc1 tas tin
  let tfrom=tcur-0.9*ti
  meas tran tmod when v(xchain.mfb)=$&vh rise=1 td=$&tfrom
  let tfrom=tmod-1.9*ti
  meas tran tc1 when v(xchain.c1)=$&vh rise=1 td=$&tfrom
  let tfrom=tc1-1.9*ti
  meas tran tas when v(xchain.xdiv1.asp)=v(xchain.xdiv1.asn) rise=1 td=$&tfrom
  let tfrom=tas-0.9*ti
  meas tran tin when v(i)=$&vh rise=1 td=$&tfrom
  let mod_now=tmod-tin
  let delay_now=tcur-tin
  let worst_mod=max(worst_mod,mod_now)
  let delay_sum=delay_sum+delay_now
  let delay_min=min(delay_min,delay_now)
  let delay_max=max(delay_max,delay_now)

  * bits after the falling edge
  unlet tfall vc0 vc1 vc2 vc3
  meas tran tfall when v(ck_fb)=$&vh fall=1 td=$&tprev
  let tafter=tfall+2.5n
  meas tran vc0 find v(m0) at=$&tafter
  meas tran vc1 find v(m1) at=$&tafter
  meas tran vc2 find v(m2) at=$&tafter
  meas tran vc3 find v(m3) at=$&tafter
  let moved0=was0 ne (vc0 gt vh)
  let moved1=was1 ne (vc1 gt vh)
  let moved2=was2 ne (vc2 gt vh)
  let moved3=was3 ne (vc3 gt vh)
  let bit_first=1
  let bit_last=0
  if moved0
    unlet tbit
    meas tran tbit when v(m0)=$&vh cross=1 td=$&tfall
    let bit_first=min(bit_first,tbit-tfall)
    let bit_last=max(bit_last,tbit-tfall)
  end
  if moved1
    unlet tbit
    meas tran tbit when v(m1)=$&vh cross=1 td=$&tfall
    let bit_first=min(bit_first,tbit-tfall)
    let bit_last=max(bit_last,tbit-tfall)
  end
  if moved2
    unlet tbit
    meas tran tbit when v(m2)=$&vh cross=1 td=$&tfall
    let bit_first=min(bit_first,tbit-tfall)
    let bit_last=max(bit_last,tbit-tfall)
  end
  if moved3
    unlet tbit
    meas tran tbit when v(m3)=$&vh cross=1 td=$&tfall
    let bit_first=min(bit_first,tbit-tfall)
    let bit_last=max(bit_last,tbit-tfall)
  end
  let moved=moved0+moved1+moved2+moved3
  let odd=k-2*floor(k/2)
  if moved gt 0
    if odd
      let odd_moves=odd_moves+1
      let odd_min=min(odd_min,bit_first)
      let odd_max=max(odd_max,bit_last)
    else
      let even_moves=even_moves+1
      let even_min=min(even_min,bit_first)
      let even_max=max(even_max,bit_last)
    end
  end

  let mod_ps=mod_now*1e12
  let delay_ps=delay_now*1e12
  let first_ps=bit_first*1e12
  let last_ps=bit_last*1e12
  if moved eq 0
    let first_ps=0
    let last_ps=0
  end
  echo period $&k N $&nmeas lag2 $&nexp lag1 $&nexp1 mod_ps $&mod_ps delay_ps $&delay_ps moved $&moved bits_ps $&first_ps $&last_ps
  let tprev=tcur
  let k=k+1
end

* PAIRING
* Exactly one of the two pairings must hold bit for bit, or the lag is unknown and the run fails.
let lag=0
if bad_m0+bad_m1+bad_m2+bad_m3 eq 0
  let lag=2
end
if bad_lag1 eq 0
  let lag=lag+1
end
if lag ne 1
  if lag ne 2
    echo Error: no single lag pairs the bits with the periods
  end
end

* BIT DELAYS
* Falls alternate between the early and the late path, so the falls are split by parity and the
* earlier group is the early path. Both must have moved bits.
if odd_moves eq 0
  echo Error: no bit moved after an odd fall
end
if even_moves eq 0
  echo Error: no bit moved after an even fall
end
let early_min=min(odd_min,even_min)
let early_max=odd_max
let late_min=even_min
let late_max=max(odd_max,even_max)
if odd_min gt even_min
  let early_max=even_max
  let late_min=odd_min
end
if early_max ge late_min
  echo Error: the early and the late bit delays overlap
end

* FIGURES
let slack=(ti-worst_mod)*1e12
let modin_ps=worst_mod*1e12
let delay=delay_sum/periods*1e12
let delay_spread=(delay_max-delay_min)*1e12
let early_min_ps=early_min*1e12
let early_max_ps=early_max*1e12
let late_min_ps=late_min*1e12
let late_max_ps=late_max*1e12
meas tran iq avg i(vddq) from=$&tstart to=$&tcur
meas tran ichain avg i(vddc) from=$&tstart to=$&tcur
meas tran icml avg i(vpcml) from=$&tstart to=$&tcur
let icml_ua=-icml*1e6
let pq=-iq*vs*1e3
let pc=-ichain*vs*1e3
echo ratio_errors = $&errors
echo ratio_errors_lag1 = $&errors_lag1
echo bit_errors_m0 = $&bad_m0
echo bit_errors_m1 = $&bad_m1
echo bit_errors_m2 = $&bad_m2
echo bit_errors_m3 = $&bad_m3
echo pairing_lag = $&lag
echo periods_checked = $&periods
echo slack_ps = $&slack
echo modin_rise_ps = $&modin_ps
echo delay_ps = $&delay
echo delay_spread_ps = $&delay_spread
echo bits_early_min_ps = $&early_min_ps
echo bits_early_max_ps = $&early_max_ps
echo bits_late_min_ps = $&late_min_ps
echo bits_late_max_ps = $&late_max_ps
echo power_qdiv_mw = $&pq
echo power_chain_mw = $&pc
echo bias_cml_ua = $&icml_ua
* Quit here, or batch mode runs the .tran card a second time.
quit
.endc
.end
