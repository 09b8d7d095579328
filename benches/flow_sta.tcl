# ----------------------------------------------------------------------
# flow_sta.tcl  Routed control logic timed at one corner
# ----------------------------------------------------------------------
foreach name {FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_LIBERTY FLOW_CORNER} {
  if {![info exists ::env($name)]} {
    puts stderr "flow_sta: $name is not set"
    exit 1
  }
}

# Design, one Liberty, constraints and parasitics
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
report_parasitic_annotation -report_unannotated

puts "corner $::env(FLOW_CORNER)"
check_setup -verbose

# Slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

# Slew, capacitance and fanout against the Liberty limits
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical_violations [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"

# Power, where the typical corner is timed
if {[info exists ::env(FLOW_ACTIVITY)]} {
  set_power_activity -input -activity $::env(FLOW_ACTIVITY)
  report_power -digits 6
}

# Cells, fillers left out
set block [ord::get_db_block]
set count 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  incr count
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set unit [$block getDbUnitsPerMicron]
set die [$block getDieArea]
puts [format "cell_count %d" $count]
puts [format "cell_area_um2 %.3f" [expr {$area / double($unit * $unit)}]]
puts [format "die_um %.3f %.3f" [expr {[$die dx] / double($unit)}] [expr {[$die dy] / double($unit)}]]
