# ----------------------------------------------------------------------------
# finish.tcl: CDL and final Verilog of sarlogic with power restored
# ----------------------------------------------------------------------------

read_db $::env(GIMCAP_FINAL_ODB)
set block [ord::get_db_block]

# The flow's global_connect skips dont_touch instances, which leaves their
# supply pins unconnected, so the mark is cleared and power joined again.
set cleared 0
foreach inst [$block getInsts] {
  if { [$inst isDoNotTouch] } {
    $inst setDoNotTouch 0
    incr cleared
  }
}
puts "finish: dont_touch cleared on $cleared instances"

# global connections
add_global_connection -net VDD -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern .* -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern .* -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern .* -pin_pattern {^VNB$}
global_connect

# views
write_cdl -masters $::env(GIMCAP_CDL_MASTERS) $::env(GIMCAP_CDL)
write_verilog -remove_cells $::env(GIMCAP_PHYSICAL_CELLS) $::env(GIMCAP_VERILOG)

# cells by master, fill and tap cells included
set counts [dict create]
foreach inst [$block getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
set stream [open $::env(GIMCAP_CELL_COUNTS) w]
foreach master [lsort [dict keys $counts]] {
  puts $stream "$master [dict get $counts $master]"
}
close $stream
