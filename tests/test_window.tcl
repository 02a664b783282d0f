package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases window]
set scratch [file join $root build tests window]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

# sitesync.lib is a Liberty file cut down to the time unit and the
# synchronisers' metastability attributes, with each window and delay a
# word that the tests replace.
set argv0 [info script]
source [file join $root char window_check.tcl]

# Figures of one side in ps as tau, window, normal delay and lead, given
# for rise early, rise late, fall early and fall late, in seconds as the
# fit writes them.
proc fit_figures {sides {misses {}}} {
    set figures [dict create misses $misses]
    foreach key {{rise early} {rise late} {fall early} {fall late}} values $sides {
        lassign $key edge side
        foreach name {tau window normal lead} value $values {
            dict set figures ${name}_${edge}_$side [expr {$value * 1e-12}]
        }
    }
    return $figures
}

# The kit flop's sides at both CI corners, and those of the two first-stage
# variants, each with its normal delays 40 ps apart on the rising edge.
proc kit_measured {{tt_misses {}} {ss_misses {}}} {
    return [dict create \
        tt_025C_1v80 [fit_figures {{75.70 6.21 358.40 50.20} {72.67 2.59 366.00 48.00}
                                   {71.00 12.11 372.00 55.00} {79.00 21.46 365.00 57.00}} $tt_misses] \
        ss_125C_1v60 [fit_figures {{149.00 12.61 520.00 70.00} {150.00 7.30 530.00 71.00}
                                   {145.00 36.04 540.00 80.00} {147.00 39.39 535.00 81.00}} $ss_misses]]
}

proc cell_measured {} {
    set stage_r [fit_figures {{33.10 23.20 307.60 122.90} {36.50 10.00 347.60 118.00}
                              {34.00 20.00 330.00 100.00} {35.00 25.00 320.00 105.00}}]
    set stage [fit_figures {{29.70 20.10 298.50 112.50} {30.00 9.00 338.50 110.00}
                            {31.00 18.00 320.00 95.00} {31.50 21.00 310.00 96.00}}]
    set result [dict create]
    foreach corner {tt_025C_1v80 ss_125C_1v60} {
        dict set result $corner SI_STAGE_R $stage_r
        dict set result $corner SI_STAGE $stage
    }
    return $result
}

proc kit_table {name {measured ""} args} {
    if {$measured eq ""} {
        set measured [kit_measured]
    }
    set text [join [kitwindow::table_lines $measured] \n]
    foreach {pattern replacement} $args {
        regsub -all -line $pattern $text $replacement text
    }
    set path [file join [temporaryDirectory] $name.rst]
    netlist::write_lines $path [list $text]
    return $path
}

proc figures_file {name figures} {
    set path [file join [temporaryDirectory] $name.tcl]
    netlist::write_lines $path [list $figures]
    return $path
}

# Liberty files of both CI corners whose windows and delays are those the
# sides give, each multiplied by the factor given for it; an empty factor
# leaves the attribute out.
proc liberty_folder {name {factors {}}} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    set template [netlist::read_text [file join $::cases sitesync.lib]]
    dict for {corner variants} [cell_measured] {
        set words {}
        foreach cell {SI_SYNC2_X1 SI_SYNC2R_X1} {
            set variant [dict get [char::cell $cell] variant]
            set sides [dict create]
            foreach edge {rise fall} {
                foreach side {early late} {
                    dict set sides "$edge $side" [windowcheck::side_figures [dict get $variants $variant] $edge $side test]
                }
            }
            set expected [windowcheck::liberty_figures $sides]
            foreach name {window delay} word [list ${cell}_WINDOW ${cell}_DELAY] {
                set factor 1.0
                if {[dict exists $factors $corner $word]} {
                    set factor [dict get $factors $corner $word]
                }
                lappend words $word [expr {$factor eq "" ? "" : [format %.6g [expr {[dict get $expected $name] * 1e9 * $factor}]]}]
            }
        }
        set text [string map $words $template]
        regsub -all -line {^\s*metastability_window\w* : ;\n} $text "" text
        netlist::write_lines [file join $folder sitesync__$corner.lib] [list $text]
    }
    return $folder
}

