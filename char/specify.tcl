set here [file dirname [file normalize [info script]]]
source [file join $here liberty_read.tcl]

namespace eval specify {
    variable mark "// written by make verilog from char/specify.tcl and the tt Liberty"
}

proc specify::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A delay is the middle entry of its table, a limit the largest, so that a
# simulation checks no less than the tables allow.
proc specify::middle {rows} {
    set row [lindex $rows [expr {[llength $rows] / 2}]]
    return [lindex $row [expr {[llength $row] / 2}]]
}

proc specify::largest {rows} {
    return [tcl::mathfunc::max {*}[concat {*}$rows]]
}

proc specify::table {timing name where} {
    set found [libread::groups [dict get $timing body] $name]
    if {[llength $found] != 1} {
        error "specify: $where has [llength $found] tables $name, not one"
    }
    return [libread::values [lindex $found 0] "$where, $name"]
}

# A value that rounds to zero is written without a sign.
proc specify::time {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        return 0.000
    }
    return $text
}

# One line for each arc and limit of a cell, from its pins' timing groups.
proc specify::lines {cell_group} {
    set name [lindex [dict get $cell_group arguments] 0]
    set lines {}
    set widths {}
    foreach pin [libread::groups [dict get $cell_group body] pin] {
        set pin_name [lindex [dict get $pin arguments] 0]
        foreach timing [libread::groups [dict get $pin body] timing] {
            set where "cell $name, pin $pin_name"
            set related [libread::attribute [dict get $timing body] related_pin $where]
            set type [libread::attribute [dict get $timing body] timing_type $where]
            set where "$where, $type from $related"
            switch -- $type {
                combinational - rising_edge {
                    set rise [middle [table $timing cell_rise $where]]
                    set fall [middle [table $timing cell_fall $where]]
                    lappend lines "($related => $pin_name) = ([time $rise], [time $fall]);"
                }
                clear {
                    set fall [middle [table $timing cell_fall $where]]
                    lappend lines "($related => $pin_name) = [time $fall];"
                }
                setup_rising {
                    dict set limits setup [list $related $pin_name \
                        [largest [concat [table $timing rise_constraint $where] [table $timing fall_constraint $where]]]]
                }
                hold_rising {
                    dict set limits hold [list $related $pin_name \
                        [largest [concat [table $timing rise_constraint $where] [table $timing fall_constraint $where]]]]
                }
                recovery_rising {
                    dict set limits recovery [list $related $pin_name [largest [table $timing rise_constraint $where]]]
                }
                removal_rising {
                    dict set limits removal [list $related $pin_name [largest [table $timing rise_constraint $where]]]
                }
                min_pulse_width {
                    foreach {group edge} {rise_constraint posedge fall_constraint negedge} {
                        if {[llength [libread::groups [dict get $timing body] $group]]} {
                            lappend widths "\$width($edge $pin_name, [time [largest [table $timing $group $where]]]);"
                        }
                    }
                }
                default {
                    error "specify: $where: no Verilog form for timing type $type"
                }
            }
        }
    }
    foreach {first second form} {setup hold setuphold recovery removal recrem} {
        if {![info exists limits] || (![dict exists $limits $first] && ![dict exists $limits $second])} {
            continue
        }
        if {!([dict exists $limits $first] && [dict exists $limits $second])} {
            error "specify: cell $name has $first or $second without the other"
        }
        lassign [dict get $limits $first] clock data first_value
        lassign [dict get $limits $second] - - second_value
        if {$form eq "setuphold"} {
            lappend lines "\$setuphold(posedge $clock, $data, [time $first_value], [time $second_value]);"
        } else {
            lappend lines "\$recrem(posedge $data, posedge $clock, [time $first_value], [time $second_value]);"
        }
    }
    return [concat $lines $widths]
}

# The block goes last in the module, in place of one written before.
proc specify::rewrite {text lines} {
    variable mark
    set text [regsub {\n    // written by make verilog[^\n]*\n    specify\n.*?    endspecify\n} $text "\n"]
    if {![llength $lines]} {
        return $text
    }
    set block [list "    $mark" "    specify"]
    foreach line $lines {
        lappend block "        $line"
    }
    lappend block "    endspecify"
    set count [regsub {\nendmodule\n} $text "\n[join $block \n]\nendmodule\n" text]
    if {$count != 1} {
        error "specify: the model has $count endmodule lines, not one"
    }
    return $text
}

proc specify::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh char/specify.tcl LIBERTY VERILOG OUTDIR"
    }
    lassign $arguments liberty verilog folder
    if {![file readable $liberty]} {
        error "specify: cannot read the Liberty file $liberty"
    }
    set library [libread::parse [read_text $liberty]]
    if {[llength $library] != 1 || [dict get [lindex $library 0] name] ne "library"} {
        error "specify: $liberty holds no single library group"
    }
    set cells [libread::groups [dict get [lindex $library 0] body] cell]
    file mkdir $folder
    set models [lsort [glob -nocomplain -directory $verilog *.v]]
    if {![llength $models]} {
        error "specify: no Verilog models in $verilog"
    }
    foreach model $models {
        set name [file rootname [file tail $model]]
        set found [libread::groups [dict get [lindex $library 0] body] cell $name]
        if {[llength $found] != 1} {
            error "specify: $liberty describes cell $name [llength $found] times, not once"
        }
        set channel [open [file join $folder [file tail $model]] w]
        puts -nonewline $channel [rewrite [read_text $model] [lines [lindex $found 0]]]
        close $channel
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {specify::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
