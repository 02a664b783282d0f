package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout procs.tcl]

proc fresh_cell {name sites} {
    set ::sitesync::cell $name
    load_rules [file join $::root tech rules.tcl]
    cell_sites $sites
}

proc run_magic {case} {
    set build [file join $::root build tests layout $case]
    file delete -force $build
    file mkdir $build
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {
        exec env SITESYNC_BUILD=$build SITESYNC_CELL=$case \
            SITESYNC_LAYOUT=[file join $::root layout] \
            SITESYNC_SCRIPT=[file join $::root tests cases layout $case.tcl] \
            magic -dnull -noconsole -rcfile $rc [file join $::root layout run.tcl] \
            << "" 2>@1
    } output]
    set errors [lsearch -all -inline [split $output \n] "error: *"]
    return [list $status [join $errors \n]]
}

test pin-on-grid {a pin on a site centre and an inner track is taken} -body {
    fresh_cell SI_TEST 3
    check_pin_place A 0.69 1.53
} -result {}

test pin-x-5nm-off {a pin 5 nm off the site grid is refused with cell and value} -body {
    fresh_cell SI_TEST 3
    check_pin_place A 0.695 1.53
} -returnCodes error -match glob -result {SI_TEST: pin A at x = 0.695 um is off the site grid*}

test pin-x-5nm-short {a pin 5 nm short of the site grid is refused} -body {
    fresh_cell SI_TEST 3
    check_pin_place A 0.685 1.53
} -returnCodes error -match glob -result {SI_TEST: pin A at x = 0.685 um*}

test pin-y-5nm-off {a pin 5 nm off the met1 track grid is refused} -body {
    fresh_cell SI_TEST 3
    check_pin_place A 0.69 1.535
} -returnCodes error -match glob -result {SI_TEST: pin A at y = 1.535 um is off the met1 track grid*}

test pin-lowest-inner-track {the first track above the ground rail is taken} -body {
    fresh_cell SI_TEST 3
    check_pin_place A 0.23 0.51
} -result {}

test pin-ground-rail-track {a pin on the track under the ground rail is refused} -body {
    fresh_cell SI_TEST 3
    check_pin_place A 0.23 0.17
} -returnCodes error -match glob -result {SI_TEST: pin A at y = 0.17 um lies on a rail track}

test pin-highest-inner-track {the last track below the power rail is taken} -body {
    fresh_cell SI_TEST 3
    check_pin_place A 1.15 3.57
} -result {}

test pin-power-rail-track {a pin on the track under the power rail is refused} -body {
    fresh_cell SI_TEST 3
    check_pin_place A 1.15 3.91
} -returnCodes error -match glob -result {SI_TEST: pin A at y = 3.91 um lies on a rail track}

test pin-past-cell {a pin one site past the right edge is refused} -body {
    fresh_cell SI_TEST 3
    check_pin_place A 1.61 1.53
} -returnCodes error -match glob -result {SI_TEST: pin A at x = 1.61 um lies outside the cell}

test unknown-rule {an unknown rule name stops with the cell and the name} -body {
    fresh_cell SI_TEST 3
    rule gate_lenght
} -returnCodes error -result {SI_TEST: unknown rule name 'gate_lenght'}

test missing-rule-table {a missing rule table stops with the cell and the path} -body {
    set ::sitesync::cell SI_TEST
    load_rules [file join $::root tests cases layout missing_rules.tcl]
} -returnCodes error -match glob -result {SI_TEST: rule table */missing_rules.tcl is missing}

test off-manufacturing-grid {a coordinate 2.5 nm off the manufacturing grid is refused} -body {
    fresh_cell SI_TEST 3
    units 0.4025
} -returnCodes error -match glob -result {SI_TEST: 0.4025 um is off the 0.005 um grid}

test whole-sites {a width that is not a whole number of sites is refused} -body {
    fresh_cell SI_TEST 3
    cell_sites 2.5
} -returnCodes error -match glob -result {SI_TEST: width of 2.5 sites*}

test contacts-one-fits {a 0.29 um span holds one contact with 0.06 um ends} -body {
    fresh_cell SI_TEST 3
    contact_count 0.29 0.06
} -result 1

test contacts-none-fits {a span 5 nm short of one contact holds none} -body {
    fresh_cell SI_TEST 3
    contact_count 0.285 0.06
} -returnCodes error -match glob -result {SI_TEST: a span of 0.285 um holds no contact}

test contacts-two-fit {a 0.63 um span holds two contacts and 0.625 um one} -body {
    fresh_cell SI_TEST 3
    list [contact_count 0.63 0.06] [contact_count 0.625 0.06]
} -result {2 1}

test pfet-width-grid {a ratio's pFET width is rounded to the 5 nm grid} -body {
    fresh_cell SI_TEST 3
    pfet_width 2.33 0.42
} -result 0.98

test next-pin-on-grid {a site centre is its own next pin place} -body {
    fresh_cell SI_TEST 3
    next_pin_x 0.69
} -result 0.69

test next-pin-past-grid {5 nm past a site centre moves to the next one} -body {
    fresh_cell SI_TEST 3
    next_pin_x 0.695
} -result 1.15

