# Nitrow front end after CTS

# Remove the clock trees and their delay buffers. Every clock net here
# reaches at most eight latch enables within about 30 um, and each tree's two
# levels of buffers add about 0.5 ns at ss to the setup and hold times at the
# pins.
foreach buffer [get_cells {clkbuf_* delaybuf_*}] {
  remove_buffers [get_full_name $buffer]
}

# Size up the gates that drive the latch enables. The resizer leaves clock
# nets alone, and a size 1 gate gives the enables a 0.9 ns edge at ss.
set drivers {}
foreach enable [get_pins -of_objects [get_cells -filter "ref_name =~ *dlxtp*"] -filter "name == GATE"] {
  foreach pin [get_pins -of_objects [get_nets -of_objects $enable] -filter "direction == output"] {
    lappend drivers [get_full_name [get_cells -of_objects $pin]]
  }
}
foreach driver [lsort -unique $drivers] {
  set master [get_property [get_cells $driver] ref_name]
  regsub {_[0-9]+$} $master _4 stronger
  puts "enable driver $driver: $master to $stronger"
  replace_cell $driver $stronger
}

# Buffer IDLE at its pin. The timing control drives it from a size 1 NOR3,
# whose rise at ss more than doubles under the two enable gates and their
# wire.
set block [ord::get_db_block]
set idle_box [[$block findBTerm IDLE] getBBox]
set micron [$block getDbUnitsPerMicron]
set x [expr {([$idle_box xMin] + [$idle_box xMax]) / 2.0 / $micron}]
set y [expr {([$idle_box yMin] + [$idle_box yMax]) / 2.0 / $micron}]
insert_buffer -buffer_cell sky130_fd_sc_hd__buf_2 -net IDLE -buffer_name idle_buffer \
  -net_name idle_buffered -location [list $x $y]
estimate_parasitics -placement

# Repair and legalise with the clocks as they are now
repair_timing_helper
detailed_placement
check_placement -verbose
