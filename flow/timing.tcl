source $::env(SIGWREN_ROOT)/flow/routed.tcl
source $::env(SIGWREN_ROOT)/flow/derate.tcl

puts "sigwren corner $corner"
report_units

puts "sigwren setup"
report_worst_slack -max -digits 3
puts "sigwren hold"
report_worst_slack -min -digits 3

# logic cells, without fill and tap cells
set cells 0
set area 0.0
set block [ord::get_db_block]
set unit [[$block getTech] getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $unit / $unit}]
}
puts "sigwren cells $cells"
puts [format "sigwren area %.2f" $area]

puts "sigwren worst setup path"
report_checks -path_delay max -format end -group_path_count 5
puts "sigwren worst hold path"
report_checks -path_delay min -format end -group_path_count 5
