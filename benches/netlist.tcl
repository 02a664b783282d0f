namespace eval netlist {}

proc netlist::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ngspice ignores OMP_NUM_THREADS, so each session folder says it here
proc netlist::spiceinit {folder} {
    write_lines [file join $folder .spiceinit] {
        "set ngbehavior=hsa"
        "set ng_nomodcheck"
        "set num_threads=1"
        "set numdgt=15"
    }
}

# one pool task for each run, a batch ngspice on the run's deck in its folder
proc netlist::batch_tasks {runs order} {
    set tasks [dict create]
    foreach run $order {
        set folder [dict get $runs $run folder]
        file mkdir $folder
        write_lines [file join $folder deck.cir] [dict get $runs $run deck]
        spiceinit $folder
        dict set tasks $run [dict create folder $folder command {ngspice -b deck.cir}]
    }
    return $tasks
}

proc netlist::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc netlist::ports {bench lines cell} {
    set found {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]
                && $name eq $cell} {
            lappend found [regexp -all -inline {\S+} $ports]
        }
    }
    if {[llength $found] != 1} {
        error "$bench: the netlist defines $cell [llength $found] times, not once"
    }
    return [lindex $found 0]
}

proc netlist::instance_line {bench cell ports nets {name Xcell}} {
    set line $name
    foreach port $ports {
        if {![dict exists $nets $port]} {
            error "$bench: no net given for port $port of $cell"
        }
        append line " [dict get $nets $port]"
    }
    foreach port [dict keys $nets] {
        if {$port ni $ports} {
            error "$bench: $cell has no port $port"
        }
    }
    return "$line $cell"
}

proc netlist::check_log {bench text status where} {
    if {[string trim $text] eq ""} {
        error "$bench: $where: ngspice printed nothing"
    }
    set lines [split $text \n]
    if {[lsearch -glob $lines "*could not find a valid modelname*"] >= 0} {
        error "$bench: $where: no model bin for a device"
    }
    set failed [lsearch -regexp $lines {^\s*Error|aborted}]
    if {$failed >= 0} {
        error "$bench: $where: ngspice failed: [string trim [lindex $lines $failed]]"
    }
    if {$status != 0} {
        error "$bench: $where: ngspice exited with status $status"
    }
}