test magic-pin-off-grid {Magic stops a cell script with an off-grid pin} -body {
    run_magic SI_PIN_OFF_GRID
} -match glob -result {1 {error: SI_PIN_OFF_GRID: pin A at x = 0.695 um is off the site grid*}}

test magic-unknown-rule {Magic stops a cell script with an unknown rule name} -body {
    run_magic SI_UNKNOWN_RULE
} -match glob -result {1 {error: SI_UNKNOWN_RULE: unknown rule name 'gate_lenght'}}

test magic-missing-rules {Magic stops a cell script whose rule table is missing} -body {
    run_magic SI_NO_RULES
} -match glob -result {1 {error: SI_NO_RULES: rule table */missing_rules.tcl is missing}}

test wrong-kit {make layout with the made-up kit nokit stops and names it} -body {
    set status [catch {
        exec make -C $::root --no-print-directory layout PDK=nokit BUILD=[file join $::root build tests nokit] 2>@1
    } output]
    list $status [regexp {nokit} $output]
} -result {1 1}

proc with_rule {name value body} {
    fresh_cell SI_TEST 3
    set saved [dict get $::sitesync::rules $name]
    dict set ::sitesync::rules $name $value
    set status [catch {uplevel 1 $body} result]
    dict set ::sitesync::rules $name $saved
    return -code $status $result
}

test island-margins-table {the rule table's island margins pass their own check} -body {
    fresh_cell SI_TEST 3
    check_island_margins
} -result {}

test island-end-margin-short {an island end margin 5 nm under half the lvtn spacing is refused} -body {
    with_rule island_end_margin 0.185 check_island_margins
} -returnCodes error -result {SI_TEST: island_end_margin 0.185 um puts islands of flipped rows under 0.38 um apart}

test island-side-margin-short {an island side margin 5 nm under the hvtp width is refused} -body {
    with_rule island_side_margin 0.375 check_island_margins
} -returnCodes error -result {SI_TEST: island_side_margin 0.375 um leaves hvtp beside an opening under 0.38 um}

test island-side-margin-half {an island side margin under half the lvtn spacing is refused first for spacing} -body {
    with_rule island_side_margin 0.185 check_island_margins
} -returnCodes error -result {SI_TEST: island_side_margin 0.185 um puts islands of neighbours under 0.38 um apart}

test hvtp-overhang-short {an hvtp overhang 5 nm short leaves a sliver above an opening} -body {
    with_rule hvtp_overhang 0.185 check_island_margins
} -returnCodes error -result {SI_TEST: island_end_margin 0.19 um leaves hvtp above an opening under 0.38 um}

# Magic's painting commands, recorded as {layer x1 y1 x2 y2} in database
# units instead of drawn
proc box {option args} {
    set ::box $args
}
proc paint {layer} {
    lappend ::painted [list $layer {*}$::box]
}
proc erase {args} {}
proc label {args} {}

# a first loop stage with or without reset, its returned dict
proc drawn_stage {with_reset} {
    fresh_cell SI_TEST 40
    set ::sitesync::islands {}
    set ::sitesync::openings {}
    set ::painted {}
    draw_sync_stage 1.0 loop {m1 m1b q1 q1b} 1 $with_reset
}

proc painted_devices {} {
    set counts [dict create]
    foreach shape $::painted {
        set layer [lindex $shape 0]
        if {$layer in {scnfet nfetlvt scpfet scpfethvt}} {
            dict incr counts $layer
        }
    }
    return [lsort -stride 2 -index 0 $counts]
}

proc contacts_on_track {y} {
    set centre [units $y]
    llength [lmap shape $::painted {
        lassign $shape layer x1 y1 x2 y2
        if {$layer ne "mcon" || $y1 + $y2 != 2 * $centre} {
            continue
        }
        set shape
    }]
}

test stage-reset-devices {a loop stage with reset draws a reset nFET and pFET and a reset contact in each latch} -body {
    drawn_stage 1
    list [painted_devices] [contacts_on_track [rule reset_track]]
} -result {{nfetlvt 8 scnfet 5 scpfet 6 scpfethvt 7} 2}

test stage-no-reset-devices {a loop stage without reset draws no reset gate and nothing on the reset track} -body {
    drawn_stage 0
    list [painted_devices] [contacts_on_track [rule reset_track]]
} -result {{nfetlvt 6 scnfet 5 scpfet 6 scpfethvt 5} 0}

test stage-no-reset-thresholds {a loop stage without reset keeps an lvtn island and an hvtp opening in each latch} -body {
    drawn_stage 0
    list [llength $::sitesync::islands] [llength $::sitesync::openings]
} -result {2 2}

test stage-no-reset-narrower {without reset each latch closes up by the reset gate and its hvtp spacing} -body {
    set full [drawn_stage 1]
    set bare [drawn_stage 0]
    set saved [expr {[dict get $full next] - [dict get $bare next]}]
    list [format %.3f $saved] [dict exists $bare reset] [format %.3f [expr {[dict get $full qb] - [dict get $bare qb]}]]
} -result {1.020 0 1.020}

file delete -force [file join $root build tests layout]
cleanupTests
