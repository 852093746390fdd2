* Behavioural stand-ins for the loop's blocks, with the ports of the cells they stand for.
* They serve only to close the loop before the transistor cells exist and never ship as IP.

.model sb_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model sb_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=20p t_fall=20p)
.model sb_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model sb_tff d_tff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model sb_and d_and(rise_delay=150p fall_delay=10p input_load=1f)
.model sb_or d_or(rise_delay=10p fall_delay=10p input_load=1f)
.model sb_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1f)
.model sb_buf1n d_buffer(rise_delay=1n fall_delay=1n input_load=1f)
.model sb_one d_pullup(load=1f)
.model sb_zero d_pulldown(load=1f)

* REFERENCE BUFFER
.subckt refbuf in out vdd_osc vss
bout drive vss v = {v(vdd_osc,vss)/2} * (1 + tanh(20*(v(in,vss) - 0.9)))
rout drive out 200
.ends

* PFD
.subckt pfd ck_ref ck_fb en up upb dn dnb early dac_pulse vdd vss
aref [ck_ref ck_fb en] [dref dfb den] sb_adc
aenb den denb sb_inv
aone one sb_one
azero zero sb_zero
aup one dref zero reset upq upqb sb_dff
adn one dfb zero reset dnq dnqb sb_dff
aboth [upq dnq] both sb_and
areset [both denb] reset sb_or
aearly dfb dref zero zero earlyq earlyqb sb_dff
ashot one dref zero shotoff shotq shotqb sb_dff
adelay shotq shotoff sb_buf1n
aout [upq upqb dnq dnqb earlyq shotq] [up upb dn dnb early dac_pulse] sb_dac
.ends

* PUMPS
.subckt cp_int up upb dn dnb out vbn_cp vbp_cp vdd vss
bpump vss out i = 40u * (v(up,vss) - v(dn,vss)) / v(vdd,vss)
.ends

.subckt cp_prop up upb dn dnb dac_pulse ck_ref d0 d1 d2 d3 d4 d5 dsign out vbn_cp vbp_cp vdd vss
bpump vss out i = 220u * (v(up,vss) - v(dn,vss)) / v(vdd,vss)
bdac vss out i = 63n * (1 - 2*(v(dsign,vss) > 0.9)) * ((v(d0,vss) > 0.9) + 2*(v(d1,vss) > 0.9) + 4*(v(d2,vss) > 0.9)
+ + 8*(v(d3,vss) > 0.9) + 16*(v(d4,vss) > 0.9) + 32*(v(d5,vss) > 0.9)) * v(dac_pulse,vss) / v(vdd,vss)
.ends

* FILTER
.subckt lf vint vprop vcm pre0 pre1 pre2 pre3 pre4 pre5 preset fine0 fine1 fine2 fine3 ck_cmp vcmp vdd vss
ci vint vss 3.3p
rp vprop vcm 20k
cp vprop vss 1.2p
bcmp vcmp vss v = 0
.ends

.subckt bias vbn_cml vbn_cp vbp_cp vcm vdd vss
bcm vcm vss v = v(vdd,vss) / 2
.ends
