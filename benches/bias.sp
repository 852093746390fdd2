bias start-up from 10 ns and 20 us supply ramps, references and vcm load steps
.option method=trap

* SUPPLIES
* Each bias has its own supply, 1 ohm and 1 nH of source and bond wire into 200 pF of on-chip decoupling.
* The loads have a steady supply of their own, so that the bias's power reads alone.
vsrcf srcf 0 pwl(0 0 10n {vdd})
rsrcf srcf lsf 1
lsrcf lsf vddf 1n
cdecf vddf 0 200p
vsrcs srcs 0 pwl(0 0 20u {vdd})
rsrcs srcs lss 1
lsrcs lss vdds 1n
cdecs vdds 0 200p
vddl vddl 0 {vdd}

* BIASES
xbiasf cmlf ncpf pcpf vcmf vddf 0 bias
xbiass cmls ncps pcps vcms vdds 0 bias

* PUMP LOADS
* Both pumps off, so each source is steered into its dummy, as during the bias wait and the search.
vzero zero 0 0
vhigh high 0 {vdd}
xintf zero high zero high vintf ncpf pcpf vddl 0 cp_int
xpropf zero high zero high zero zero zero zero zero zero zero zero zero vpropf ncpf pcpf vddl 0 cp_prop
vholdf vintf 0 0.9
xints zero high zero high vints ncps pcps vddl 0 cp_int
xprops zero high zero high zero zero zero zero zero zero zero zero zero vprops ncps pcps vddl 0 cp_prop
vholds vints 0 0.9

* CML LOADS
* The qdiv, div23_cml and divcnt tails, 82 um of L=0.5 with their drains near 0.6 V
vtail tail 0 0.6
xtailf tail cmlf 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.5 m=27 as=0.87 ad=0.87 ps=6.58 pd=6.58
xtails tail cmls 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.5 m=27 as=0.87 ad=0.87 ps=6.58 pd=6.58
cwcmlf cmlf 0 100f
cwcmls cmls 0 100f
cwncpf ncpf 0 100f
cwncps ncps 0 100f
cwpcpf pcpf 0 100f
cwpcps pcps 0 100f

* FILTER LOAD ON VCM
xlff vintl vpropf vcmf 0 0 0 0 0 0 0 0 0 0 vddl 0 vcmpf vddl 0 lf
xlfs vintl vprops vcms 0 0 0 0 0 0 0 0 0 0 vddl 0 vcmps vddl 0 lf
vholdl vintl 0 0.9
cvcmpf vcmpf 0 5f
cvcmps vcmps 0 5f
cwvcmf vcmf 0 30f
cwvcms vcms 0 30f

* proportional current into the fast bias's vprop: +22 uA then -22 uA held, then +-220 uA pulses of 2 ns
ihold 0 vpropf pwl(0 0 24u 0 24.001u 22u 25u 22u 25.001u -22u 26u -22u 26.001u 0)
ipulse 0 vpropf pulse(0 220u 26u 0.1n 0.1n 1.9n 10n)
ipulse_n vpropf 0 pulse(0 220u 26.005u 0.1n 0.1n 1.9n 10n)

* CURRENT COPIES
* one device of each reference geometry, drains held where their users sit
vcopyc dc 0 0.6
vcopyp dp 0 0.9
vcopyn dn 0 0.9
xccf dccf cmlf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
vccf dc dccf 0
xcnf dcnf ncpf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
vcnf dn dcnf 0
xcpf dcpf pcpf vddl vddl sky130_fd_pr__pfet_01v8 W=8 L=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
vcpf dcpf dp 0
xccs dccs cmls 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
vccs dc dccs 0
xcns dcns ncps 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
vcns dn dcns 0
xcps dcps pcps vddl vddl sky130_fd_pr__pfet_01v8 W=8 L=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
vcps dcps dp 0

* R_p replica
vrp rp 0 1
xrp rp 0 0 sky130_fd_pr__res_high_po_1p41 L=85.64

* About 5,200 points. A 2 ns step bound moved the settling times by 21 ns at most (ss, -40 C), at 2.5
* times the CPU.
.tran 0.2n 26.5u 0 10n
.control
set num_threads=1
run

* SETTLED REFERENCES
* Both run steady from 23 to 24 us, 3 us after the slow ramp ends and before the load steps.
let cmlf = i(vccf)
let ncpf = i(vcnf)
let pcpf = i(vcpf)
let cmls = i(vccs)
let ncps = i(vcns)
let pcps = i(vcps)
meas tran cmlf_run avg cmlf from=23u to=24u
meas tran ncpf_run avg ncpf from=23u to=24u
meas tran pcpf_run avg pcpf from=23u to=24u
meas tran cmls_run avg cmls from=23u to=24u
meas tran ncps_run avg ncps from=23u to=24u
meas tran pcps_run avg pcps from=23u to=24u
meas tran vcmf_run avg v(vcmf) from=23u to=24u
meas tran vcms_run avg v(vcms) from=23u to=24u
meas tran idd_run avg i(vsrcf) from=23u to=24u
meas tran vddf_run avg v(vddf) from=23u to=24u