proc side {tau window delay lead} {
    return [dict create tau [expr {$tau * 1e-12}] window [expr {$window * 1e-12}] delay [expr {$delay * 1e-12}] \
                lead [expr {$lead * 1e-12}]]
}

# windows at one time

# SI_SYNC2R_X1 and the kit flop on the rising edge's capturing side at tt,
# as the issue's held-out bench gave them. By hand, from each balance
# instant: the cell's delay there is 307.6 + 122.9 = 430.5 ps and the kit
# flop's 358.4 + 50.2 = 408.6 ps, so at 408.6 ps the cell's window is
# 23.2 exp(21.9 / 33.1) = 44.96 ps, 7.240 times 6.21 ps. The ratio falls
# at 1/33.1 - 1/75.7 = 0.017001 per ps and reaches 1 after
# ln 7.240 / 0.017001 = 116.44 ps. From the CLK pin the cell's window at
# 358.4 ps is 23.2 exp(-50.8 / 33.1) = 5.000 ps, 0.8051 times, which
# reaches 1 at ln 0.8051 / 0.017001 = -12.75 ps.
set held_cell [side 33.1 23.2 307.6 122.9]
set held_kit [side 75.7 6.21 358.4 50.2]

test window-compare-1 {from each balance instant the cell fails less often from 116.44 ps on, by hand} -body {
    set result [windowcheck::compare $held_cell $held_kit balance]
    list [dict get $result sense] [expr {abs([dict get $result time] - 116.44e-12) < 1e-12}] \
        [format %.4g [dict get $result ratio]] [windowcheck::crossing_text $result]
} -result {from 1 7.24 {from 116.4}}

test window-compare-2 {from the CLK pin the cell's window is already the smaller at the kit flop's delay, by hand} -body {
    set result [windowcheck::compare $held_cell $held_kit pin]
    list [dict get $result sense] [expr {abs([dict get $result time] + 12.75e-12) < 1e-12}] \
        [format %.4g [dict get $result ratio]] [format %.4g [expr {[dict get $result window] * 1e12}]]
} -result {from 1 0.8051 5}

# Swapped, the common time is the cell's own delay from its balance
# instant, 21.9 ps later, so the crossing falls 21.9 ps sooner in r and at
# the same instant, 408.6 + 116.44 = 525.04 ps after the balance instant.
test window-compare-3 {with the two cells swapped the crossing is the same instant and the sense turns} -body {
    set result [windowcheck::compare $held_kit $held_cell balance]
    list [dict get $result sense] [expr {abs([dict get $result time] + 430.5e-12 - 525.04e-12) < 1e-12}]
} -result {until 1}

test window-compare-4 {equal taus cross nowhere, and the smaller window holds at every time} -body {
    list [windowcheck::crossing_text [windowcheck::compare [side 50 5 300 0] [side 50 6 300 0] pin]] \
        [windowcheck::crossing_text [windowcheck::compare [side 50 7 300 0] [side 50 6 300 0] pin]]
} -result {always never}

test window-compare-5 {a count that is neither the pin nor the balance fails} -body {
    windowcheck::compare $held_cell $held_kit output
} -returnCodes error -result {window-check: no count 'output'}

# Liberty's window and delay

# Two sides 40 ps apart at a tau of 36.5 ps: the faster shrinks by
# exp(-40 / 36.5) = 0.33424, so the rising edge's 10 + 10 ps become
# 13.342 ps, below the falling edge's 7 + 7 ps at 340 ps.
proc unequal_sides {early late} {
    return [dict create "rise early" [side 36.5 10 $early 0] "rise late" [side 36.5 10 $late 0] \
                "fall early" [side 36.5 7 340 0] "fall late" [side 36.5 7 340 0]]
}

