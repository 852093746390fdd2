nukspur bias started from a 10 ns supply ramp, against the loop's held values
* The supply is the loop's own, with no source resistance, so that both states are taken at the same vdd.
vsupply vdd 0 pwl(0 0 10n {vdd})
xbias vbn_cml vbn_cp vbp_cp vcm vdd 0 bias
.tran 0.5n 3u 0 2n
.control
set num_threads=1
run
meas tran start_nb find v(xbias.nb) at=3u
meas tran start_pb find v(xbias.pb) at=3u
meas tran start_ns find v(xbias.ns) at=3u
meas tran start_kick find v(xbias.kick) at=3u
meas tran start_vsixth find v(xbias.vsixth) at=3u
meas tran start_d2 find v(xbias.d2) at=3u
meas tran start_vhalf find v(xbias.vhalf) at=3u
meas tran start_d4 find v(xbias.d4) at=3u
meas tran start_d5 find v(xbias.d5) at=3u
meas tran start_ao find v(xbias.ao) at=3u
meas tran start_ad find v(xbias.ad) at=3u
meas tran start_at find v(xbias.at) at=3u
meas tran start_rb find v(xbias.rb) at=3u
meas tran start_rb1 find v(xbias.rb1) at=3u
meas tran start_rb2 find v(xbias.rb2) at=3u
meas tran start_vd find v(xbias.vd) at=3u
meas tran start_vo find v(xbias.vo) at=3u
meas tran start_vt find v(xbias.vt) at=3u
meas tran start_vbn_cml find v(vbn_cml) at=3u
meas tran start_vbn_cp find v(vbn_cp) at=3u
meas tran start_vbp_cp find v(vbp_cp) at=3u
meas tran start_vcm find v(vcm) at=3u
quit
.endc
.end