* START-UP
* A time is the last sample outside 1 % of the running value before the steady window, counted from the
* supply's 95 % point at the bias's pin. A bias settled before that point reads zero.
meas tran vdd_run avg v(vddl) from=23u to=24u
let supply95 = 0.95*vdd_run
meas tran t95f when v(vddf)=$&supply95 rise=1
meas tran t95s when v(vdds)=$&supply95 rise=1
let before = time lt 23u
let outcf = (abs(cmlf - cmlf_run) gt 0.01*abs(cmlf_run)) * before
let outcs = (abs(cmls - cmls_run) gt 0.01*abs(cmls_run)) * before
let outpf = ((abs(ncpf - ncpf_run) gt 0.01*abs(ncpf_run)) + (abs(pcpf - pcpf_run) gt 0.01*abs(pcpf_run))) * before
let outps = ((abs(ncps - ncps_run) gt 0.01*abs(ncps_run)) + (abs(pcps - pcps_run) gt 0.01*abs(pcps_run))) * before
let lastcf = vecmax(time*(outcf gt 0))
let lastcs = vecmax(time*(outcs gt 0))
let lastpf = vecmax(time*(outpf gt 0))
let lastps = vecmax(time*(outps gt 0))
let start_fast_ns = abs(1e9*(lastcf - t95f)*((lastcf - t95f) gt 0))
let start_slow_ns = abs(1e9*(lastcs - t95s)*((lastcs - t95s) gt 0))
let pump_start_fast_ns = abs(1e9*(lastpf - t95f)*((lastpf - t95f) gt 0))
let pump_start_slow_ns = abs(1e9*(lastps - t95s)*((lastps - t95s) gt 0))
let start_ns = start_fast_ns*(start_fast_ns ge start_slow_ns) + start_slow_ns*(start_slow_ns gt start_fast_ns)
let supply95_fast_ns = 1e9*t95f
let supply95_slow_us = 1e6*t95s

* VCM UNDER LOAD
meas tran vcm_sink avg v(vcmf) from=24.9u to=25u
meas tran vcm_source avg v(vcmf) from=25.9u to=26u
meas tran vcm_hi max v(vcmf) from=26u to=26.5u
meas tran vcm_lo min v(vcmf) from=26u to=26.5u
let dhi = vcm_hi - vcmf_run
let dlo = vcmf_run - vcm_lo

* FIGURES
let cml_fast_ua = 1e6*cmlf_run
let cml_slow_ua = 1e6*cmls_run
let ncp_fast_ua = 1e6*ncpf_run
let ncp_slow_ua = 1e6*ncps_run
let pcp_fast_ua = 1e6*pcpf_run
let pcp_slow_ua = 1e6*pcps_run
let vcm_fast_v = vcmf_run
let vcm_slow_v = vcms_run
let vcm_err_mv = 1000*(vcmf_run - vdd_run/2)
let power_uw = 1e6*abs(idd_run)*vddf_run
let rp_kohm = 1e-3/abs(i(vrp)[0])
let ip_rp_v = 22*ncpf_run*rp_kohm*1000
let vcm_sink_mv = 1000*(vcm_sink - vcmf_run)
let vcm_source_mv = 1000*(vcm_source - vcmf_run)
let vcm_pulse_mv = 500*(dhi + dlo + abs(dhi - dlo))
echo "start_ns = $&start_ns"
echo "start_fast_ns = $&start_fast_ns"
echo "start_slow_ns = $&start_slow_ns"
echo "pump_start_fast_ns = $&pump_start_fast_ns"
echo "pump_start_slow_ns = $&pump_start_slow_ns"
echo "supply95_fast_ns = $&supply95_fast_ns"
echo "supply95_slow_us = $&supply95_slow_us"
echo "cml_fast_ua = $&cml_fast_ua"
echo "cml_slow_ua = $&cml_slow_ua"
echo "ncp_fast_ua = $&ncp_fast_ua"
echo "ncp_slow_ua = $&ncp_slow_ua"
echo "pcp_fast_ua = $&pcp_fast_ua"
echo "pcp_slow_ua = $&pcp_slow_ua"
echo "vcm_fast_v = $&vcm_fast_v"
echo "vcm_slow_v = $&vcm_slow_v"
echo "vcm_err_mv = $&vcm_err_mv"
echo "power_uw = $&power_uw"
echo "rp_kohm = $&rp_kohm"
echo "ip_rp_v = $&ip_rp_v"
echo "vcm_sink_mv = $&vcm_sink_mv"
echo "vcm_source_mv = $&vcm_source_mv"
echo "vcm_pulse_mv = $&vcm_pulse_mv"
* Quit here, or batch mode runs the .tran card a second time.
quit
.endc
.end
