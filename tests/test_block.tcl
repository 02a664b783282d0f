package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root block check.tcl]

# Rows of 4.08 um with rails at 0, 4.08 and 8.16 um. A tap is 0.46 um wide.
proc tap {left low} {
    return [list $left $low [expr {$left + 0.46}] [expr {$low + 4.08}]]
}

# farthest point

test block-taps-1 {a cell between two taps is judged at the middle between them, by hand} -body {
    format %.3f [check::farthest 2.0 25.0 {{0.0 0.46} {28.46 28.92}}]
} -result 14.000

test block-taps-2 {a cell beside one tap is judged at its far end, by hand} -body {
    format %.3f [check::farthest 0.46 10.0 {{0.0 0.46}}]
} -result 9.540

test block-taps-3 {taps given out of order give the same distance} -body {
    list [format %.3f [check::farthest 2.0 25.0 {{28.46 28.92} {0.0 0.46}}]] \
        [format %.3f [check::farthest 2.0 25.0 {{0.0 0.46} {28.46 28.92}}]]
} -result {14.000 14.000}

test block-taps-4 {a rail with no tap is infinitely far} -body {
    check::farthest 0.0 1.0 {}
} -result Inf

# wells

test block-wells-1 {a tap in the row below ties the well under the shared rail} -body {
    set distances [check::tap_distances {{sync 0.46 4.08 10.0 8.16}} [list [tap 0.0 0.0] [tap 0.0 4.08]]]
    format %.3f [lindex $distances 0 1]
} -result 9.540

test block-wells-2 {a cell is as far as the worse of its two rails} -body {
    set distances [check::tap_distances {{sync 0.46 4.08 10.0 8.16}} [list [tap 0.0 0.0] [tap 5.0 4.08]]]
    format %.3f [lindex $distances 0 1]
} -result 4.540

test block-wells-3 {a cell whose upper rail has no tap is infinitely far} -body {
    set distances [check::tap_distances {{sync 0.46 4.08 10.0 8.16}} [list [tap 0.0 0.0]]]
    lindex $distances 0 1
} -result Inf

test block-wells-4 {a garbled tap box fails} -body {
    check::tap_distances {{sync 0.46 4.08 10.0 8.16}} {{0.0 x 0.46 4.08}}
} -returnCodes error -result "check: a tap's edge is not a number: 'x'"

test block-wells-5 {a cell with an edge missing fails} -body {
    check::tap_distances {{sync 0.46 4.08 10.0}} [list [tap 0.0 0.0]]
} -returnCodes error -result "check: a cell needs a name and four numbers: 'sync 0.46 4.08 10.0'"

# limit

test block-limit-1 {a cell 15.005 um from a tap fails} -body {
    check::tap_lines {{inv 3.0} {sync 15.005}} 15.0
} -result {{taps: the farthest cell, sync, lies 15.005 um from a tap along its well (at most 15.000 um)} {FAIL taps: 1 cells lie farther}}

test block-limit-2 {a cell exactly 15 um from a tap passes} -body {
    check::tap_lines {{inv 3.0} {sync 15.0}} 15.0
} -result {{taps: the farthest cell, sync, lies 15.000 um from a tap along its well (at most 15.000 um)}}

test block-limit-3 {the farthest cell is found first in the list} -body {
    check::farthest_cell {{sync 14.0} {inv 10.0}}
} -result {sync 14.0}

test block-limit-4 {the farthest cell is found last in the list} -body {
    check::farthest_cell {{inv 10.0} {sync 14.0}}
} -result {sync 14.0}

test block-limit-5 {a block with no cell fails} -body {
    check::farthest_cell {}
} -returnCodes error -result "check: the block has no cell to judge"

# timing

proc crossing {args} {
    set crossing {gray_aon[0] crossing[0].sync/D 1 4.93 4.89 0}
    foreach {index value} $args {
        lset crossing $index $value
    }
    return $crossing
}

proc timing {args} {
    set figures [dict create setup 2.8 hold 0.57 crossings [list [crossing]]]
    foreach {key value} $args {
        dict set figures $key $value
    }
    return [check::timing_findings $figures 5.0]
}

test block-timing-1 {a crossing bound by one core period with no hold check passes} -body {
    timing
} -result {}

test block-timing-2 {a negative hold slack fails} -body {
    timing hold -0.001
} -result {{hold slack -0.001 ns is negative}}

test block-timing-3 {a setup slack that nothing timed fails} -body {
    timing setup 1e30
} -result {{no setup check was timed}}

test block-timing-4 {a crossing that no max delay binds fails} -body {
    timing crossings [list [crossing 2 0]]
} -result {{gray_aon[0] to crossing[0].sync/D is not bound by a max delay}}

test block-timing-5 {a max delay just past one core period fails} -body {
    timing crossings [list [crossing 3 5.001]]
} -result {{gray_aon[0] to crossing[0].sync/D may take 5.001 ns, longer than the core period of 5.000 ns}}

test block-timing-6 {a crossing with a hold check fails} -body {
    timing crossings [list [crossing 5 1]]
} -result {{gray_aon[0] to crossing[0].sync/D has a hold check}}

test block-timing-7 {a block with no crossing path fails} -body {
    timing crossings {}
} -result {{no path from a crossing port reaches a synchroniser}}

test block-timing-8 {a garbled slack fails} -body {
    timing setup nan-ish
} -returnCodes error -result "check: the setup slack is not a number: 'nan-ish'"

test block-timing-9 {a crossing that misses its max delay fails} -body {
    timing crossings [list [crossing 4 -0.010]]
} -result {{gray_aon[0] to crossing[0].sync/D misses its max delay by 0.010 ns}}

# inputs

# check::main with the given environment, restored afterwards
proc main_with {results libraries} {
    set saved [array get ::env BLOCK_*]
    array unset ::env BLOCK_*
    foreach {name value} [list BLOCK_RESULTS $results BLOCK_LIBRARIES $libraries \
                              BLOCK_REPORT [file join [temporaryDirectory] check.txt]] {
        if {$value ne ""} {
            set ::env($name) $value
        }
    }
    set status [catch {check::main} result]
    array unset ::env BLOCK_*
    array set ::env $saved
    return -code $status $result
}

test block-main-1 {a run with no results folder set fails} -body {
    main_with {} [file join $root lib]
} -returnCodes error -result "check: BLOCK_RESULTS is not set; make block-check runs this script"

test block-main-2 {a results folder without the routed database fails} -body {
    main_with [file join [temporaryDirectory] missing] [file join $root lib]
} -returnCodes error -match glob -result "check: no 6_final.odb in *missing; run make block"

test block-main-3 {a libraries folder without the ss Liberty fails} -setup {
    set results [makeDirectory results]
    foreach name {6_final.odb 6_final.sdc 6_final.spef} {
        makeFile {} $name $results
    }
    set libraries [makeDirectory libraries]
    makeFile {} sitesync__tt_025C_1v80.lib $libraries
} -body {
    main_with $results $libraries
} -cleanup {
    removeDirectory results
    removeDirectory libraries
} -returnCodes error -match glob -result "check: no Liberty file for ss_125C_1v60 at *sitesync__ss_125C_1v60.lib"

cleanupTests
