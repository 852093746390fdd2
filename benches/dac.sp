cancellation DAC: charge of each code against code 0, driven from the PFD as in the loop
.option method=trap
.param lag=0 vcm_out={vdd/2}

* COPIES
* Each copy is the loop's drive of cp_prop: reference buffer from 50 ohm, PFD, both pumps, bias, kit buffers on
* the code and the level's wire loads. A twin at code 0 runs beside five copies at the codes read, and its
* charge is taken from theirs cycle by cycle, because a picosecond of drift in the reference buffer's edge moves
* the proportional pump's charge by about 0.2 fC, ten LSB. Each code is held from the operating point on, since
* a code step kicks the units' common gate by up to 25 mV, which takes over 100 ns to settle.
.subckt rig square fb_src l0 l1 l2 l3 l4 l5 l6 op vdd
rrail vdd vdd_osc {rrail}
xbias vbn_cml vbn_cp vbp_cp vcm vdd 0 bias
ccml vbn_cml 0 200f
rsquare square ref_in 50
xrefbuf ref_in ck_ref vdd_osc 0 refbuf
rfbsrc fb_src fb_in 50
xfbbuf fb_in 0 0 vdd vdd ck_fb sky130_fd_sc_hd__buf_2
xbd0 l0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbd1 l1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd2 l2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbd3 l3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbd4 l4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbd5 l5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbd6 l6 0 0 vdd vdd dsign sky130_fd_sc_hd__buf_2
xpfd ck_ref ck_fb vdd up upb dn dnb early dac_pulse vdd 0 pfd
xint up upb dn dnb oi vbn_cp vbp_cp vdd 0 cp_int
vint_out oi 0 0.9
xprop up upb dn dnb dac_pulse ck_ref d0 d1 d2 d3 d4 d5 dsign op vbn_cp vbp_cp vdd 0 cp_prop
* wire loads as in the loop level, and 5 fF for the comparator's clock and the logic's pins on ck_ref
cwref ck_ref 0 15f
cpins ck_ref 0 5f
cwfb ck_fb 0 15f
cwup up 0 8f
cwupb upb 0 8f
cwdn dn 0 8f
cwdnb dnb 0 8f
cwdac dac_pulse 0 5f
cwearly early 0 10f
cwbncp vbn_cp 0 10f
cwbpcp vbp_cp 0 10f
cwd0 d0 0 15f
cwd1 d1 0 15f
cwd2 d2 0 15f
cwd3 d3 0 15f
cwd4 d4 0 15f
cwd5 d5 0 15f
cwdsign dsign 0 15f
.ends

vdd vdd 0 {vdd}

* CLOCKS
* The square starts from its mean, so the buffer's input coupling starts at its settled bias. ck_ref rises
* on each falling edge of the square, at 10 ns + k 10 ns. The feedback edge moves by lag so that it meets
* ck_ref at the PFD's pins.
vsquare square 0 pwl(0 {vdd/2} 4.95n {vdd/2} 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd}) r=5.05n
vfbsrc fb_src 0 pulse(0 {vdd} {lag+10.06n} 100p 100p 0.9n 10n)

* CODES
vhi hi 0 {vdd}
xtwin square fb_src 0 0 0 0 0 0 0 op_twin vdd rig
xp63 square fb_src hi hi hi hi hi hi 0 op_p63 vdd rig
xsign square fb_src 0 0 0 0 0 0 hi op_sign vdd rig
xm1 square fb_src hi 0 0 0 0 0 hi op_m1 vdd rig
xm32 square fb_src 0 0 0 0 0 hi hi op_m32 vdd rig
xm63 square fb_src hi hi hi hi hi hi hi op_m63 vdd rig

* V_PROP
* Every output is held at V_cm, read from the twin's bias in the first run.
vtwin op_twin 0 {vcm_out}
vp63 op_p63 0 {vcm_out}
vsign op_sign 0 {vcm_out}
vm1 op_m1 0 {vcm_out}
vm32 op_m32 0 {vcm_out}
vm63 op_m63 0 {vcm_out}

.control
set num_threads=1
let lagged = 0

* LAG AND V_CM
tran 5p 22n 0 10p
let half = v(vdd)[0]/2
meas tran t_ref when v(xtwin.ck_ref)=$&half rise=1 td=18n
meas tran t_fb when v(xtwin.ck_fb)=$&half rise=1 td=18n
meas tran vcm_read avg v(xtwin.vcm) from=12n to=22n
let lag = t_ref - t_fb
let lagged = abs(lag) lt 1n
let lag_ps = lag*1e12
echo "fb_lag_ps = $&lag_ps"
echo "vcm_v = $&vcm_read"
alterparam lag = $&lag
alterparam vcm_out = $&vcm_read

* CHARGE
* Each cycle's charge is read from 3 ns before to 7 ns after its ck_ref edge, less the twin's, over the fourth
* to the seventh cycle.
reset
tran 5p 78n 0 10p
foreach code p63 sign m1 m32 m63
  let code_current = i(v{$code}) - i(vtwin)
  meas tran q_read integ code_current from=37n to=77n
  let dq_{$code} = q_read/4
  let dq_fc = q_read/4*1e15
  echo "dq_fc_{$code} = $&dq_fc"
  unlet q_read code_current dq_fc
end
let lsb = dq_p63/63
let lsb_fc = lsb*1e15
echo "lsb_source_fc = $&lsb_fc"

* ERRORS
* Each sinking code against code 0, in LSB less its expected -k. The row allows 0.5 LSB and 5 % of k.
let err_sign = dq_sign/lsb
let err_m1 = dq_m1/lsb + 1
let err_m32 = dq_m32/lsb + 32
let err_m63 = dq_m63/lsb + 63
echo "err_sign_lsb = $&err_sign"
echo "err_m1_lsb = $&err_m1"
echo "err_m32_lsb = $&err_m32"
echo "err_m63_lsb = $&err_m63"
let worst = abs(err_sign)
let excess = abs(err_m1) - 0.05
let worst = worst + (excess gt worst)*(excess - worst)
let excess = abs(err_m32) - 1.6
let worst = worst + (excess gt worst)*(excess - worst)
let excess = abs(err_m63) - 3.15
let worst = worst + (excess gt worst)*(excess - worst)
if lagged and (lsb gt 0)
  echo "sign_worst_lsb = $&worst"
else
  echo "dac bench: lag not read or no sourcing step, so sign_worst_lsb is not printed"
end
* Quit here, or batch mode runs the .tran card a second time.
quit
.endc
.end
