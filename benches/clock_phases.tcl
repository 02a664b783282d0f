set here [file dirname [file normalize [info script]]]
source [file join $here sizing_pick.tcl]
source [file join $here netlist.tcl]
source [file join [file dirname $here] char cells.tcl]
source [file join [file dirname $here] char pool.tcl]

# The clock toggles for a number of cycles and only the last cycle's edges
# are measured: the first rising edge sets the first stage and the second
# the second, so the measured edges move no data.
namespace eval clock_phases {
    variable cell SI_SYNC2R_X1
    variable slew_ns 0.04
    variable load_ff 2.5
    variable start_ns 0.2
    variable phase_ns 1.0
    variable cycles 3
    variable step_ps 1
    variable workers 2
    variable nets {clkn clkp}
    variable levels {low 0.1 middle 0.5 high 0.9}
    variable senses {rise {clkn fall clkp rise} fall {clkn rise clkp fall}}
}

proc clock_phases::edge_name {edge} {
    return [expr {$edge eq "rise" ? "rising" : "falling"}]
}

proc clock_phases::where {corner {edge ""}} {
    set text "corner $corner"
    if {$edge ne ""} {
        append text ", [edge_name $edge] CLK edge"
    }
    return $text
}

proc clock_phases::seconds {value} {
    return [format %.17g $value]
}

# clock

proc clock_phases::ramp {} {
    variable slew_ns
    return [expr {[char::ramp $slew_ns] * 1e-9}]
}

proc clock_phases::edge_starts {} {
    variable start_ns
    variable phase_ns
    variable cycles
    set starts {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set rise [expr {($start_ns + 2.0 * $phase_ns * $cycle) * 1e-9}]
        lappend starts $rise [expr {$rise + $phase_ns * 1e-9}]
    }
    return $starts
}

proc clock_phases::measured_starts {} {
    return [dict create rise [lindex [edge_starts] end-1] fall [lindex [edge_starts] end]]
}

proc clock_phases::stop {} {
    variable phase_ns
    return [expr {[lindex [edge_starts] end] + $phase_ns * 1e-9}]
}

proc clock_phases::clock_source {vdd} {
    set ramp [ramp]
    set points {0 0}
    foreach {rise fall} [edge_starts] {
        lappend points [seconds $rise] 0 [seconds [expr {$rise + $ramp}]] $vdd \
            [seconds $fall] $vdd [seconds [expr {$fall + $ramp}]] 0
    }
    return "Vclk clk 0 pwl([join $points " "])"
}

# deck

proc clock_phases::measure_name {net level edge} {
    return ${net}_${level}_$edge
}

proc clock_phases::deck {corner library netlist ports} {
    variable cell
    variable load_ff
    variable step_ps
    variable nets
    variable levels
    variable senses
    set settings [char::corner $corner]
    set vdd [dict get $settings vdd]
    set lines [list "* clock phases of $cell at $corner" ".lib $library [dict get $settings section]" \
                   ".include $netlist" ".temp [dict get $settings temperature]" \
                   ".option klu $char::timing_options" \
                   "Vvpwr vpwr 0 $vdd" [clock_source $vdd] "Vd d 0 $vdd" "Vrn rn 0 $vdd"]
    set connections [dict create CLK clk D d RN rn Q q VPWR vpwr VPB vpwr VGND 0 VNB 0]
    lappend lines [netlist::instance_line clock_phases $cell $ports $connections Xcell] "Cload q 0 ${load_ff}f"

    # crossings
    dict for {edge start} [measured_starts] {
        foreach net $nets {
            set sense [dict get $senses $edge $net]
            dict for {level fraction} $levels {
                lappend lines [format ".meas tran %s when v(xcell.%s)=%.6g %s=1 td=%s" \
                                   [measure_name $net $level $edge] $net [expr {$fraction * $vdd}] \
                                   $sense [seconds $start]]
            }
        }
    }
    lappend lines ".control" [format "tran 1p %s 0 %dp" [seconds [stop]] $step_ps] "quit" ".endc" ".end"
    return $lines
}

# reading

# A crossing that never comes prints a failed line that names it.
proc clock_phases::check_crossings {text corner} {
    foreach line [split $text \n] {
        if {[regexp {^\s*\.meas\s+tran\s+(clkn|clkp)_(low|middle|high)_(rise|fall)\s.*failed!\s*$} \
                 $line -> net level edge]} {
            error "clock_phases: [where $corner $edge]: $net does not cross its $level level"
        }
    }
}

proc clock_phases::figures {times edge where} {
    variable nets
    variable senses
    set figures [dict create]
    foreach net $nets {
        set low [dict get $times $net low]
        set high [dict get $times $net high]
        set transition [expr {[dict get $senses $edge $net] eq "rise" ? $high - $low : $low - $high}]
        if {$transition <= 0.0} {
            error "clock_phases: $where: $net crosses 10 and 90 % of VDD out of order"
        }
        dict set figures $net $transition
    }
    dict set figures gap [expr {[dict get $times clkp middle] - [dict get $times clkn middle]}]
    return $figures
}