test window-liberty-1 {sides 40 ps apart give the same window, delay and edge in both orders} -body {
    lmap order {{300 340} {340 300}} {
        set result [windowcheck::liberty_figures [unequal_sides {*}$order]]
        format "%s %.5g %.5g" [dict get $result edge] [expr {[dict get $result window] * 1e12}] \
            [expr {[dict get $result delay] * 1e12}]
    }
} -result {{fall 14 340} {fall 14 340}}

test window-liberty-2 {the rising edge's sum referred to the later delay is 13.342 ps by hand} -body {
    set sides [unequal_sides 300 340]
    format %.5g [expr {([windowcheck::referred [dict get $sides "rise early"] 340e-12]
                        + [windowcheck::referred [dict get $sides "rise late"] 340e-12]) * 1e12}]
} -result 13.342

test window-liberty-3 {the largest delay is taken from whichever edge holds it, and that edge's sum is the larger} -body {
    set sides [unequal_sides 300 300]
    dict set sides "fall late" [side 36.5 7 360 0]
    dict set sides "fall early" [side 36.5 7 300 0]
    set first [windowcheck::liberty_figures $sides]
    dict set sides "rise late" [side 36.5 10 360 0]
    dict set sides "fall late" [side 36.5 7 300 0]
    set second [windowcheck::liberty_figures $sides]
    list [format %.5g [dict get $first delay]] [dict get $first edge] [format %.5g [dict get $second delay]] \
        [dict get $second edge]
} -result {3.6e-10 fall 3.6e-10 rise}

# kit table

test window-kit-1 {the written table reads back every side of both corners} -body {
    set rows [kitwindow::read_table [kit_table written]]
    list [dict keys $rows] [lmap name {tau window delay lead} {
        format %.5g [dict get $rows tt_025C_1v80 rise early $name]}]
} -result {{tt_025C_1v80 ss_125C_1v60} {7.57e-11 6.21e-12 3.584e-10 5.02e-11}}

test window-kit-2 {the table names its generator on its first line} -body {
    lindex [split [netlist::read_text [kit_table written]] \n] 0
} -result {.. Generated by make kit-window from char/kit_window.tcl. Do not edit.}

