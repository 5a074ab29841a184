# routed layout at one corner: slack, antenna and cell figures

read_db $::env(DIVIDER_RESULTS)/6_final.odb
read_liberty $::env(DIVIDER_LIB)
read_spef $::env(DIVIDER_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(DIVIDER_SDC)

# The SDC's set_load comes after the first SPEF, so the SPEF is read again to time it.
read_spef $::env(DIVIDER_RESULTS)/6_final.spef

# constraints
sta::redirect_string_begin
check_setup -verbose
set unconstrained [sta::redirect_string_end]
if {$unconstrained ne ""} {
    error "check_setup: $unconstrained"
}

# paths
report_checks -path_delay min_max -group_path_count 4 -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    set slack [worst_slack -$side]
    if {$slack > 1e6} {
        error "no $side path is timed"
    }
    puts [format "%s = %.4f" $name $slack]
}

puts "antenna_nets = [check_antennas]"

# cells
# Fill, decap and tap cells are left out of the cell figures.
set cells 0
set area 0
set dbu [[ord::get_db] getDbuPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[regexp {__(fill|decap|tapvpwrvgnd)_} [$master getName]]} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "cells = $cells"
puts [format "area_um2 = %.2f" $area]
