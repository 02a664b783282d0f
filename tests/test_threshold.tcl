package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout procs.tcl]

# Magic's painting commands, recorded instead of drawn
proc box {args} {}
proc erase {args} {}
proc paint {layer} {
    lappend ::painted $layer
}

proc fresh_cell {name sites} {
    set ::sitesync::cell $name
    load_rules [file join $::root tech rules.tcl]
    cell_sites $sites
    set ::sitesync::hints [dict create]
    set ::sitesync::openings {}
    set ::sitesync::islands {}
    set ::painted {}
}

# gates as {x row device y1 y2}
set lvt_n {0.34 n nfetlvt 0.40 1.24}

test spacing-sd-at-limit {a plain nFET 0.415 um along the diffusion from an lvt gate is taken} -body {
    fresh_cell SI_TEST 10
    check_threshold_spacing [list $lvt_n {0.905 n nfet 0.40 0.82}]
} -result {}

test spacing-sd-short {a plain nFET 5 nm nearer along the diffusion is refused} -body {
    fresh_cell SI_TEST 10
    check_threshold_spacing [list $lvt_n {0.9 n nfet 0.40 0.82}]
} -returnCodes error -match glob -result {SI_TEST: nfetlvt gate at x = 0.34 um and nfet gate at x = 0.9 um are 0.410 um apart, under 0.415 um}

test spacing-sd-short-reversed {the same pair listed the other way round is refused the same way} -body {
    fresh_cell SI_TEST 10
    check_threshold_spacing [list {0.9 n nfet 0.40 0.82} $lvt_n]
} -returnCodes error -match glob -result {SI_TEST: nfetlvt gate at x = 0.34 um and nfet gate at x = 0.9 um are 0.410 um apart, under 0.415 um}

test spacing-lvt-hvt-at-limit {an hvt pFET 0.74 um above an lvt gate is taken} -body {
    fresh_cell SI_TEST 10
    check_threshold_spacing [list $lvt_n {0.34 p pfethvt 1.98 3.68}]
} -result {}

test spacing-lvt-hvt-short {an hvt pFET 0.735 um above an lvt gate is refused} -body {
    fresh_cell SI_TEST 10
    check_threshold_spacing [list {0.34 p pfethvt 1.975 3.68} $lvt_n]
} -returnCodes error -match glob -result {SI_TEST: * are 0.735 um apart, under 0.74 um}

test spacing-lvt-pfet-other-row {a plain pFET 0.36 um above an lvt gate is taken and 0.355 um refused} -body {
    fresh_cell SI_TEST 10
    check_threshold_spacing [list $lvt_n {0.34 p pfet 1.60 2.60}]
    catch {check_threshold_spacing [list $lvt_n {0.34 p pfet 1.595 2.60}]} message
    set message
} -match glob -result {SI_TEST: * are 0.355 um apart, under 0.36 um}

test spacing-pfet-hvt {a plain and an hvt pFET 0.36 um apart are taken, 0.355 um refused in either order} -body {
    fresh_cell SI_TEST 10
    check_threshold_spacing [list {0.77 p pfet 2.68 3.68} {1.28 p pfethvt 3.26 3.68}]
    set messages {}
    foreach gates [list [list {0.77 p pfet 2.68 3.68} {1.275 p pfethvt 3.26 3.68}] \
                        [list {1.275 p pfethvt 3.26 3.68} {0.77 p pfet 2.68 3.68}]] {
        catch {check_threshold_spacing $gates} message
        lappend messages [string match {*are 0.355 um apart, under 0.36 um} $message]
    }
    set messages
} -result {1 1}

test spacing-same-kind {gates of one kind need no threshold spacing} -body {
    fresh_cell SI_TEST 10
    check_threshold_spacing [list $lvt_n {0.7 n nfetlvt 0.40 1.24} {1.0 p pfethvt 3.26 3.68} {1.2 p pfethvt 3.26 3.68}]
} -result {}

test region-grown {an island is its gates grown by half a gate and the 0.18 um enclosure} -body {
    fresh_cell SI_TEST 10
    threshold_region [list $lvt_n {1.28 n nfetlvt 0.40 1.24}]
} -result {0.085 0.22 1.535 1.42}

test shape-side-at-margin {an island 0.38 um from the left edge is taken} -body {
    fresh_cell SI_TEST 10
    check_threshold_shape "lvtn island" 0.38 0.22 2.0 1.42
} -result {}

test shape-side-short {an island 0.375 um from the left edge is refused} -body {
    fresh_cell SI_TEST 10
    check_threshold_shape "lvtn island" 0.375 0.22 2.0 1.42
} -returnCodes error -result {SI_TEST: lvtn island from x = 0.375 to 2.0 um comes within 0.38 um of a side edge}

