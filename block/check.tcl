set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tech rules.tcl]

namespace eval check {
    variable corners {tt_025C_1v80 ss_125C_1v60}
    variable crossing_ports {gray_aon[*] ready_aon}
}

proc check::number {value what} {
    if {![string is double -strict $value]} {
        error "check: $what is not a number: '$value'"
    }
    return $value
}

# The farthest point of the span from left to right lies either at one of
# its ends or halfway between two neighbouring taps.
proc check::farthest {left right taps} {
    if {![llength $taps]} {
        return Inf
    }
    set taps [lsort -real -index 0 $taps]
    set points [list $left $right]
    foreach before [lrange $taps 0 end-1] after [lrange $taps 1 end] {
        set middle [expr {([lindex $before 1] + [lindex $after 0]) / 2.0}]
        if {$middle > $left && $middle < $right} {
            lappend points $middle
        }
    }
    set worst 0.0
    foreach x $points {
        set nearest Inf
        foreach tap $taps {
            lassign $tap tap_left tap_right
            set gap [expr {max($tap_left - $x, $x - $tap_right, 0.0)}]
            if {$gap < $nearest} {
                set nearest $gap
            }
        }
        if {$nearest > $worst} {
            set worst $nearest
        }
    }
    return $worst
}

# Rows that meet at a rail share the well under it, so a cell is judged along
# the wells under its lower and upper edges, against the taps that touch the
# same rail. Boxes are {left low right high} in um.
proc check::tap_distances {cells taps} {
    set rails [dict create]
    foreach tap $taps {
        if {[llength $tap] != 4} {
            error "check: a tap box needs four numbers: '$tap'"
        }
        lassign $tap left low right high
        foreach value $tap {
            number $value "a tap's edge"
        }
        foreach y [list $low $high] {
            dict lappend rails [format %.3f $y] [list $left $right]
        }
    }
    set distances {}
    foreach cell $cells {
        if {[llength $cell] != 5} {
            error "check: a cell needs a name and four numbers: '$cell'"
        }
        lassign $cell name left low right high
        foreach value [lrange $cell 1 end] {
            number $value "an edge of $name"
        }
        set distance 0.0
        foreach y [list $low $high] {
            set key [format %.3f $y]
            set rail [expr {[dict exists $rails $key] ? [dict get $rails $key] : {}}]
            set distance [expr {max($distance, [farthest $left $right $rail])}]
        }
        lappend distances [list $name $distance]
    }
    return $distances
}

proc check::farthest_cell {distances} {
    if {![llength $distances]} {
        error "check: the block has no cell to judge"
    }
    set worst [lindex $distances 0]
    foreach pair [lrange $distances 1 end] {
        if {[lindex $pair 1] > [lindex $worst 1]} {
            set worst $pair
        }
    }
    return $worst
}

# Each crossing is {port endpoint path_delay required_ns slack_ns hold_paths}.
# A crossing must be bound by a max delay no longer than one core period and
# have no hold check, as the constraints say. OpenSTA gives a slack of 1e30
# where nothing was timed, which is no pass.
proc check::timing_findings {figures period} {
    set findings {}
    foreach kind {setup hold} {
        set slack [number [dict get $figures $kind] "the $kind slack"]
        if {$slack >= 1e29} {
            lappend findings "no $kind check was timed"
        } elseif {$slack < 0} {
            lappend findings [format "%s slack %.3f ns is negative" $kind $slack]
        }
    }
    set crossings [dict get $figures crossings]
    if {![llength $crossings]} {
        lappend findings "no path from a crossing port reaches a synchroniser"
    }
    foreach crossing $crossings {
        lassign $crossing port endpoint path_delay required slack hold_paths
        if {!$path_delay} {
            lappend findings "$port to $endpoint is not bound by a max delay"
        }
        if {[number $required "the required time of $port"] > $period} {
            lappend findings [format "%s to %s may take %.3f ns, longer than the core period of %.3f ns" \
                                  $port $endpoint $required $period]
        }
        if {[number $slack "the slack of $port"] < 0} {
            lappend findings [format "%s to %s misses its max delay by %.3f ns" $port $endpoint [expr {-$slack}]]
        }
        if {$hold_paths} {
            lappend findings "$port to $endpoint has a hold check"
        }
    }
    return $findings
}

