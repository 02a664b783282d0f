namespace eval stage {
    variable output_tie 1e6

    # Each first-stage variant is cut from the extracted netlist of one cell
    # that carries it, and serves every cell of that variant.
    variable variants {
        SI_STAGE_R {reference SI_SYNC2R_X1 reset RN}
        SI_STAGE {reference SI_SYNC2_X1 reset ""}
    }
}

proc stage::variant {name} {
    variable variants
    if {![dict exists $variants $name]} {
        error "stage: no first-stage variant $name"
    }
    return [dict get $variants $name]
}

# Nets of the second and later stages, and the cell's output, which the
# output inverter drives from the last stage.
proc stage::later {net output} {
    return [expr {$net eq $output || [regexp {^x[2-9]_} $net] || [regexp {^(m|q)[2-9]b?$} $net]}]
}

proc stage::rail {bulk where} {
    switch -- $bulk {
        VPB { return VPWR }
        VNB { return VGND }
    }
    error "stage: $where: a device on the bulk '$bulk'"
}

# The later stages leave only their input load: a device whose gate is a
# later net goes, a device gated from the first stage or the clocks stays
# as a gate load with its channel tied to its own rail, and a capacitor to
# a later net goes to ground. The output stays a port, tied down so that
# the operating point is defined.
proc stage::cut {text cell name output} {
    variable output_tie
    set lines {}
    set inside 0
    set found 0
    set kept 0
    set loads 0
    set dropped 0
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $trimmed -> subckt ports]} {
            if {$subckt ne $cell} {
                error "stage: the netlist of $cell defines the subcircuit $subckt"
            }
            if {$output ni [regexp -all -inline {\S+} $ports]} {
                error "stage: $cell has no output port $output"
            }
            set inside 1
            incr found
            lappend lines ".subckt $name $ports"
            continue
        }
        if {[regexp -nocase {^\.ends} $trimmed]} {
            if {!$inside} {
                error "stage: the netlist of $cell ends a subcircuit it never began"
            }
            lappend lines "Rtie_$output $output VGND $output_tie" ".ends $name"
            set inside 0
            continue
        }
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            lappend lines $line
            continue
        }
        if {!$inside} {
            error "stage: the netlist of $cell has '$trimmed' outside its subcircuit"
        }
        set fields [regexp -all -inline {\S+} $trimmed]
        switch -regexp -- [string index $trimmed 0] {
            {[Xx]} {
                lassign $fields element drain gate source bulk
                if {[llength $fields] < 6} {
                    error "stage: cannot read the device line '$trimmed' of $cell"
                }
                if {[later $gate $output]} {
                    incr dropped
                    continue
                }
                set rail [rail $bulk "$cell, device $element"]
                set load 0
                foreach index {1 3} {
                    if {[later [lindex $fields $index] $output]} {
                        lset fields $index $rail
                        set load 1
                    }
                }
                incr [expr {$load ? "loads" : "kept"}]
                lappend lines [join $fields]
            }
            {[Cc]} {
                if {[llength $fields] != 4} {
                    error "stage: cannot read the capacitor line '$trimmed' of $cell"
                }
                foreach index {1 2} {
                    if {[later [lindex $fields $index] $output]} {
                        lset fields $index VGND
                    }
                }
                if {[lindex $fields 1] ne [lindex $fields 2]} {
                    lappend lines [join $fields]
                }
            }
            default {
                error "stage: the netlist of $cell has an element the cut does not know: '$trimmed'"
            }
        }
    }
    if {$found != 1 || $inside} {
        error "stage: the netlist of $cell holds $found complete subcircuits, not one"
    }
    if {!$kept || !$dropped} {
        error "stage: the cut of $cell keeps $kept devices and drops $dropped, so it found no stage boundary"
    }
    return [dict create lines $lines kept $kept loads $loads dropped $dropped]
}

# The variant's netlist, written beside the run, from its reference cell's.
proc stage::write {name netlist_folder folder output} {
    set reference [dict get [variant $name] reference]
    set path [file join $netlist_folder $reference.spice]
    if {![file readable $path]} {
        error "stage: variant $name: no extracted netlist of $reference at $path"
    }
    set result [cut [netlist::read_text $path] $reference $name $output]
    set written [file join $folder $name.spice]
    file mkdir $folder
    netlist::write_lines $written [dict get $result lines]
    return $written
}
