read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)

# ENDPOINTS
# An output left out of the constraints would time as an infinite slack, so stop on it.
foreach port [all_outputs] {
    foreach check {slack_max slack_min} {
        set slack [get_property $port $check]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            error "$check of [get_full_name $port] is $slack"
        }
    }
}

# SLACK
# The commands return seconds whatever the user unit is.
puts [format "setup_slack_ns = %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_slack_ns = %.4f" [expr {[sta::worst_slack_cmd min] * 1e9}]]

# LOGIC CELLS
# Taps and fillers are left out.
set block [ord::get_db_block]
set units [[$block getTech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE"} {
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
    }
}
puts "cells = $cells"
puts [format "cell_area_um2 = %.3f" $area]