test window-kit-3 {a side's row without its lead fails} -body {
    kitwindow::read_table [kit_table no_lead "" {(tt_025C_1v80\s+rise\s+early.*)\s+50\.20$} {\1}]
} -returnCodes error -result {kit-window: no_lead.rst, line 8: the rise edge's early side of tt_025C_1v80 holds 3 figures, not 4}

test window-kit-4 {a garbled delay fails} -body {
    kitwindow::read_table [kit_table garbled "" {358\.40} 358.4O]
} -returnCodes error -result {kit-window: garbled.rst, line 8: the delay of tt_025C_1v80's rise edge, early side is '358.4O', not a time in ps}

test window-kit-5 {a garbled lead fails, and a negative one reads} -body {
    list [catch {kitwindow::read_table [kit_table garbled_lead "" {50\.20$} 50.2x]} message] $message \
        [format %.4g [dict get [kitwindow::read_table [kit_table negative_lead "" {50\.20$} -50.20]] \
                          tt_025C_1v80 rise early lead]]
} -result {1 {kit-window: garbled_lead.rst, line 8: the lead of tt_025C_1v80's rise edge, early side is '50.2x', not a time in ps} -5.02e-11}

test window-kit-6 {a corner that lacks a side fails} -body {
    kitwindow::read_table [kit_table no_side "" {^   ss_125C_1v60 +fall +late .*$} ""]
} -returnCodes error -result {kit-window: no_side.rst has no row for the fall edge's late side of ss_125C_1v60}

test window-kit-7 {a repeated side fails} -body {
    kitwindow::read_table [kit_table repeated "" {(ss_125C_1v60 +fall +late)} {ss_125C_1v60 fall early}]
} -returnCodes error -result {kit-window: repeated.rst, line 15 repeats the fall edge's early side of ss_125C_1v60}

test window-kit-8 {a line that is not part of the table fails} -body {
    kitwindow::read_table [kit_table stray "" {^$} "The kit does not change."]
} -returnCodes error -result {kit-window: cannot read stray.rst, line 2 'The kit does not change.'}

test window-kit-9 {a table that does not exist fails} -body {
    kitwindow::read_table [file join [temporaryDirectory] absent.rst]
} -returnCodes error -match glob -result {kit-window: no table at */absent.rst}

# limits missed

set residual_tt_rise "build/kit_window/sweeps/sky130_fd_sc_hd__dfrtp_1_tt_025C_1v80_rise.txt: edge rise, late side: worst residual 3.342 % of tau 7.2669e-11 s, not below 3 %"
set growth_ss_fall "meta: cell sky130_fd_sc_hd__dfrtp_1, corner ss_125C_1v60, fall edge, early side, run 24: the master pair's growth near balance is 1.7e-10 against 1.45e-10 for the fitted tau, +17.2 %, more than 15 % apart"

proc last_lines {path count} {
    lrange [split [string trimright [netlist::read_text $path] \n] \n] end-[expr {$count - 1}] end
}

test window-misses-1 {misses of both corners are listed and the table reads back} -body {
    set path [kit_table listed [kit_measured [list $residual_tt_rise] [list $growth_ss_fall]]]
    list [last_lines $path 4] [dict keys [kitwindow::read_table $path]]
} -result {{{Fit and growth limits that these figures miss:} {} {- sky130_fd_sc_hd__dfrtp_1_tt_025C_1v80_rise.txt: edge rise, late side: worst residual 3.342 % of tau 7.2669e-11 s, not below 3 %} {- cell sky130_fd_sc_hd__dfrtp_1, corner ss_125C_1v60, fall edge, early side, run 24: the master pair's growth near balance is 1.7e-10 against 1.45e-10 for the fitted tau, +17.2 %, more than 15 % apart}} {tt_025C_1v80 ss_125C_1v60}}

test window-misses-2 {a miss that names no data edge fails} -body {
    kitwindow::table_lines [kit_measured [list {key "growth" not known in dictionary}]]
} -returnCodes error -result {kit-window: cannot tell the corner and data edge of the miss 'key "growth" not known in dictionary'}

test window-misses-3 {a miss filed under the other corner fails} -body {
    kitwindow::table_lines [kit_measured [list $growth_ss_fall]]
} -returnCodes error -result {kit-window: the fit of tt_025C_1v80 gave the miss 'cell sky130_fd_sc_hd__dfrtp_1, corner ss_125C_1v60, fall edge, early side, run 24: the master pair's growth near balance is 1.7e-10 against 1.45e-10 for the fitted tau, +17.2 %, more than 15 % apart' of ss_125C_1v60}

test window-misses-4 {with no miss the table says that every check holds} -body {
    last_lines [kit_table written] 1
} -result {{Every fit and growth check of these figures holds its limit.}}

test window-misses-5 {a table that neither lists the limits missed nor says that none was fails} -body {
    kitwindow::read_table [kit_table unsaid "" {^Every fit.*$} ""]
} -returnCodes error -result {kit-window: unsaid.rst neither lists the limits missed nor says that none was}

test window-misses-6 {a miss listed without the heading fails} -body {
    set path [kit_table headless [kit_measured [list $residual_tt_rise]] {^Fit and growth limits.*$} ""]
    kitwindow::read_table $path
} -returnCodes error -result {kit-window: cannot read headless.rst, line 20 '- sky130_fd_sc_hd__dfrtp_1_tt_025C_1v80_rise.txt: edge rise, late side: worst residual 3.342 % of tau 7.2669e-11 s, not below 3 %'}

test window-misses-7 {a listed miss of a corner with no rows fails} -body {
    set path [kit_table orphan [kit_measured {} [list $growth_ss_fall]] {^   ss_125C_1v60 .*$} ""]
    kitwindow::read_table $path
} -returnCodes error -result {kit-window: orphan.rst, line 20 lists a miss of ss_125C_1v60, which has no row}

# side-by-side tables

test window-tables-1 {both cells' sides at both corners, with Liberty agreeing} -body {
    lassign [windowcheck::tables [kit_table written] [figures_file figures [cell_measured]] [liberty_folder agreed] \
                 {SI_SYNC2_X1 SI_SYNC2R_X1}] figure_rows window_rows
    list [llength $figure_rows] [llength $window_rows] [lindex $figure_rows 8] [lindex $window_rows 8]
} -result {16 16 {SI_SYNC2R_X1 tt_025C_1v80 rise early 33.10 23.20 307.60 122.90} {SI_SYNC2R_X1 tt_025C_1v80 rise early 6.21 5 {from -12.7} 44.96 {from 116.4}}}

test window-tables-2 {the generator writes both tables under its mark} -body {
    set folder [file join [temporaryDirectory] generated]
    windowcheck::main [list [kit_table written] [figures_file figures [cell_measured]] [liberty_folder agreed] $folder]
    set lines [split [netlist::read_text [file join $folder window_table.rst]] \n]
    list [lindex $lines 0] [llength [lsearch -all $lines ".. table:: *"]]
} -output "window-check: 16 sides of 2 cells in [file join [temporaryDirectory] generated window_table.rst]\n" \
    -result {{.. Generated by make window-table from char/window_check.tcl. Do not edit.} 2}

test window-tables-3 {a Liberty delay just within six digits passes, and one just past fails} -body {
    set inside [liberty_folder inside {tt_025C_1v80 {SI_SYNC2R_X1_DELAY 1.000009}}]
    set outside [liberty_folder outside {tt_025C_1v80 {SI_SYNC2R_X1_DELAY 1.000011}}]
    set figures [figures_file figures [cell_measured]]
    list [catch {windowcheck::tables [kit_table written] $figures $inside SI_SYNC2R_X1}] \
        [catch {windowcheck::tables [kit_table written] $figures $outside SI_SYNC2R_X1} message] $message
} -result {0 1 {window-check: sitesync__tt_025C_1v80.lib, cell SI_SYNC2R_X1: metastability_window_delay is 0.347604 ns, but the sides give 0.3476 ns}}

test window-tables-4 {a Liberty window summed without referring the sides fails} -body {
    windowcheck::tables [kit_table written] [figures_file figures [cell_measured]] \
        [liberty_folder unreferred {ss_125C_1v60 {SI_SYNC2_X1_WINDOW 1.2}}] SI_SYNC2_X1
} -returnCodes error -match glob -result {window-check: sitesync__ss_125C_1v60.lib, cell SI_SYNC2_X1: metastability_window is * ns, but the sides give * ns}

test window-tables-5 {a Liberty file without the delay fails} -body {
    windowcheck::tables [kit_table written] [figures_file figures [cell_measured]] \
        [liberty_folder no_delay {ss_125C_1v60 {SI_SYNC2R_X1_DELAY ""}}] SI_SYNC2R_X1
} -returnCodes error -result {liberty: sitesync__ss_125C_1v60.lib, cell SI_SYNC2R_X1 has 0 attributes metastability_window_delay, not one}

test window-tables-6 {a figures file without a side's lead fails} -body {
    set figures [cell_measured]
    dict unset figures ss_125C_1v60 SI_STAGE lead_fall_late
    windowcheck::tables [kit_table written] [figures_file no_lead $figures] [liberty_folder agreed] SI_SYNC2_X1
} -returnCodes error -result {window-check: no_lead.tcl, SI_STAGE at ss_125C_1v60 gives no lead_fall_late}

test window-tables-7 {a garbled normal delay in the figures fails} -body {
    set figures [cell_measured]
    dict set figures tt_025C_1v80 SI_STAGE_R normal_rise_late 3.476e-1O
    windowcheck::tables [kit_table written] [figures_file garbled $figures] [liberty_folder agreed] SI_SYNC2R_X1
} -returnCodes error -result {window-check: garbled.tcl, SI_STAGE_R at tt_025C_1v80: normal_rise_late is '3.476e-1O', not a number}

test window-tables-8 {a figures file without a variant fails} -body {
    set figures [cell_measured]
    dict unset figures ss_125C_1v60 SI_STAGE
    windowcheck::tables [kit_table written] [figures_file no_variant $figures] [liberty_folder agreed] SI_SYNC2_X1
} -returnCodes error -result {window-check: no_variant.tcl holds no figures of SI_STAGE at ss_125C_1v60}

test window-tables-9 {a missing figures file fails} -body {
    windowcheck::tables [kit_table written] [file join [temporaryDirectory] absent.tcl] [liberty_folder agreed] SI_SYNC2_X1
} -returnCodes error -match glob -result {window-check: no metastability figures at */absent.tcl; make metastability writes them}

test window-tables-10 {a kit table without a corner fails} -body {
    windowcheck::tables [kit_table no_ss "" {^   ss_125C_1v60 .*$} ""] [figures_file figures [cell_measured]] \
        [liberty_folder agreed] SI_SYNC2_X1
} -returnCodes error -result {window-check: no_ss.rst has no rows for corner ss_125C_1v60}

test window-tables-11 {a corner without its Liberty file fails} -body {
    set folder [liberty_folder no_ss_lib]
    file delete [file join $folder sitesync__ss_125C_1v60.lib]
    windowcheck::tables [kit_table written] [figures_file figures [cell_measured]] $folder SI_SYNC2_X1
} -returnCodes error -match glob -result {window-check: no Liberty file at */no_ss_lib/sitesync__ss_125C_1v60.lib}

test window-tables-12 {a Liberty file in another time unit fails} -body {
    set folder [liberty_folder picoseconds]
    set path [file join $folder sitesync__tt_025C_1v80.lib]
    netlist::write_lines $path [list [string map {1ns 1ps} [netlist::read_text $path]]]
    windowcheck::tables [kit_table written] [figures_file figures [cell_measured]] $folder SI_SYNC2_X1
} -returnCodes error -result {window-check: sitesync__tt_025C_1v80.lib has the time unit '1ps', not 1ns}

test window-tables-13 {a garbled Liberty window fails} -body {
    set folder [liberty_folder garbled_window]
    set path [file join $folder sitesync__tt_025C_1v80.lib]
    netlist::write_lines $path [list [regsub {(metastability_window : )[0-9.]+} [netlist::read_text $path] {\10.03A5}]]
    windowcheck::tables [kit_table written] [figures_file figures [cell_measured]] $folder SI_SYNC2_X1
} -returnCodes error -result {window-check: sitesync__tt_025C_1v80.lib, cell SI_SYNC2_X1: metastability_window is '0.03A5', not a time in ns}

test window-tables-15 {a window of zero in the figures fails} -body {
    set figures [cell_measured]
    dict set figures tt_025C_1v80 SI_STAGE window_fall_early 0.0
    windowcheck::tables [kit_table written] [figures_file zero $figures] [liberty_folder agreed] SI_SYNC2_X1
} -returnCodes error -result {window-check: zero.tcl, SI_STAGE at tt_025C_1v80: window_fall_early is 0.0, not a positive time}

test window-tables-16 {a Liberty file without the cell fails} -body {
    set folder [liberty_folder no_cell]
    set path [file join $folder sitesync__tt_025C_1v80.lib]
    netlist::write_lines $path [list [string map {SI_SYNC2_X1 SI_SYNC9_X1} [netlist::read_text $path]]]
    windowcheck::tables [kit_table written] [figures_file figures [cell_measured]] $folder SI_SYNC2_X1
} -returnCodes error -result {liberty: sitesync__tt_025C_1v80.lib has 0 groups cell (SI_SYNC2_X1), not one}

test window-tables-17 {without named cells the table takes every synchroniser of the library} -body {
    windowcheck::synchronisers
} -result {SI_SYNC2_X1 SI_SYNC2R_X1}

test window-tables-14 {the generator fails on too few arguments} -body {
    windowcheck::main [list [kit_table written] [figures_file figures [cell_measured]]]
} -returnCodes error -result {usage: tclsh char/window_check.tcl KIT_TABLE METASTABILITY LIBERTY_FOLDER OUTDIR ?CELL ...?}

file delete -force $scratch
cleanupTests
