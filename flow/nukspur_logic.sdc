# CLOCKS
# The ck_fb domain runs on the falling edge, except the lock detector's fb_toggle. ck_cnt is divcnt's
# bit 4, the oscillator divided by 64, whose shortest period is 11.9 ns at the top band (5.4 GHz).
create_clock -name ck_ref -period 10.0 [get_ports ck_ref]
create_clock -name ck_fb -period 8.0 [get_ports ck_fb]
create_clock -name ck_cnt -period 10.0 [get_ports ck_cnt]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# On-chip variation on cells and nets, data and clock
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set register_inputs [get_ports {reg_addr* reg_wdata* reg_we}]
set asynchronous_inputs [get_ports {vcmp early}]
set register_outputs [get_ports {reg_rdata* locked cal_sat}]
set analog_outputs [get_ports {band* dac* vpre* vfine* preset cp_en cnt_en pump_trim*}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {rst_n reg_* vcmp early cnt_low*}]
set_load 0.010 [all_outputs]

# The host's register interface is clocked by ck_ref at the pin and returns data within 2 ns.
set_input_delay -max 2.0 -clock ck_ref $register_inputs
set_input_delay -min 0.2 -clock ck_ref $register_inputs
set_output_delay -max 2.0 -clock ck_ref $register_outputs
set_output_delay -min 0.0 -clock ck_ref $register_outputs

# The analog blocks take their controls on the next ck_ref edge with 2 ns of setup and wiring.
set_output_delay -max 2.0 -clock ck_ref $analog_outputs
set_output_delay -min 0.0 -clock ck_ref $analog_outputs

# The divider retimes the modulus on the rising ck_fb edge after the falling edge that launches it.
set_output_delay -max 1.0 -clock ck_fb [get_ports mod*]
set_output_delay -min 0.0 -clock ck_fb [get_ports mod*]

# ASYNCHRONOUS INPUTS
# vcmp and early come from latches in the analog blocks and enter through two-flop synchronisers.
# One ck_ref period bounds the wire to the first flop.
set_input_delay 0.0 -clock ck_ref $asynchronous_inputs
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous_inputs \
  -to [get_pins {u_vcmp_sync.chain[0]*/D u_early_sync.chain[0]*/D}]
set_false_path -hold -from $asynchronous_inputs

# rst_n asserts at once and is released through the two reset synchronisers, whose second flop
# never sees a late release, so removal is not checked and recovery gets a bound of 5 ns.
set_input_delay 0.0 -clock ck_ref [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The band search reads the wrap count and cnt_low only while the gate has been closed for
# COUNT_SETTLE cycles, and rst_ref_n is released while divcnt is gated off, so these paths are static.
set_false_path -from [get_ports cnt_low*]
set_false_path -from [get_clocks ck_cnt] -to [get_clocks ck_ref]
set_false_path -from [get_clocks ck_ref] -to [get_clocks ck_cnt]

# CROSSINGS
# Hold between ck_ref and ck_fb has no fixed phase to check against.
set_false_path -hold -from [get_clocks ck_ref] -to [get_clocks ck_fb]
set_false_path -hold -from [get_clocks ck_fb] -to [get_clocks ck_ref]

# REFERENCE TO FEEDBACK
# The FCW request and the phase reload toggle leave on the falling ck_ref edge. In lock the
# falling ck_fb edge that samples them lies 5.4 ns or more after that edge, so a 4 ns bound
# lets the load land on the agreed cycle.
set_max_delay 4.0 -ignore_clock_latency -from [get_cells {u_fcw.request_launch* u_phase.toggle_launch*}] \
  -to [get_pins {u_fcw.u_request_sync.chain[0]*/D u_phase.u_request_sync.chain[0]*/D}]

# The MASH takes the FCW only while load_fb is high, two synchronised ck_fb edges after the FCW
# was written, and the FCW is held until then, so it gets two ck_fb periods.
set_max_delay 16.0 -ignore_clock_latency -from [get_cells u_fcw.fcw*] -to [get_clocks ck_fb]

# The MASH adds the FCW to its dither differences a cycle before its sums use it. In lock the first
# falling ck_fb edge that can see the request comes 10.4 ns or more after the FCW was written, so
# those registers get one ck_fb period.
set_max_delay 8.0 -ignore_clock_latency -from [get_cells u_fcw.fcw*] \
  -to [get_cells {u_mash/fcw_step* u_mash/held_step* u_mash/fcw_first*}]

# Level synchronisers for the calibration dither and the slip toggle
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks ck_ref] \
  -to [get_pins {u_cal_sync.chain[0]*/D u_slip_sync.chain[0]*/D}]

# FEEDBACK TO REFERENCE
# Acknowledges and the ck_fb ready flag through two-flop synchronisers
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks ck_fb] \
  -to [get_pins {u_fcw.u_ack_sync.chain[0]*/D u_fcw.u_ready_sync.chain[0]*/D u_phase.u_ack_sync.chain[0]*/D}]

# The MASH snapshot stands still from the acknowledge until the reload has been read.
set_max_delay 10.0 -ignore_clock_latency -from [get_cells u_phase.snapshot*] -to [get_clocks ck_ref]

# fb_toggle is sampled directly and through the delay line by the first flops of the phase window.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks ck_fb] \
  -to [get_pins {u_lock.sample_now[0]*/D u_lock.sample_before[0]*/D}]

# The Gray-coded feedback count is sampled on the falling ck_ref edge, 3.2 ns or more after the
# falling ck_fb edge in lock. A 3 ns bound keeps the bits' skew under one ck_fb period and lets
# every sample see the new count.
set_max_delay 3.0 -ignore_clock_latency -from [get_clocks ck_fb] -to [get_cells u_lock.gray_sampled*]