proc check::tap_lines {distances limit} {
    lassign [farthest_cell $distances] name distance
    set lines [list [format "taps: the farthest cell, %s, lies %.3f um from a tap along its well (at most %.3f um)" \
                  $name $distance $limit]]
    set far [llength [lmap pair $distances {
        if {[lindex $pair 1] <= $limit} continue
        set pair
    }]]
    if {$far} {
        lappend lines "FAIL taps: $far cells lie farther"
    }
    return $lines
}

proc check::collect_boxes {block} {
    set units [expr {double([$block getDefUnits])}]
    set spans [lsort -unique [lmap row [$block getRows] {
        set box [$row getBBox]
        list [$box xMin] [$box xMax]
    }]]
    if {[llength $spans] != 1} {
        error "check: the rows do not all span the same width, which this check does not handle"
    }
    set cells {}
    set taps {}
    foreach instance [$block getInsts] {
        set box [$instance getBBox]
        set edges [lmap value [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] {expr {$value / $units}}]
        switch -- [[$instance getMaster] getType] {
            CORE_WELLTAP {
                lappend taps $edges
            }
            CORE_SPACER {
            }
            default {
                lappend cells [list [$instance getName] {*}$edges]
            }
        }
    }
    return [list $cells $taps]
}

proc check::collect_timing {} {
    variable crossing_ports
    set figures [dict create setup [sta::worst_slack -max] hold [sta::worst_slack -min]]
    set crossings {}
    foreach port [get_ports $crossing_ports] {
        # each search frees the path ends of the one before
        set late [lmap path [find_timing_paths -from $port -path_delay max -endpoint_path_count 1] {
            list [get_full_name [$path pin]] [$path is_path_delay] \
                [expr {[$path data_required_time] * 1e9}] [expr {[$path slack] * 1e9}]
        }]
        set hold_paths [llength [find_timing_paths -from $port -path_delay min -endpoint_path_count 1]]
        foreach path $late {
            lappend crossings [list [get_full_name $port] {*}$path $hold_paths]
        }
    }
    dict set figures crossings $crossings
    return $figures
}

# openroad passes no arguments to a script, so they come in the environment
proc check::main {} {
    variable corners
    foreach name {BLOCK_RESULTS BLOCK_LIBRARIES BLOCK_REPORT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "check: $name is not set; make block-check runs this script"
        }
    }
    set results $::env(BLOCK_RESULTS)
    set libraries $::env(BLOCK_LIBRARIES)
    set report $::env(BLOCK_REPORT)
    foreach name {6_final.odb 6_final.sdc 6_final.spef} {
        if {![file readable [file join $results $name]]} {
            error "check: no $name in $results; run make block"
        }
    }
    foreach corner $corners {
        set path [file join $libraries sitesync__$corner.lib]
        if {![file readable $path]} {
            error "check: no Liberty file for $corner at $path"
        }
    }

    # routed database
    read_db [file join $results 6_final.odb]
    set block [ord::get_db_block]
    lassign [collect_boxes $block] cells taps
    set lines [tap_lines [tap_distances $cells $taps] [rule tap_distance_max]]

    # timing at both corners
    define_corners {*}$corners
    foreach corner $corners {
        read_liberty -corner $corner [file join $libraries sitesync__$corner.lib]
    }
    read_sdc [file join $results 6_final.sdc]
    read_spef [file join $results 6_final.spef]
    set_propagated_clock [get_clocks clk_core]
    set period [get_property [get_clocks clk_core] period]
    set figures [collect_timing]
    foreach kind {setup hold} {
        lappend lines [format "%s: worst slack %.3f ns over %s" $kind [dict get $figures $kind] [join $corners " and "]]
    }
    foreach crossing [dict get $figures crossings] {
        lassign $crossing port endpoint path_delay required slack hold_paths
        lappend lines [format "crossing: %s to %s, required %.3f ns, slack %.3f ns, %d hold paths" \
                           $port $endpoint $required $slack $hold_paths]
    }
    foreach finding [timing_findings $figures $period] {
        lappend lines "FAIL timing: $finding"
    }

    set channel [open $report w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
    return [expr {[llength [lsearch -all $lines "FAIL *"]] ? 1 : 0}]
}

if {[llength [info commands ::ord::get_db_block]]} {
    if {[catch {check::main} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
