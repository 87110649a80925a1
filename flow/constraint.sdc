# Times in ps and loads in fF, the units of the ASAP7 Liberty.

set period 3200

# reference clock
create_clock -name clk -period $period [get_ports clk]

# ports by the block that drives or reads them
proc port_names {pattern} {
    set names {}
    foreach port [get_ports -quiet $pattern] { lappend names [get_full_name $port] }
    return $names
}

set early_ports [port_names early]
set window_ports [port_names {above below}]
set phase_ports [port_names phase*]
set reset_ports [port_names rst_n]
set sampler_ports [port_names {sel_lo sel_mid sel_hi loop_en}]
set static_ports [port_names {band* trim* ratio* cal div_rst bias_en}]

set host_inputs {}
foreach port [all_inputs] {
    set name [get_full_name $port]
    if {$name ni [concat clk $early_ports $window_ports $phase_ports $reset_ports]} { lappend host_inputs $name }
}
set host_outputs {}
foreach port [all_outputs] {
    set name [get_full_name $port]
    if {$name ni [concat $sampler_ports $static_ports]} { lappend host_outputs $name }
}

# early is the PFD's flop on the reference edge, 173 ps to its falling output at ss and 38 ps
# to its rising one at ff (flow/early.sp, schematic). The earliest arrival is taken as zero.
set_input_delay -clock clk -max 180 [get_ports $early_ports]
set_input_delay -clock clk -min 0 [get_ports $early_ports]

# above and below come from the window comparators, clocked by the reference, which are given
# 150 ps to decide at ss. An RTL without drift tracking lacks both ports, so they are optional.
if {[llength $window_ports]} {
    set_input_delay -clock clk -max 150 [get_ports $window_ports]
    set_input_delay -clock clk -min 0 [get_ports $window_ports]
}

# phase[4:0] is the Johnson count on the divided clock and enters two-flop synchronisers, so it
# has no clock of its own here. A 300 ps bound on every bit keeps their skew well under the
# fastest divided period that the band search visits (625 ps at 6.4 GHz and ratio 4). There is
# no hold check.
set_max_delay 300 -ignore_clock_latency -from [get_ports $phase_ports]
set_false_path -hold -from [get_ports $phase_ports]

# The reset and the register port come from host logic on the reference clock. The host keeps a
# third of the period on each side, which leaves the middle third to the combinational read path
# from addr to rdata.
set_input_delay -clock clk -max 1070 [get_ports [concat $reset_ports $host_inputs]]
set_input_delay -clock clk -min 0 [get_ports [concat $reset_ports $host_inputs]]
set_output_delay -clock clk -max 1070 [get_ports $host_outputs]
set_output_delay -clock clk -min 0 [get_ports $host_outputs]

# The sampler holds what its switch sees when the window closes, so the presets and loop_en
# must arrive by then. The window closes 465 ps after the reference edge at ss and 202 ps at ff
# (sampler delay plus pulse in the blocks records). A session that holds both corners takes the
# slow budget, since loop_en arrives after about 280 ps at the slow corner, and the fast budget
# is checked with the fast corner alone.
set window_close 460
if {[info exists ::sigwren_corner] && $::sigwren_corner eq "fast"} { set window_close 200 }
set_output_delay -clock clk -max [expr {$period - $window_close}] [get_ports $sampler_ports]
set_output_delay -clock clk -min 0 [get_ports $sampler_ports]

# codes for the static switches and the swallow counter only have to settle within the cycle
set_output_delay -clock clk -max 0 [get_ports $static_ports]
set_output_delay -clock clk -min 0 [get_ports $static_ports]

# Analog pins load an output with 0.1 fF for every fin of gate that they reach (INVx1 reads
# 0.58 fF for six fins) and 1 fF of wire. The bank switches are large: band4 reaches 720 fins.
set fin_ff 0.1
set wire_ff 1.0
set fins {
    band[0] 45 band[1] 90 band[2] 180 band[3] 360 band[4] 720
    trim[0] 16 trim[1] 32 trim[2] 64 trim[3] 128 trim[4] 256
    ratio[0] 5 ratio[1] 2 cal 7 div_rst 2 bias_en 44
    loop_en 15 sel_lo 4 sel_mid 4 sel_hi 2
}
foreach {name count} $fins {
    set port [get_ports -quiet $name]
    if {[llength $port]} { set_load [expr {$wire_ff + $fin_ff * $count}] $port }
}
set_load 2 [get_ports $host_outputs]

# The analog outputs are one-fin inverters, which INVxp33 matches. The canonical SDC that the
# flow writes after synthesis drops set_input_transition, so every input gets a driving cell.
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [get_ports clk]
set_driving_cell -lib_cell INVxp33_ASAP7_75t_R -pin Y [get_ports [concat $early_ports $window_ports $phase_ports]]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports [concat $reset_ports $host_inputs]]
