set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join $here worker.tcl]
source [file join $here liberty_read.tcl]

namespace eval clear {
    variable liberty_folder lib

    # the specification's re-simulation tolerance
    variable share 0.05
    variable floor 2e-12

    # Slot k starts at 0.1 + k h. RN is released, two rising edges load a
    # one into both stages, and RN falls while CLK stays high (slot 4). RN
    # rises again, two more edges load the one, CLK falls, and RN falls
    # with CLK low (slot 11).
    variable slots {
        rn {0 {0 1} {4 0} {5 1} {11 0}}
        clk {0 {1 1} {2 0} {3 1} {6 0} {7 1} {8 0} {9 1} {10 0}}
        d {1}
    }
    variable states {high 4 low 11}
    variable last 12
}

proc clear::setting {name} {
    return [session::signoff_setting clear $name]
}

# liberty

# The clear arc's two tables of one cell, with their indices.
proc clear::arc {path name} {
    if {![file readable $path]} {
        error "clear: no Liberty file $path"
    }
    set library [libread::parse [netlist::read_text $path]]
    set cell [char::cell $name]
    set where "$path, cell $name"
    set cell_group [libread::group [dict get [lindex $library 0] body] cell $name $where]
    set output [dict get $cell output]
    set pin [libread::group [dict get $cell_group body] pin $output $where]
    set found {}
    foreach timing [libread::groups [dict get $pin body] timing] {
        set body [dict get $timing body]
        if {[libread::attribute $body timing_type "$where, pin $output"] eq "clear"
                && [libread::attribute $body related_pin "$where, pin $output"] eq [dict get $cell reset]} {
            lappend found $body
        }
    }
    if {[llength $found] != 1} {
        error "clear: $where has [llength $found] clear arcs from [dict get $cell reset], not one"
    }
    set tables [dict create]
    foreach {figure group} {delay cell_fall transition fall_transition} {
        set table [libread::group [lindex $found 0] $group "" "$where, clear arc"]
        set indices {}
        foreach index {index_1 index_2} {
            set arguments [libread::complex [dict get $table body] $index]
            if {[llength $arguments] != 1} {
                error "clear: $where, clear arc $group has no single $index"
            }
            lappend indices [libread::numbers [lindex $arguments 0] $index "$where, clear arc $group"]
        }
        dict set tables $figure [dict create indices $indices \
                                     rows [libread::values $table "$where, clear arc $group"]]
    }
    return $tables
}

# The entry at one slew (ns) and load (pF), in seconds.
proc clear::entry {table slew load where} {
    lassign [dict get $table indices] slews loads
    set row [position $slews $slew "$where, slew $slew ns"]
    set column [position $loads $load "$where, load $load pF"]
    set rows [dict get $table rows]
    if {[llength $rows] != [llength $slews] || [llength [lindex $rows $row]] != [llength $loads]} {
        error "clear: $where: a table of [llength $rows] rows against [llength $slews] slews and [llength $loads] loads"
    }
    return [expr {[lindex $rows $row $column] * 1e-9}]
}

proc clear::position {values value where} {
    set index 0
    foreach entry $values {
        if {abs($entry - $value) <= 1e-9 * max(1.0, abs($value))} {
            return $index
        }
        incr index
    }
    error "clear: $where is not a point of the table"
}

# run

proc clear::run {name corner slew load} {
    variable slots
    variable states
    variable last
    set cell [char::cell $name]
    set vdd [dict get [char::corner $corner] vdd]
    set ramp [char::ramp $slew]
    set slot [expr {$ramp + [char::settle $corner $load]}]
    set output [dict get $cell output]
    set q [char::net $output]
    set rn [char::net [dict get $cell reset]]
    set commands [list [char::alter_load $output $load]]
    foreach key {rn clk d} pin [list [dict get $cell reset] [dict get $cell clock] [dict get $cell data]] {
        set description [dict get $slots $key]
        lappend commands [char::alter_source $pin [expr {[lindex $description 0] * $vdd}] \
                              [char::slot_ramps $description $slot $ramp $vdd]]
    }
    set stop [expr {0.1 + $last * $slot}]
    lappend commands {*}[char::timing_options $stop]
    set levels {}
    dict for {state index} $states {
        set start [expr {0.1 + $index * $slot}]
        lappend commands \
            {*}[char::measure delay_$state [char::delay_text $rn fall $q fall $vdd $start]] \
            {*}[char::measure transition_$state [char::slew_text $q fall $vdd $start]] \
            {*}[char::measure before_$state [char::level_text $q $start]] \
            {*}[char::measure after_$state [char::level_text $q [expr {$start + $slot}]]]
        lappend levels before_$state 1 after_$state 0
    }
    return [dict create commands $commands levels $levels]
}

