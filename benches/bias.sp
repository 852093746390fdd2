bias references, vcm load steps and start-up from a supply ramp
.option method=trap

* SUPPLIES
* the bias supply ramps from zero over 1 us, the filter has its own so that bias power reads alone
vdd vdd 0 pwl(0 0 1u {vdd})
vddl vddl 0 {vdd}
vddm vddm 0 {vdd}

xbias vbn_cml vbn_cp vbp_cp vcm vdd 0 bias

* FILTER LOAD ON VCM
xlf vint vprop vcm 0 0 0 0 0 0 0 0 0 0 vddl 0 vcmp vddl 0 lf
cvcmp vcmp 0 5f
cwire vcm 0 30f

* proportional current into vprop: +22 uA then -22 uA held, then +-220 uA pulses of 2 ns
ihold 0 vprop pwl(0 0 3u 0 3.001u 22u 4u 22u 4.001u -22u 5u -22u 5.001u 0)
ipulse 0 vprop pulse(0 220u 5u 0.1n 0.1n 1.9n 10n)
ipulse_n vprop 0 pulse(0 220u 5.005u 0.1n 0.1n 1.9n 10n)

* CURRENT COPIES
* one device of each reference geometry, drain held where its users sit
vpcml dcml 0 0.6
xmcml dcml vbn_cml 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
vpn dn 0 0.9
xmn dn vbn_cp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
vpp dp 0 0.9
xmp dp vbp_cp vddm vddm sky130_fd_pr__pfet_01v8 W=8 L=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* R_p replica
vrp rp 0 1
xrp rp 0 0 sky130_fd_pr__res_high_po_1p41 L=85.64

.tran 0.1n 5.5u
.control
run
let icml = -i(vpcml)
let incp = -i(vpn)
let ipcp = i(vpp)
let idd = -i(vdd)
meas tran icml_a avg icml from=2.9u to=3u
meas tran incp_a avg incp from=2.9u to=3u
meas tran ipcp_a avg ipcp from=2.9u to=3u
meas tran idd_a avg idd from=2.9u to=3u
meas tran vdd_a avg v(vddl) from=2.9u to=3u
meas tran vcm_a avg v(vcm) from=2.9u to=3u
meas tran vcm_sink avg v(vcm) from=3.9u to=4u
meas tran vcm_source avg v(vcm) from=4.9u to=5u
meas tran vcm_hi max v(vcm) from=5u to=5.5u
meas tran vcm_lo min v(vcm) from=5u to=5.5u
let thr = 0.9*icml_a
meas tran t_start when icml=$&thr cross=1
let rp = 1/abs(i(vrp)[0])
let i_cml_ua = icml_a*1e6
let i_ncp_ua = incp_a*1e6
let i_pcp_ua = ipcp_a*1e6
let power_uw = idd_a*vdd_a*1e6
let vcm_v = vcm_a
let vcm_err_mv = (vcm_a - vdd_a/2)*1000
let dhi = vcm_hi - vcm_a
let dlo = vcm_a - vcm_lo
let vcm_pulse_mv = 500*(dhi + dlo + abs(dhi - dlo))
let vcm_sink_mv = (vcm_sink - vcm_a)*1000
let vcm_source_mv = (vcm_source - vcm_a)*1000
let rp_kohm = rp/1000
let ip_rp_v = 22*incp_a*rp
let start_ns = t_start*1e9
echo "i_cml_ua = $&i_cml_ua"
echo "i_ncp_ua = $&i_ncp_ua"
echo "i_pcp_ua = $&i_pcp_ua"
echo "power_uw = $&power_uw"
echo "vcm_v = $&vcm_v"
echo "vcm_err_mv = $&vcm_err_mv"
echo "vcm_pulse_mv = $&vcm_pulse_mv"
echo "vcm_sink_mv = $&vcm_sink_mv"
echo "vcm_source_mv = $&vcm_source_mv"
echo "rp_kohm = $&rp_kohm"
echo "ip_rp_v = $&ip_rp_v"
echo "start_ns = $&start_ns"
* Quit here, or batch mode runs the .tran card a second time.
quit
.endc
.end
