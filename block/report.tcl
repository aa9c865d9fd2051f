# -----------------------------------------------------------------------------
# report.tcl  figures of a routed block for the datasheet
# -----------------------------------------------------------------------------
# openroad -exit report.tcl, with RESULTS (the flow's results folder), CORNER,
# LIB and OUT in the environment
set results $::env(RESULTS)
set out     [open $::env(OUT) w]

read_liberty $::env(LIB)
read_db $results/6_final.odb
set block [ord::get_db_block]

# instances and area by class
array set count {}
array set area  {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set class  [$master getType]
  if { ![info exists count($class)] } {
    set count($class) 0
    set area($class)  0.0
  }
  incr count($class)
  set area($class) [expr { $area($class) + [$master getWidth] * [$master getHeight] }]
}
set dbu [$block getDbUnitsPerMicron]
foreach class [lsort [array names count]] {
  puts $out [format "instances %s %d" $class $count($class)]
  puts $out [format "cell_area_um2 %s %.2f" $class [expr { $area($class) / double($dbu * $dbu) }]]
}

set core [$block getCoreArea]
puts $out [format "core_area_um2 %.2f" [expr { double([$core dx]) * [$core dy] / ($dbu * $dbu) }]]

# routed wire length of every net, from the router's own per-net table
set table $::env(OUT).nets
report_wire_length -net * -detailed_route -file $table
set length 0.0
set in [open $table r]
gets $in
while { [gets $in line] >= 0 } {
  set length [expr { $length + [lindex $line 2] }]
}
close $in
file delete $table
puts $out [format "wirelength_um %.1f" $length]

# timing and power at one corner, on the block's own parasitics
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set corner $::env(CORNER)
puts $out [format "setup_slack_ns %s %.3f" $corner [expr { [sta::worst_slack_cmd max] / 1e-9 }]]
puts $out [format "hold_slack_ns %s %.3f" $corner [expr { [sta::worst_slack_cmd min] / 1e-9 }]]
set_power_activity -input -activity 0.2
set power [sta::design_power [sta::cmd_scene]]
puts $out [format "power_uw %s %.3f" $corner [expr { [lindex $power 3] / 1e-6 }]]
close $out
