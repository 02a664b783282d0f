set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join $here growth.tcl]
source [file join $here meta.tcl]

namespace eval bench {
    variable kit sky130_fd_sc_hd__dfrtp_1
    variable config signoff/sitesync.toml
    variable shared build/metastability/metastability.tcl
    variable cache_folder build/meta_kit
    variable costs_folder build/bench_costs
    variable sources {char/meta.tcl char/growth.tcl char/fit_tau.py char/meta_bench.tcl char/session.tcl char/worker.tcl}

    # A bench that finds another holding the kit flop's lock waits for it
    # this many times, a second each.
    variable lock_polls 900
}

proc bench::setting {name} {
    return [session::signoff_setting meta $name]
}

# The capturing side of the rising edge of one cell, bisected, swept and
# fitted in its own worker folder.
proc bench::measure {corner header cell netlist folder} {
    if {![file readable $netlist]} {
        error "meta: no netlist of $cell at $netlist"
    }
    set ports [netlist::ports meta [split [netlist::read_text $netlist] \n] $cell]
    set job [dict create corner $corner cell $cell netlist $netlist ports $ports \
                 models [list ".include $header"] run meta_side deck edge edge rise side early moves data \
                 deltas [meta::sweep] cost 1 key $cell]
    lassign [char::run_workers [list [list $job]] [file join $folder runs $cell]] results runs
    set result [dict get $results $cell]
    set path [file join $folder ${cell}_rise.txt]
    netlist::write_lines $path [meta::sweep_lines $cell $corner rise [dict create early $result]]
    set fit [meta::fit [list $path] early]
    meta::growth_check $fit rise early $result "cell $cell, corner $corner, rise edge, early side"
    dict set fit lead_rise_early [dict get $result balance]
    return [list $fit $runs]
}

# What the kit flop's figures depend on: the corner's header, its netlist
# and the bench's own code.
proc bench::cache_key {header netlist} {
    variable sources
    set key [list [netlist::read_text $header] [netlist::read_text $netlist]]
    foreach source $sources {
        lappend key [netlist::read_text $source]
    }
    return $key
}

# The kit flop is measured once per corner for every bench: the first
# bench to take the corner's lock measures it, and the others read its
# figures, which stand only while the netlist, header and code are those
# they were measured with.
proc bench::kit_figures {corner header netlist folder} {
    variable cache_folder
    variable lock_polls
    variable kit
    set key [cache_key $header $netlist]
    file mkdir $cache_folder
    set cache [file join $cache_folder $corner.tcl]
    set lock [file join $cache_folder $corner.lock]
    for {set poll 0} {$poll <= $lock_polls} {incr poll} {
        if {[file exists $cache]} {
            set stored [netlist::read_text $cache]
            if {[dict get $stored key] eq $key} {
                return [list [dict get $stored figures] 0]
            }
        }
        if {![catch {open $lock {WRONLY CREAT EXCL}} channel]} {
            close $channel
            try {
                lassign [measure $corner $header $kit $netlist $folder] figures runs
                netlist::write_lines $cache.part [list [dict create key $key figures $figures]]
                file rename -force $cache.part $cache
            } finally {
                file delete $lock
            }
            return [list $figures $runs]
        }
        after 1000
    }
    error "meta: the kit flop's lock $lock stayed taken through $lock_polls polls"
}

# The first stage's shared figure of the same edge and side, from the
# variant that make metastability measured.
proc bench::shared_figures {corner name} {
    variable shared
    if {![file readable $shared]} {
        error "meta: no shared first-stage figures at $shared; make metastability writes them"
    }
    set variant [dict get [char::cell $name] variant]
    set figures [netlist::read_text $shared]
    if {![dict exists $figures $corner $variant]} {
        error "meta: $shared holds no figures of $variant at $corner"
    }
    set fit [dict get $figures $corner $variant]
    foreach figure {tau_rise_early window_rise_early} {
        if {![dict exists $fit $figure]} {
            error "meta: $shared gives $variant no $figure at $corner"
        }
    }
    return [dict create tau [dict get $fit tau_rise_early] window [dict get $fit window_rise_early]]
}

# The specification's rows judge the capturing side of the rising data
# edge, on the cell as signoff extracted it and on the kit flop extracted
# beside it.
proc bench::main {arguments} {
    variable kit
    variable config
    if {[llength $arguments] != 1} {
        error "usage: tclsh char/meta_bench.tcl CELL"
    }
    set name [lindex $arguments 0]
    set corner [session::signoff_corner meta]
    set header [setting SIGNOFF_HEADER]
    set folder [file normalize [setting SIGNOFF_DIR]]
    set shared [shared_figures $corner $name]

    # netlists
    set kit_folder [file join $folder kit]
    if {[catch {exec signoff extract $config $kit --to $kit_folder --out [file join $folder extract] 2>@1} message]} {
        error "meta: signoff extract of $kit failed: $message"
    }

    # runs
    set start [clock milliseconds]
    lassign [measure $corner $header $name [setting SIGNOFF_NETLIST] $folder] cell_figures runs
    set middle [clock milliseconds]
    lassign [kit_figures $corner $header [file join $kit_folder $kit.spice] $folder] kit_figures kit_runs
    set figures [dict create $name $cell_figures $kit $kit_figures]
    puts [join [figure_lines $name $figures $shared] \n]
    puts "meta: [expr {$runs + $kit_runs}] transients"

    # costs for the budget projection
    variable costs_folder
    file mkdir $costs_folder
    netlist::write_lines [file join $costs_folder ${name}_$corner.tcl] \
        [list [cost_records $name $runs [expr {$middle - $start}] $kit_runs [expr {[clock milliseconds] - $middle}]]]
}

# A bench that read the kit flop's stored figures spent its time waiting
# for the lock, not simulating, so the kit flop costs it nothing.
proc bench::cost_records {name runs milliseconds kit_runs kit_milliseconds} {
    variable kit
    return [list [list $name spec $runs $milliseconds] \
                [list $kit spec $kit_runs [expr {$kit_runs ? $kit_milliseconds : 0}]]]
}

# tau and the window of the cell and the kit flop in ps, the cell's tau over
# the kit flop's, and each over the shared first stage's. The normal delay
# and the balance lead of both are reported beside them, since a window
# means something only with its delay.
proc bench::figure_lines {name figures shared} {
    variable kit
    set lines {}
    foreach figure {tau window} {
        set value [figure $figures $name $figure]
        set reference [figure $figures $kit $figure]
        lappend lines [format "%s = %.6g" $figure [expr {$value * 1e12}]] \
            [format "%s_kit = %.6g" $figure [expr {$reference * 1e12}]]
        if {$figure eq "tau"} {
            lappend lines [format "%s_ratio = %.6g" $figure [expr {$value / $reference}]]
        }
        lappend lines [format "%s_shared = %.6g" $figure [expr {$value / [dict get $shared $figure]}]]
    }
    foreach figure {delay lead} field {normal_rise_early lead_rise_early} {
        lappend lines [format "%s = %.6g" $figure [expr {[figure $figures $name $field] * 1e12}]] \
            [format "%s_kit = %.6g" $figure [expr {[figure $figures $kit $field] * 1e12}]]
    }
    return $lines
}

proc bench::figure {figures cell name} {
    if {![dict exists $figures $cell $name]} {
        error "meta: the figures of $cell give no $name"
    }
    set value [dict get $figures $cell $name]
    if {![string is double -strict $value]} {
        error "meta: the figures of $cell give $name as '$value', not a number"
    }
    return $value
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {bench::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
