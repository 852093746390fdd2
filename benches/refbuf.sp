refbuf rail charge per edge, delay, edge rates and power

* SUPPLIES
* Each buffer has its own rail through rrail and a 0 V ammeter. The PFD loads run from a third supply.
vdd_square vdd_square 0 {vdd}
vdd_sine vdd_sine 0 {vdd}
vdd_load vdd_load 0 {vdd}
rrail_square vdd_square rail_square {rrail}
rrail_sine vdd_sine rail_sine {rrail}
vsense_square rail_square vdd_osc_square 0
vsense_sine rail_sine vdd_osc_sine 0

* SQUARE DRIVE
vsquare square 0 pulse(0 1.8 1n 100p 100p 4.9n 10n)
rsource_square square in_square 50
xbuf_square in_square ck_ref_square vdd_osc_square 0 refbuf

* SINE DRIVE
vsine sine 0 sin(0 0.8 100meg 1n)
rsource_sine sine in_sine 50
xbuf_sine in_sine ck_ref_sine vdd_osc_sine 0 refbuf

* LOADS
* Each ck_ref drives a real PFD, held in lock by a feedback clock aligned with the ck_ref rising edge.
* The 15 fF stands for the cp_prop latch clock and the logic input, and 5 fF for the route.
vfb fb_src 0 pulse({vdd} 0 6.2n 100p 100p 4.9n 10n)
xdrive_fb fb_src 0 0 vdd_load vdd_load ck_fb sky130_fd_sc_hd__inv_2
xpfd_square ck_ref_square ck_fb vdd_load up_square upb_square dn_square dnb_square early_square dac_pulse_square vdd_load 0 pfd
xpfd_sine ck_ref_sine ck_fb vdd_load up_sine upb_sine dn_sine dnb_sine early_sine dac_pulse_sine vdd_load 0 pfd
cload_square ck_ref_square 0 15f
cload_sine ck_ref_sine 0 15f
cwire_square ck_ref_square 0 5f
cwire_sine ck_ref_sine 0 5f

.option method=trap
.control
tran 2p 300n 0 5p
let supply = v(vdd_square)[0]
let half = supply/2
let edge = 28

let index = 0
foreach drive square sine
  if index eq 0
    set suffix = ""
    let pad_mid = 0.9
  else
    set suffix = "_sine"
    let pad_mid = 0
  end
  let pad = v(in_{$drive})
  let out = v(ck_ref_{$drive})
  let rail_current = i(vsense_{$drive})

  * EDGES
  meas tran t_rise when out=$&half rise=$&edge
  meas tran t_fall when out=$&half fall=$&edge
  let low = 0.2*supply
  let high = 0.8*supply
  let start = t_rise - 2n
  meas tran rise_time trig out val=$&low rise=1 td=$&start targ out val=$&high rise=1 td=$&start
  meas tran pad_fall when pad=$&pad_mid fall=1 td=$&start
  let start = t_fall - 2n
  meas tran fall_time trig out val=$&high fall=1 td=$&start targ out val=$&low fall=1 td=$&start
  meas tran pad_rise when pad=$&pad_mid rise=1 td=$&start

  * EDGE CHARGE, LESS THE QUIET CURRENT
  let from = t_rise - 1n
  let to = t_rise + 1n
  meas tran charge_rise integ rail_current from=$&from to=$&to
  let from = t_fall - 1n
  let to = t_fall + 1n
  meas tran charge_fall integ rail_current from=$&from to=$&to
  let from = t_rise + 2n
  let to = t_rise + 4n
  meas tran quiet_rise avg rail_current from=$&from to=$&to
  let from = t_fall + 2n
  let to = t_fall + 4n
  meas tran quiet_fall avg rail_current from=$&from to=$&to
  let quiet = (quiet_rise + quiet_fall)/2
  let from = t_rise
  let to = t_rise + 10n
  meas tran mean_current avg rail_current from=$&from to=$&to

  let q_rise_fc = (charge_rise - quiet*2n)*1e15
  let q_fall_fc = (charge_fall - quiet*2n)*1e15
  let fall_share = q_fall_fc/q_rise_fc
  let quiet_ua = quiet*1e6
  let delay_rise_ps = (t_rise - pad_fall)*1e12
  let delay_fall_ps = (t_fall - pad_rise)*1e12
  let rise_ps = rise_time*1e12
  let fall_ps = fall_time*1e12
  let duty_pct = 100*(t_fall - t_rise)/10n
  let power_uw = mean_current*supply*1e6
  echo "q_rise_fc{$suffix} = $&q_rise_fc"
  echo "q_fall_fc{$suffix} = $&q_fall_fc"
  echo "fall_share{$suffix} = $&fall_share"
  echo "quiet_ua{$suffix} = $&quiet_ua"
  echo "delay_rise_ps{$suffix} = $&delay_rise_ps"
  echo "delay_fall_ps{$suffix} = $&delay_fall_ps"
  echo "rise_ps{$suffix} = $&rise_ps"
  echo "fall_ps{$suffix} = $&fall_ps"
  echo "duty_pct{$suffix} = $&duty_pct"
  echo "power_uw{$suffix} = $&power_uw"
  unlet t_rise t_fall rise_time fall_time pad_rise pad_fall charge_rise charge_fall
  unlet quiet_rise quiet_fall mean_current
  let index = index + 1
end
.endc
.end