test shape-right-short {an opening 0.375 um from the right edge is refused} -body {
    fresh_cell SI_TEST 10
    check_threshold_shape "hvtp opening" 3.0 1.9 4.225 3.89
} -returnCodes error -result {SI_TEST: hvtp opening from x = 3.0 to 4.225 um comes within 0.38 um of a side edge}

test shape-top-short {an opening 0.185 um from the top edge is refused} -body {
    fresh_cell SI_TEST 10
    check_threshold_shape "hvtp opening" 1.0 1.9 2.0 3.895
} -returnCodes error -result {SI_TEST: hvtp opening from y = 1.9 to 3.895 um comes within 0.19 um of the top or bottom edge}

test hints-opening {an opening splits the hvtp band and keeps the strip above it} -body {
    fresh_cell SI_TEST 10
    set ::sitesync::hvtp_band {0 1.90 4.6 4.27}
    hvtp_opening 1.0 2.0
    threshold_hints
    dict get $::sitesync::hints HVTP
} -result {0 380 200 854 200 778 400 854 400 380 920 854}

test hints-narrow-opening {an opening 0.375 um wide is refused} -body {
    fresh_cell SI_TEST 10
    set ::sitesync::hvtp_band {0 1.90 4.6 4.27}
    hvtp_opening 1.0 1.375
    threshold_hints
} -returnCodes error -result {SI_TEST: hvtp opening from x = 1.0 to 1.375 um is under 0.38 um wide}

test hints-narrow-strip {hvtp 0.375 um wide between two openings is refused, 0.38 um taken} -body {
    fresh_cell SI_TEST 10
    set ::sitesync::hvtp_band {0 1.90 4.6 4.27}
    hvtp_opening 2.0 3.0
    hvtp_opening 1.0 1.62
    threshold_hints
    fresh_cell SI_TEST 10
    set ::sitesync::hvtp_band {0 1.90 4.6 4.27}
    hvtp_opening 2.0 3.0
    hvtp_opening 1.0 1.625
    threshold_hints
} -returnCodes error -result {SI_TEST: hvtp between openings at x = 1.625 and 2.0 um is under 0.38 um wide}

test hints-island {an island becomes an lvtn hint once its margins pass} -body {
    fresh_cell SI_TEST 10
    set ::sitesync::hvtp_band {0 1.90 4.6 4.27}
    lvtn_island 1.0 0.22 2.0 1.42
    threshold_hints
    dict get $::sitesync::hints LVTN
} -result {200 44 400 284}

test strip-valid {a strip returns the li1 span of each contact} -body {
    fresh_cell SI_TEST 10
    set spans [draw_strip n {{1.0 contact} {1.43 contact}} {{1.215 nfet 0.42}}]
    list [dict keys $spans] [lsort -unique $::painted]
} -result {{1.0 1.43} {locali ndc ndiff poly scnfet}}

test strip-node-count {a strip with as many nodes as gates is refused} -body {
    fresh_cell SI_TEST 10
    draw_strip n {{1.0 contact}} {{1.17 nfet 0.42}}
} -returnCodes error -result {SI_TEST: a strip of 1 gates needs 2 nodes}

test strip-open-end {a strip whose end is not contacted is refused} -body {
    fresh_cell SI_TEST 10
    draw_strip n {{1.0 contact} {1.36 open}} {{1.17 nfet 0.42}}
} -returnCodes error -result {SI_TEST: a strip must end in contacts at both sides}

test strip-unequal-series {two series gates of unequal width are refused} -body {
    fresh_cell SI_TEST 10
    draw_strip n {{1.0 contact} {1.43 open} {1.86 contact}} {{1.215 nfet 0.42} {1.645 nfet 0.84}}
} -returnCodes error -result {SI_TEST: gates between contacts at x = 1.0 and 1.86 um differ in width}

test strip-gate-near-contact {a gate 5 nm nearer a contact than the kit allows is refused} -body {
    fresh_cell SI_TEST 10
    draw_strip n {{1.0 contact} {1.43 contact}} {{1.21 nfet 0.42}}
} -returnCodes error -match glob -result {SI_TEST: gate at x = 1.21 um is 0.210 um from the node at x = 1.0 um}

test strip-narrow-device {an nFET under the minimum width is refused} -body {
    fresh_cell SI_TEST 10
    draw_strip n {{1.0 contact} {1.43 contact}} {{1.215 nfet 0.415}}
} -returnCodes error -result {SI_TEST: nfet width 0.415 um is below 0.42 um}

test stage-kind-unknown {an unknown stage kind is refused} -body {
    fresh_cell SI_TEST 10
    stage_devices middle
} -returnCodes error -result {SI_TEST: unknown stage kind middle}

cleanupTests