# Each state's delay and transition in seconds, once Q was at 1 before
# each clear and at 0 after it.
proc clear::read_run {lines run vdd where} {
    variable states
    set names [list {*}[dict keys [dict get $run levels]]]
    foreach state [dict keys $states] {
        lappend names delay_$state transition_$state
    }
    set values [char::read_values $lines $names $where]
    dict for {level expected} [dict get $run levels] {
        char::check_level [dict get $values $level] $expected $vdd "Q [string map {_ " the clear, CLK "} $level]" $where
    }
    set result [dict create]
    foreach state [dict keys $states] {
        dict set result $state [dict create delay [dict get $values delay_$state] \
                                    transition [dict get $values transition_$state]]
    }
    return $result
}

# figures

# The arc stands for its slowest side state, taken for each figure.
proc clear::slowest {result figure} {
    return [tcl::mathfunc::max {*}[lmap state [dict keys $result] {dict get $result $state $figure}]]
}

# The table's distance from the simulation as a share of the tolerance,
# 5 % of the simulated value or 2 ps, whichever is larger.
proc clear::error_share {simulated table} {
    variable share
    variable floor
    foreach value [list $simulated $table] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "clear: '$value' is no delay or transition"
        }
    }
    return [expr {abs($table - $simulated) / max($share * $simulated, $floor)}]
}

proc clear::figure_lines {result tables} {
    set lines {}
    foreach figure {delay transition} {
        dict for {state values} $result {
            lappend lines [format "%s_%s = %.6g" $figure $state [expr {[dict get $values $figure] * 1e12}]]
        }
        set table [dict get $tables $figure]
        lappend lines [format "%s_table = %.6g" $figure [expr {$table * 1e12}]] \
            [format "%s_error = %.6g" $figure [error_share [slowest $result $figure] $table]]
    }
    return $lines
}

# The clear arc of one cell at the tables' last slew and first load, where
# the slave's pull on Q matters most, in both CLK states, against the
# committed Liberty of the corner.
proc clear::main {arguments} {
    variable liberty_folder
    if {[llength $arguments] != 1} {
        error "usage: tclsh char/clear_bench.tcl CELL"
    }
    set name [lindex $arguments 0]
    if {![char::has_reset $name]} {
        error "clear: $name has no reset"
    }
    set corner [session::signoff_corner clear]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set folder [file normalize [setting SIGNOFF_DIR]]
    set vdd [dict get [char::corner $corner] vdd]
    if {![file readable $netlist]} {
        error "clear: no netlist of $name at $netlist"
    }

    # committed tables
    set slew [lindex $char::slews end]
    set load [lindex $char::loads 0]
    set path [file join $liberty_folder sitesync__$corner.lib]
    set arc [arc $path $name]
    set where "$path, cell $name, clear arc at slew $slew ns, load $load pF"
    set tables [dict create]
    foreach figure {delay transition} {
        dict set tables $figure [entry [dict get $arc $figure] $slew $load $where]
    }

    # run
    worker::start $folder
    set ports [netlist::ports clear [split [netlist::read_text $netlist] \n] $name]
    worker::load [dict create corner $corner cell $name models [list ".include $header"] \
                      netlist $netlist ports $ports]
    set run [run $name $corner $slew $load]
    set where "cell $name, corner $corner, clear, slew $slew ns, load $load pF"
    set result [read_run [worker::simulate [dict get $run commands] $where] $run $vdd $where]
    session::close $worker::channel
    puts [join [figure_lines $result $tables] \n]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {clear::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
