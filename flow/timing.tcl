set corner $::env(SIGWREN_CORNER)
set ::sigwren_corner $corner

# one corner alone, on the routed layout and its extracted parasitics
foreach lib $::env([string toupper $corner]_LIB_FILES) { read_liberty $lib }
read_db $::env(RESULTS_DIR)/6_final.odb

# Read the constraint ahead of the parasitics, because OpenSTA times a port load that is set
# after read_spef wrongly until the parasitics are read again.
read_sdc $::env(SIGWREN_ROOT)/flow/constraint.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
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
