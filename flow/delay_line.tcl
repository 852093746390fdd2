# Delay of the lock detector's eight-stage line on the kit's Liberty, cells alone with no wire.
# Run from the project's root: sta -no_init -exit flow/delay_line.tcl
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {tt_025C_1v80 ss_n40C_1v60 ss_n40C_1v76 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95}

foreach corner $corners {
  read_liberty $lib_dir/sky130_fd_sc_hd__$corner.lib
  read_verilog flow/delay_line.v
  link_design delay_line
  set_input_transition 0.1 [get_ports a]

  set arrival {}
  foreach edge {rise fall} {
    set path [find_timing_paths -${edge}_from [get_ports a] -to [get_pins u_sample/CLK] \
      -unconstrained -path_delay max]
    lappend arrival [format %.3f [sta::time_sta_ui [$path data_arrival_time]]]
  }
  puts "delay_line_ns $corner rise [lindex $arrival 0] fall [lindex $arrival 1]"
}
