# DELAY LINES
# The kit cells of the lock detector's fb_toggle line set its phase window, so repair must neither
# resize them nor buffer the nets between them. The line's first cell stays free, because buffering
# fb_toggle reconnects its input. The ck_ref line lies in the clock network, where the clock tree's
# inverter repair rebuilds it and a dont_touch cell would stop the tree.
set delay_cells [get_cells {u_lock.u_fb_delay.*}]
if { [llength $delay_cells] != 32 } {
  error "expected 32 cells in the lock detector's fb_toggle line, found [llength $delay_cells]"
}
set first_cell [get_cells {u_lock.u_fb_delay.g_stage[0].u_cell.u_invert}]
if { [llength $first_cell] != 1 } {
  error "the first cell of the fb_toggle delay line is missing"
}

foreach cell $delay_cells {
  if { $cell != $first_cell } {
    set_dont_touch $cell
  }
}

# Only nets whose every pin lies on a cell of the line
foreach net [get_nets {u_lock.u_fb_delay.*}] {
  set inner 1
  foreach pin [get_pins -of_objects $net] {
    if { ![string match {u_lock.u_fb_delay.*} [get_full_name [get_cells -of_objects $pin]]] } {
      set inner 0
    }
  }
  if { $inner && [llength [get_ports -quiet -of_objects $net]] == 0 } {
    set_dont_touch $net
  }
}
