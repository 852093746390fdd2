nukspur bias operating point, for the loop's initial conditions
vsupply vdd 0 {vdd}
xbias vbn_cml vbn_cp vbp_cp vcm vdd 0 bias
.nodeset v(xbias.nb)=0.79 v(xbias.pb)=0.43 v(xbias.kick)=0 v(vbn_cml)=1.1 v(vcm)=0.9
.control
op
let bias_nb = v(xbias.nb)
let bias_pb = v(xbias.pb)
let bias_ns = v(xbias.ns)
let bias_kick = v(xbias.kick)
let bias_vsixth = v(xbias.vsixth)
let bias_d2 = v(xbias.d2)
let bias_vhalf = v(xbias.vhalf)
let bias_d4 = v(xbias.d4)
let bias_d5 = v(xbias.d5)
let bias_ao = v(xbias.ao)
let bias_ad = v(xbias.ad)
let bias_at = v(xbias.at)
let bias_rb = v(xbias.rb)
let bias_rb1 = v(xbias.rb1)
let bias_rb2 = v(xbias.rb2)
let bias_vd = v(xbias.vd)
let bias_vo = v(xbias.vo)
let bias_vt = v(xbias.vt)
let bias_vbn_cml = v(vbn_cml)
let bias_vbn_cp = v(vbn_cp)
let bias_vbp_cp = v(vbp_cp)
let bias_vcm = v(vcm)
print bias_nb bias_pb bias_ns bias_kick bias_vsixth bias_d2 bias_vhalf bias_d4 bias_d5 bias_ao bias_ad bias_at
print bias_rb bias_rb1 bias_rb2 bias_vd bias_vo bias_vt bias_vbn_cml bias_vbn_cp bias_vbp_cp bias_vcm
quit
.endc
.end
