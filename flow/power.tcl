source $::env(SIGWREN_ROOT)/flow/routed.tcl

# Every net but the clock tree is taken to toggle once in ten reference cycles, and the clock
# tree toggles twice a cycle. The activity is set globally rather than propagated from the inputs,
# because propagation counts glitches through the counters and gives some nets more than three
# transitions a cycle.
set activity 0.1
set duty 0.5
set_power_activity -global -activity $activity -duty $duty

puts "sigwren corner $corner"
report_units
foreach clock [all_clocks] {
    puts [format "sigwren clock %s period %.3f" [get_name $clock] [get_property $clock period]]
}
puts "sigwren activity $activity duty $duty"

# A cell that the typical libraries lack would draw nothing, so the report counts them.
set missing 0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
    if {![llength [get_lib_cells -quiet */[$master getName]]]} {
        puts "sigwren no model for [$inst getName] ([$master getName])"
        incr missing
    }
}
puts "sigwren cells without model $missing"

puts "sigwren power"
report_power -digits 4
