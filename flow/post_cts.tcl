# Nitrow front end after CTS

# Remove the clock trees and their delay buffers. Every clock net here
# reaches at most eight latch enables within about 30 um, and each tree's two
# levels of buffers add about 0.5 ns at ss to the setup and hold times at the
# pins.
foreach buffer [get_cells {clkbuf_* delaybuf_*}] {
  remove_buffers [get_full_name $buffer]
}

set block [ord::get_db_block]
set db [ord::get_db]

# Find the gates that drive the latch enables
set drivers {}
foreach enable [get_pins -of_objects [get_cells -filter "ref_name =~ *dlxtp*"] -filter "name == GATE"] {
  foreach pin [get_pins -of_objects [get_nets -of_objects $enable] -filter "direction == output"] {
    lappend drivers [get_full_name [get_cells -of_objects $pin]]
  }
}
if {[llength [lsort -unique $drivers]] != 2} {
  error "expected the control and data enable gates, found: [lsort -unique $drivers]"
}

# Rebuild each enable gate as a NAND at the IDLE pin and a clock inverter
# beside its latches. IDLE rises about 13 ps later at ss for each fF that it
# drives, so it sees only two small NAND inputs and a short wire. The data
# NAND takes IDLE, the last input to rise, on B, which turns it about 5 ps
# sooner at ss than C does.
set idle_box [[$block findBTerm IDLE] getBBox]
set idle_x [expr {([$idle_box xMin] + [$idle_box xMax]) / 2}]
set idle_y [expr {([$idle_box yMin] + [$idle_box yMax]) / 2}]
set nand_forms {
  sky130_fd_sc_hd__nor2b {sky130_fd_sc_hd__nand2b_1 {A A_N B_N B} Y sky130_fd_sc_hd__clkinv_2}
  sky130_fd_sc_hd__and2b {sky130_fd_sc_hd__nand2b_1 {A_N A_N B B} X sky130_fd_sc_hd__clkinv_2}
  sky130_fd_sc_hd__and3b {sky130_fd_sc_hd__nand3b_2 {A_N A_N B C C B} X sky130_fd_sc_hd__clkinv_4}
}
foreach driver [lsort -unique $drivers] {
  set gate [$block findInst $driver]
  set master [[$gate getMaster] getName]
  regsub {_[0-9]+$} $master {} family
  if {![dict exists $nand_forms $family]} {
    error "enable gate $driver is a $master, which has no NAND form here"
  }
  lassign [dict get $nand_forms $family] nand_master pin_map output inverter_master
  set nand [odb::dbInst_create $block [$db findMaster $nand_master] ${driver}_nand]
  set inverter [odb::dbInst_create $block [$db findMaster $inverter_master] ${driver}_inverter]
  set shut [odb::dbNet_create $block ${driver}_shut]
  foreach {old new} $pin_map {
    [$nand findITerm $new] connect [[$gate findITerm $old] getNet]
  }
  [$nand findITerm Y] connect $shut
  [$inverter findITerm A] connect $shut
  [$inverter findITerm Y] connect [[$gate findITerm $output] getNet]
  $nand setLocation $idle_x $idle_y
  $inverter setLocation {*}[$gate getLocation]
  foreach cell [list $nand $inverter] {
    $cell setPlacementStatus PLACED
  }
  puts "enable gate $driver: $master to $nand_master at IDLE and $inverter_master"
  odb::dbInst_destroy $gate
}

# Split each buffer on an output port into two inverters, which drive the
# column mux selects on A_L0 about 80 ps sooner at ss
foreach port [$block getBTerms] {
  if {[$port getIoType] != "OUTPUT"} {
    continue
  }
  foreach driver [[$port getNet] getITerms] {
    if {![$driver isOutputSignal]} {
      continue
    }
    set buffer [$driver getInst]
    set master [[$buffer getMaster] getName]
    if {![regexp {^sky130_fd_sc_hd__buf_([0-9]+)$} $master -> size]} {
      continue
    }
    set name [$buffer getName]
    set first [odb::dbInst_create $block [$db findMaster sky130_fd_sc_hd__inv_2] ${name}_first]
    set second [odb::dbInst_create $block [$db findMaster sky130_fd_sc_hd__inv_$size] ${name}_second]
    set middle [odb::dbNet_create $block ${name}_middle]
    [$first findITerm A] connect [[$buffer findITerm A] getNet]
    [$first findITerm Y] connect $middle
    [$second findITerm A] connect $middle
    [$second findITerm Y] connect [[$buffer findITerm X] getNet]
    foreach inverter [list $first $second] {
      $inverter setLocation {*}[$buffer getLocation]
      $inverter setPlacementStatus PLACED
    }
    puts "output buffer $name: $master to inv_2 and inv_$size"
    odb::dbInst_destroy $buffer
  }
}
global_connect
estimate_parasitics -placement

# Repair and legalise with the clocks as they are now
repair_timing_helper
detailed_placement
check_placement -verbose
