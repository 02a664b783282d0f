set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here sizing_pick.tcl]
source [file join $here netlist.tcl]
source [file join $root char liberty_read.tcl]

namespace eval energy {
    variable cell SI_SYNC2R_X1
    variable kit sky130_fd_sc_hd__dfrtp_1
    variable kit_count 2
    variable clock CLK
    variable data D
    variable slew 40e-12
    variable command "make clock-energy"

    # The kit has no ss corner at 125 C; its hottest ss corner at 1.60 V
    # stands in for ss_125C_1v60.
    variable corners {
        tt_025C_1v80 tt_025C_1v80
        ss_125C_1v60 ss_100C_1v60
    }
    variable time_units {1ps 1e-12 10ps 1e-11 100ps 1e-10 1ns 1e-9}
    variable voltage_units {1mV 1e-3 10mV 1e-2 100mV 1e-1 1V 1.0}
    variable capacitance_units {ff 1e-15 pf 1e-12}
}

# The library header and one cell's group, cut from the text so that a
# kit file of several megabytes is never parsed whole.
proc energy::cell_text {path name} {
    if {![file readable $path]} {
        error "energy: no Liberty file at $path"
    }
    set text [netlist::read_text $path]
    regsub -all {/\*.*?\*/} $text " " text
    set open [string first "\{" $text]
    if {$open < 0 || ![regexp -indices -start $open {\mcell\s*\(} $text first]} {
        error "energy: [file tail $path] holds no cell"
    }
    set header [string range $text [expr {$open + 1}] [expr {[lindex $first 0] - 1}]]
    set pattern [format {\mcell\s*\(\s*"?%s"?\s*\)\s*\{} $name]
    if {![regexp -indices $pattern $text found]} {
        error "energy: [file tail $path] holds no cell $name"
    }
    set start [lindex $found 0]
    set end [group_end $text [lindex $found 1] "cell $name in [file tail $path]"]
    return [list $header [string range $text $start $end]]
}

# the index of the brace that closes the group opened at open
proc energy::group_end {text open where} {
    set depth 0
    set index $open
    while {[regexp -indices -start $index {[{}"]} $text mark]} {
        set index [lindex $mark 0]
        switch -- [string index $text $index] {
            "\"" {
                set index [string first "\"" $text [expr {$index + 1}]]
                if {$index < 0} {
                    error "energy: $where: a string that never ends"
                }
            }
            "\{" {
                incr depth
            }
            "\}" {
                if {[incr depth -1] == 0} {
                    return $index
                }
            }
        }
        incr index
    }
    error "energy: $where: the group never closes"
}

proc energy::unit {table text what where} {
    if {![dict exists $table $text]} {
        error "energy: $where: $what '$text' is none of [join [dict keys $table] {, }]"
    }
    return [dict get $table $text]
}

# Liberty gives internal energy in the capacitive load unit times the
# square of the voltage unit, as OpenSTA reads it.
proc energy::units {header where} {
    variable time_units
    variable voltage_units
    variable capacitance_units
    set statements [libread::parse $header]
    set time [unit $time_units [libread::attribute $statements time_unit $where] "time unit" $where]
    set volt [unit $voltage_units [libread::attribute $statements voltage_unit $where] "voltage unit" $where]
    set loads {}
    foreach statement $statements {
        if {[dict get $statement kind] eq "complex" && [dict get $statement name] eq "capacitive_load_unit"} {
            lappend loads [dict get $statement arguments]
        }
    }
    if {[llength $loads] != 1 || [llength [lindex $loads 0]] != 2} {
        error "energy: $where has no single capacitive_load_unit of a value and a unit"
    }
    lassign [lindex $loads 0] scale name
    if {![string is double -strict $scale] || $scale <= 0} {
        error "energy: $where: capacitive_load_unit '$scale' is not a positive number"
    }
    set farad [expr {$scale * [unit $capacitance_units [string tolower $name] "capacitive load unit" $where]}]
    return [dict create time $time energy [expr {$farad * $volt * $volt}] templates [templates $statements]]
}

proc energy::templates {statements} {
    set templates [dict create]
    foreach template [libread::groups $statements power_lut_template] {
        dict set templates [lindex [dict get $template arguments] 0] [dict get $template body]
    }
    return $templates
}

proc energy::attributes {statements name} {
    set values {}
    foreach statement $statements {
        if {[dict get $statement kind] eq "attribute" && [dict get $statement name] eq $name} {
            lappend values [dict get $statement value]
        }
    }
    return $values
}

# A table of one variable, the input slew, with its index from the table or
# else from its template.
proc energy::table {group templates where} {
    set name [lindex [dict get $group arguments] 0]
    if {![dict exists $templates $name]} {
        error "energy: $where names no power_lut_template '$name'"
    }
    set template [dict get $templates $name]
    if {[attributes $template variable_1] ne "input_transition_time" || [llength [attributes $template variable_2]]} {
        error "energy: $where: template $name is not a table of the input transition time alone"
    }
    set body [dict get $group body]
    set index [libread::complex $body index_1]
    if {$index eq ""} {
        set index [libread::complex $template index_1]
    }
    if {[llength $index] != 1} {
        error "energy: $where has no single index_1"
    }
    set index [libread::numbers [lindex $index 0] index $where]
    set rows [libread::values $group $where]
    if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength $index]} {
        error "energy: $where has [llength [lindex $rows 0]] values in [llength $rows] rows for an index of [llength $index]"
    }
    return [list $index [lindex $rows 0]]
}

# Linear in the slew between the two index points around it, and exact on
# an index point. The slew comes from a unit conversion, so it meets an
# index point to within a part in 1e9. A slew outside the index fails.
proc energy::interpolate {index values point where} {
    foreach at $index value $values {
        if {abs($point - $at) <= 1e-9 * abs($at)} {
            return $value
        }
    }
    for {set position 0} {$position < [llength $index] - 1} {incr position} {
        set low [lindex $index $position]
        set high [lindex $index $position+1]
        if {$high <= $low} {
            error "energy: $where: the index does not rise at $high"
        }
        if {$point > $low && $point < $high} {
            set fraction [expr {($point - $low) / ($high - $low)}]
            set first [lindex $values $position]
            return [expr {$first + $fraction * ([lindex $values $position+1] - $first)}]
        }
    }
    error "energy: $where: the slew $point lies outside the index [lindex $index 0] to [lindex $index end]"
}

# Without a when, the clock pin's one group holds for every state. With
# when conditions, the groups of D held low and high are taken and their
# mean given; any other condition fails.
proc energy::clock_groups {pin where} {
    variable data
    set groups [libread::groups [dict get $pin body] internal_power]
    if {![llength $groups]} {
        error "energy: $where has no internal_power group"
    }
    set conditions [dict create]
    foreach group $groups {
        set when [attributes [dict get $group body] when]
        set condition [string map {" " ""} [lindex $when 0]]
        if {[llength $when] > 1 || [dict exists $conditions $condition]} {
            error "energy: $where has more than one internal_power group for the condition '$condition'"
        }
        dict set conditions $condition $group
    }
    if {[dict size $conditions] == 1 && [dict exists $conditions ""]} {
        return [list [dict get $conditions ""]]
    }
    if {[lsort [dict keys $conditions]] ne [lsort [list $data "!$data"]]} {
        error "energy: $where: internal_power conditions '[join [dict keys $conditions] {', '}]' are not D held low and high"
    }
    return [list [dict get $conditions "!$data"] [dict get $conditions $data]]
}

# The clock pin's rise and fall energy in joules at the slew, and the
# conditions of the groups they come from.
proc energy::clock_energy {path name} {
    variable clock
    variable slew
    lassign [cell_text $path $name] header text
    set file [file tail $path]
    set units [units $header $file]
    set cell [libread::group [libread::parse $text] cell $name $file]
    set pin [libread::group [dict get $cell body] pin $clock "cell $name in $file"]
    set where "pin $clock of $name in $file"
    set groups [clock_groups $pin $where]
    set point [expr {$slew / [dict get $units time]}]
    set result [dict create conditions {}]
    foreach edge {rise fall} {
        set energies {}
        foreach group $groups {
            set table [libread::group [dict get $group body] ${edge}_power "" $where]
            lassign [table $table [dict get $units templates] "$where, ${edge}_power"] index values
            lappend energies [interpolate $index $values $point "$where, ${edge}_power"]
        }
        set mean [expr {[tcl::mathop::+ {*}$energies] / [llength $energies]}]
        dict set result $edge [expr {$mean * [dict get $units energy]}]
    }
    foreach group $groups {
        set when [attributes [dict get $group body] when]
        dict lappend result conditions [expr {[llength $when] ? [lindex $when 0] : "none"}]
    }
    return $result
}

proc energy::femtojoules {joules} {
    return [format %.1f [expr {$joules * 1e15}]]
}

# A row per corner, and the when conditions of the groups each figure
# comes from.
proc energy::rows {library_folder kit_folder} {
    variable corners
    variable cell
    variable kit
    variable kit_count
    set rows {}
    set conditions {}
    dict for {corner kit_corner} $corners {
        set ours [clock_energy [file join $library_folder sitesync__$corner.lib] $cell]
        set theirs [clock_energy [file join $kit_folder sky130_fd_sc_hd__$kit_corner.lib] $kit]
        lappend conditions [list $cell $corner [dict get $ours conditions]] \
            [list $kit $kit_corner [dict get $theirs conditions]]
        set cycle [expr {[dict get $ours rise] + [dict get $ours fall]}]
        set kit_cycle [expr {$kit_count * ([dict get $theirs rise] + [dict get $theirs fall])}]
        lappend rows [list $corner $kit_corner [femtojoules [dict get $ours rise]] [femtojoules [dict get $ours fall]] \
                          [femtojoules $cycle] [femtojoules [dict get $theirs rise]] [femtojoules [dict get $theirs fall]] \
                          [femtojoules $kit_cycle] [format %.2f [expr {$cycle / $kit_cycle}]]]
    }
    return [list $rows $conditions]
}

proc energy::table_lines {rows} {
    variable command
    variable kit_count
    variable slew
    set header [list Corner {Kit corner} {SI_SYNC2R_X1 rise} {SI_SYNC2R_X1 fall} {SI_SYNC2R_X1 per cycle} \
                    {dfrtp_1 rise} {dfrtp_1 fall} "$kit_count dfrtp_1 per cycle" {SI_SYNC2R_X1 over kit}]
    set title [format "CLK internal energy with D held, at an input slew of %g ps, in fJ" [expr {$slew * 1e12}]]
    return [concat [list ".. Generated by $command from benches/clock_energy.tcl. Do not edit." ""] \
                [sizing::table_block $title $header $rows]]
}

proc energy::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh benches/clock_energy.tcl LIBERTY_FOLDER KIT_LIBERTY_FOLDER OUTDIR"
    }
    lassign $arguments library_folder kit_folder folder
    lassign [rows $library_folder $kit_folder] rows conditions
    set lines [table_lines $rows]
    file mkdir $folder
    set path [file join $folder clock_energy_table.rst]
    netlist::write_lines $path $lines
    puts [join [lrange $lines 2 end] \n]
    foreach item $conditions {
        lassign $item name corner when
        if {$when eq "none"} {
            puts "clock energy: $name at $corner, one CLK internal_power group without a when"
        } else {
            puts "clock energy: $name at $corner, the mean of the CLK internal_power groups when [join $when { and }]"
        }
    }
    puts "clock energy: $path"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {energy::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