proc clock_phases::read_run {text status corner} {
    variable nets
    variable levels
    check_crossings $text $corner
    netlist::check_log clock_phases $text $status [where $corner]
    set values [sizing::parse_values $text]
    set results [dict create]
    foreach edge {rise fall} {
        set times [dict create]
        foreach net $nets {
            foreach level [dict keys $levels] {
                dict set times $net $level [sizing::value $values [measure_name $net $level $edge] \
                                                [where $corner $edge] clock_phases]
            }
        }
        dict set results $edge [figures $times $edge [where $corner $edge]]
    }
    return $results
}

# table

proc clock_phases::picoseconds {seconds {format %.1f}} {
    return [format $format [expr {$seconds * 1e12}]]
}

proc clock_phases::table_lines {command results} {
    variable cell
    variable slew_ns
    variable load_ff
    variable cycles
    set rows {}
    dict for {corner edges} $results {
        dict for {edge figures} $edges {
            lappend rows [list $corner [edge_name $edge] [picoseconds [dict get $figures clkn]] \
                              [picoseconds [dict get $figures clkp]] [picoseconds [dict get $figures gap] %+.1f]]
        }
    }
    set title [format "Clock phases of %s, CLK slew %g ps from 20 to 80 %%, Q loaded with %g fF" \
                   $cell [expr {$slew_ns * 1000}] $load_ff]
    set lines [list ".. Generated by $command from benches/clock_phases.tcl. Do not edit." ""]
    lappend lines {*}[sizing::table_block $title \
                          {Corner "CLK edge" "clkn 10-90 % (ps)" "clkp 10-90 % (ps)" "clkp less clkn at 50 % (ps)"} \
                          $rows]
    lappend lines \
        "clkn falls and clkp rises on the rising CLK edge, and the other way on the falling" \
        "one. The gap is clkp's 50 % crossing less clkn's, positive where clkp crosses" \
        "later. The extracted netlist carries the wiring's capacitance but no wiring" \
        "resistance, so every latch sees the same clkn and clkp, and each figure is" \
        "given once for each corner and edge. D and RN are held high, and the edges" \
        "measured are those of clock cycle $cycles, after the stages have taken D." "" \
        "Made by ``$command``."
    return $lines
}

# running

proc clock_phases::finish_run {corner output status} {
    variable runs
    variable results
    netlist::write_lines [file join [dict get $runs $corner folder] ngspice.log] [list $output]
    dict set results $corner [read_run $output $status $corner]
}

proc clock_phases::main {arguments} {
    variable cell
    variable workers
    variable runs
    variable results
    if {[llength $arguments] != 2} {
        error "usage: tclsh benches/clock_phases.tcl NETLISTS OUTDIR"
    }
    lassign $arguments netlist_folder folder
    set netlist_folder [file normalize $netlist_folder]
    set folder [file normalize $folder]
    set netlist [file join $netlist_folder $cell.spice]
    if {![file readable $netlist]} {
        error "clock_phases: cell $cell: no extracted netlist at $netlist"
    }
    set ports [netlist::ports clock_phases [split [netlist::read_text $netlist] \n] $cell]
    if {![info exists ::env(PDK_ROOT)]} {
        error "clock_phases: PDK_ROOT is not set"
    }

    # one batch run for each corner
    foreach name {runs clock_phase_table.rst} {
        file delete -force [file join $folder $name]
    }
    set runs [dict create]
    foreach corner $char::ci_corners {
        set section [dict get [char::corner $corner] section]
        if {[catch {sizing::model_library $::env(PDK_ROOT) sky130A $section} library]} {
            error [regsub {^sizing: } $library "clock_phases: "]
        }
        dict set runs $corner [dict create folder [file join $folder runs $corner] \
                                   deck [deck $corner $library $netlist $ports]]
    }
    set ::env(NGSPICE_MEAS_PRECISION) 15
    set results [dict create]
    pool::run [netlist::batch_tasks $runs $char::ci_corners] $workers clock_phases::finish_run

    # table in corner order
    set ordered [dict create]
    foreach corner $char::ci_corners {
        dict set ordered $corner [dict get $results $corner]
    }
    netlist::write_lines [file join $folder clock_phase_table.rst] [table_lines "make clock-phases" $ordered]
    dict for {corner edges} $ordered {
        dict for {edge figures} $edges {
            puts [format "%-14s %-7s clkn %7.2f ps  clkp %7.2f ps  gap %+8.2f ps" $corner [edge_name $edge] \
                      [picoseconds [dict get $figures clkn] %.4f] [picoseconds [dict get $figures clkp] %.4f] \
                      [picoseconds [dict get $figures gap] %.4f]]
        }
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {clock_phases::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
