# ----------------------------------------------------------------------------
# keep.tcl: dont_touch on every instance that logic.v draws
# ----------------------------------------------------------------------------

# The list holds the names as Yosys writes them (limit_chain[1].delay); the
# database may escape the brackets, so names are compared unescaped.
set block [ord::get_db_block]
set wanted [dict create]
set stream [open $::env(GIMCAP_KEEP_LIST) r]
foreach name [split [string trim [read $stream]] "\n"] {
  dict set wanted $name 0
}
close $stream

foreach inst [$block getInsts] {
  set name [string map {\\ ""} [$inst getName]]
  if { [dict exists $wanted $name] } {
    $inst setDoNotTouch 1
    dict set wanted $name 1
  }
}

set missing [dict keys [dict filter $wanted value 0]]
if { [llength $missing] > 0 } {
  utl::error FLW 9001 "kept instances missing from the netlist: $missing"
}
puts "keep: dont_touch on [dict size $wanted] instances"
