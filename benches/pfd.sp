pfd phase transfer, reset pulse, early bit and dac pulse

* SUPPLIES
vdd vdd 0 {vdd}
vdd_drive vdd_drive 0 {vdd}

* CLOCK DRIVERS
* The feedback clock steps through the offsets -500 -50 -5 0 5 50 500 ps, one per cycle after a warm-up
* cycle at 500 ps. The offset is the ck_fb rising edge minus the ck_ref rising edge at the pins.
vref ref_src 0 pulse({vdd} 0 2n 100p 100p 4.9n 10n)
vfb fb_src 0 pwl(0 {vdd}
+ 2.5n {vdd} 2.6n 0 7.5n 0 7.6n {vdd}
+ 11.5n {vdd} 11.6n 0 16.5n 0 16.6n {vdd}
+ 21.95n {vdd} 22.05n 0 26.95n 0 27.05n {vdd}
+ 31.995n {vdd} 32.095n 0 36.995n 0 37.095n {vdd}
+ 42n {vdd} 42.1n 0 47n 0 47.1n {vdd}
+ 52.005n {vdd} 52.105n 0 57.005n 0 57.105n {vdd}
+ 62.05n {vdd} 62.15n 0 67.05n 0 67.15n {vdd}
+ 72.5n {vdd} 72.6n 0 77.5n 0 77.6n {vdd})
xdrive_ref ref_src 0 0 vdd_drive vdd_drive ck_ref sky130_fd_sc_hd__inv_2
xdrive_fb fb_src 0 0 vdd_drive vdd_drive ck_fb sky130_fd_sc_hd__inv_2

* DEVICE UNDER TEST
xpfd ck_ref ck_fb vdd up upb dn dnb early dac_pulse vdd 0 pfd

* LOADS
* Gate charge of both pumps' switches (15 fF on up and upb, 5 fF on dn and dnb) and 5 fF of wire
cup up 0 20f
cupb upb 0 20f
cdn dn 0 10f
cdnb dnb 0 10f
cdac dac_pulse 0 10f
cearly early 0 2f

.option method=trap
.control
set num_threads=1
tran 1p 84n 0 2p
let half = v(vdd)[0]/2
let sw_up = v(up) - v(upb)
let sw_dn = v(dn) - v(dnb)

* PHASE TRANSFER AND EARLY BIT
* Each pulse is read where its output crosses its complement, the instant its pump switch pair steers,
* because the output stages are skewed and their half-supply crossings are not.
let cycle = 1
foreach offset m500 m50 m5 0 p5 p50 p500
  let start = cycle*10n + 1n
  let sample = cycle*10n + 5n
  meas tran width_up trig sw_up val=0 rise=1 td=$&start targ sw_up val=0 fall=1 td=$&start
  meas tran width_dn trig sw_dn val=0 rise=1 td=$&start targ sw_dn val=0 fall=1 td=$&start
  meas tran early_level find v(early) at=$&sample
  let net = (width_up - width_dn)*1e12
  let bit = early_level gt half
  echo "net_{$offset}_ps = $&net"
  echo "early_{$offset} = $&bit"
  unlet width_up width_dn early_level
  let cycle = cycle + 1
end

* ZERO OFFSET CYCLE
meas tran pulse_up trig sw_up val=0 rise=1 td=41n targ sw_up val=0 fall=1 td=41n
meas tran pulse_dn trig sw_dn val=0 rise=1 td=41n targ sw_dn val=0 fall=1 td=41n
meas tran reset_delay trig v(xpfd.b_dn) val=$&half fall=1 td=41n targ v(xpfd.rst) val=$&half rise=1 td=41n
meas tran skew_up trig v(up) val=$&half rise=1 td=41n targ v(upb) val=$&half fall=1 td=41n
meas tran skew_dn trig v(dn) val=$&half rise=1 td=41n targ v(dnb) val=$&half fall=1 td=41n
meas tran skew_up_reset trig v(up) val=$&half fall=1 td=41n targ v(upb) val=$&half rise=1 td=41n
meas tran dac_width trig v(dac_pulse) val=$&half rise=1 td=41n targ v(dac_pulse) val=$&half fall=1 td=41n
meas tran dac_delay trig v(ck_ref) val=$&half rise=1 td=41n targ v(dac_pulse) val=$&half rise=1 td=41n
let pulse_ps = pulse_up*1e12
let pulse_dn_ps = pulse_dn*1e12
let reset_delay_ps = reset_delay*1e12
let skew_up_ps = skew_up*1e12
let skew_dn_ps = skew_dn*1e12
let skew_up_reset_ps = skew_up_reset*1e12
let dac_width_ps = dac_width*1e12
let dac_delay_ps = dac_delay*1e12
echo "pulse_ps = $&pulse_ps"
echo "pulse_dn_ps = $&pulse_dn_ps"
echo "reset_delay_ps = $&reset_delay_ps"
echo "skew_up_ps = $&skew_up_ps"
echo "skew_dn_ps = $&skew_dn_ps"
echo "skew_up_reset_ps = $&skew_up_reset_ps"
echo "dac_width_ps = $&dac_width_ps"
echo "dac_delay_ps = $&dac_delay_ps"

* EARLY BIT DELAY AND POWER
meas tran early_delay trig v(ck_ref) val=$&half rise=1 td=11n targ v(early) val=$&half rise=1 td=11n
meas tran supply_current avg i(vdd) from=10n to=80n
let early_delay_ps = early_delay*1e12
let power_uw = -supply_current*v(vdd)[0]*1e6
echo "early_delay_ps = $&early_delay_ps"
echo "power_uw = $&power_uw"
.endc
.end
