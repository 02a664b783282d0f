package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tclsh [info nameofexecutable]
source [file join $root char pool.tcl]
source [file join $root char char.tcl]

# Test runs share the working folder, so each takes a folder of its own.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sitesync_pool_[pid]]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a fresh folder for each task key
proc task_folder {case key} {
    set folder [file join $::scratch $case $key]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc shell_tasks {case commands} {
    set tasks [dict create]
    dict for {key command} $commands {
        dict set tasks $key [dict create folder [task_folder $case $key] command [list sh -c $command]]
    }
    return $tasks
}

proc alive {process} {
    return [expr {![catch {exec kill -0 $process}]}]
}

# A sleeper writes its process id into its folder and waits 30 s, far
# longer than any test should take.
write_file [file join $scratch sleeper.tcl] {
    set channel [open pid w]
    puts $channel [pid]
    close $channel
    after 30000
}

proc sleeper_tasks {case keys} {
    set tasks [dict create]
    foreach key $keys {
        dict set tasks $key [dict create folder [task_folder $case $key] \
                                 command [list $::tclsh [file join $::scratch sleeper.tcl]]]
    }
    return $tasks
}

# process ids the sleepers wrote, once each has written its own
proc sleeper_ids {case keys} {
    set ids {}
    foreach key $keys {
        set path [file join $::scratch $case $key pid]
        for {set wait 0} {![file exists $path] && $wait < 100} {incr wait} {
            after 50
        }
        lappend ids [string trim [netlist::read_text $path]]
    }
    return $ids
}

# counts and limits

test pool-empty {an empty task list returns at once without calling finish} -body {
    pool::run {} 3 [list error "finish called"]
} -result {}

test pool-workers {a worker count that is not a whole number above zero fails} -body {
    list [catch {pool::run {} 0} first] $first [catch {pool::run {} 1.5} second] $second
} -result {1 {pool: cannot run with '0' workers} 1 {pool: cannot run with '1.5' workers}}

# Each child prints when it starts and ends; the most spans that overlap is
# the most children that ran at once.
test pool-limit {no more children run at once than the worker count} -body {
    write_file [file join $scratch span.tcl] {
        puts "start [clock microseconds]"
        after 200
        puts "end [clock microseconds]"
    }
    set tasks [dict create]
    foreach key {a b c d e f g} {
        dict set tasks $key [dict create folder [task_folder limit $key] \
                                 command [list $tclsh [file join $scratch span.tcl]]]
    }
    set events {}
    dict for {key result} [pool::run $tasks 3] {
        lassign [split [string trim [dict get $result output]] \n] start end
        lappend events [list [lindex $start 1] 1] [list [lindex $end 1] -1]
    }
    set running 0
    set most 0
    foreach event [lsort -integer -index 0 $events] {
        incr running [lindex $event 1]
        set most [expr {max($most, $running)}]
    }
    list [llength $events] $most
} -result {14 3}

# output and status

test pool-output {output with standard error and the status are kept per task} -body {
    set tasks [shell_tasks output {
        first {echo one; echo two >&2}
        second {echo three >&2; echo four}
    }]
    set results [pool::run $tasks 2]
    lmap key {first second} {list $key [dict get $results $key output] [dict get $results $key status]}
} -result {{first {one
two
} 0} {second {three
four
} 0}}

test pool-folder {each command runs in its task's folder and the caller's stays} -body {
    set before [pwd]
    set results [pool::run [shell_tasks folder {here pwd}] 1]
    list [string trim [dict get $results here output]] [expr {[pwd] eq $before}]
} -result [list [file join $scratch folder here] 1]

test pool-finish {finish sees each task's output and status before a failed status raises} -body {
    set seen {}
    set code [catch {pool::run [shell_tasks finish {good {echo fine} bad {echo broken; exit 4}}] 1 \
                         [list apply {{key output status} {lappend ::seen [list $key [string trim $output] $status]}}]} \
                  message options]
    list $code $message [dict get $options -errorcode] $seen
} -result {1 {pool: task bad: exited with status 4: broken} {POOL STATUS bad 4} {{good fine 0} {bad broken 4}}}

# failures

test pool-fail {a failing child stops the others, leaves the waiting unstarted and is named} -body {
    set sleepers {slow1 slow2}
    set tasks [dict merge [sleeper_tasks fail $sleepers] \
                   [shell_tasks fail {broken {sleep 0.5; echo "no model"; exit 3}}] \
                   [sleeper_tasks fail {later}]]
    set started [clock milliseconds]
    set code [catch {pool::run $tasks 3} message options]
    set ids [sleeper_ids fail $sleepers]
    list $code $message [dict get $options -errorcode] [expr {[clock milliseconds] - $started < 10000}] \
        [lmap id $ids {alive $id}] [file exists [file join $scratch fail later pid]]
} -result {1 {pool: task broken: exited with status 3: no model} {POOL STATUS broken 3} 1 {0 0} 0}

test pool-finish-error {an error from finish stops the others and keeps its message} -body {
    set tasks [dict merge [sleeper_tasks finish_error {slow}] [shell_tasks finish_error {judged {echo done}}]]
    set code [catch {pool::run $tasks 2 [list apply {{key output status} {
        if {$key eq "judged"} {
            after 500
            error "bench: run $key: no measurement"
        }
    }}]} message options]
    list $code $message [string match "*(finishing pool task \"judged\")*" [dict get $options -errorinfo]] \
        [lmap id [sleeper_ids finish_error {slow}] {alive $id}]
} -result {1 {bench: run judged: no measurement} 1 0}

# The lost program starts once the pause ends, by when the sleeper has
# written its process id.
test pool-start {a program that cannot start fails and stops the others} -body {
    set tasks [dict merge [sleeper_tasks start {slow}] [shell_tasks start {pause {sleep 0.5}}] \
                   [dict create lost [dict create folder [task_folder start lost] \
                                          command {sitesync_no_such_program -b deck.cir}]]]
    set code [catch {pool::run $tasks 2} message options]
    list $code $message [dict get $options -errorcode] [lmap id [sleeper_ids start {slow}] {alive $id}]
} -result [list 1 "pool: task lost: cannot start 'sitesync_no_such_program' in [file join $scratch start lost]: couldn't execute \"sitesync_no_such_program\": no such file or directory" {POOL START lost} 0]

test pool-start-folder {a task whose folder is missing fails} -body {
    set folder [file join $scratch start none]
    pool::run [dict create lost [dict create folder $folder command {sh -c true}]] 1
} -returnCodes error -match glob -result "pool: task lost: cannot start 'sh' in [file join $scratch start none]: couldn't change working directory*"

# chains

# Each chain counts to three, one command a step, and finish gives the next
# step from the output of the last. With one worker a chain keeps its slot
# until it ends.
test pool-chain {finish starts each task's next command until it returns nothing} -body {
    set steps {}
    set results [pool::run [shell_tasks chain {a {echo 1} b {echo 1}}] 1 [list apply {{key output status} {
        set count [string trim $output]
        lappend ::steps $key$count
        if {$count < 3} {
            pool::follow $key [list sh -c "echo [expr {$count + 1}]"]
        }
    }}]]
    list $steps [lmap key {a b} {string trim [dict get $results $key output]}]
} -result {{a1 a2 a3 b1 b2 b3} {3 3}}

test pool-follow-outside {a next command given outside finish fails} -body {
    pool::follow a {sh -c true}
} -returnCodes error -result {pool: task a is not being finished, so it cannot take a next command}

test pool-follow-other {finish cannot give another task a next command} -body {
    pool::run [shell_tasks follow_other {a {echo 1} b {echo 1}}] 1 [list apply {{key output status} {
        if {$key eq "a"} {
            pool::follow b {sh -c true}
        }
    }}]
} -returnCodes error -result {pool: task b is not being finished, so it cannot take a next command}

test pool-chain-fail {a failing command within a chain is named by its task} -body {
    pool::run [shell_tasks chain_fail {a {echo 1}}] 2 [list apply {{key output status} {
        if {$status == 0} {
            pool::follow $key {sh -c {echo "step two failed"; exit 2}}
        }
    }}]
} -returnCodes error -result {pool: task a: exited with status 2: step two failed}

# the characteriser's workers

# The stand-in takes the worker's arguments and writes each job's key and
# value as its result, with one run and 5 ms for each. A job with fail prints it and
# exits 1, and a job with silent exits without results.
set stand_in [file join $scratch stand_in]
file mkdir $stand_in
write_file [file join $stand_in worker.tcl] {
    lassign $argv folder jobs_file results_file
    set channel [open $jobs_file]
    set jobs [read $channel]
    close $channel
    set results {}
    set times {}
    set costs {}
    foreach job $jobs {
        if {[dict exists $job fail]} {
            puts stderr [dict get $job fail]
            exit 1
        }
        if {[dict exists $job silent]} {
            exit 0
        }
        lappend results [list [dict get $job key] [dict get $job value]]
        lappend times [list [dict get $job run] 5]
        lappend costs [list [lindex [dict get $job key] 1] [dict get $job run] 1 5]
    }
    set channel [open $results_file w]
    puts $channel [list runs [llength $jobs] results $results times $times costs $costs]
    close $channel
}

proc stand_in_workers {lists} {
    set saved $::here
    set ::here $::stand_in
    set folder [file join $::scratch workers]
    file delete -force $folder
    try {
        return [char::run_workers $lists $folder]
    } finally {
        set ::here $saved
    }
}

test pool-workers-results {results, runs, times and costs come back in worker order} -body {
    stand_in_workers {
        {{key {tt SI_INV_X1 table} value 1 run table} {key {tt SI_BUF_X2 table} value 2 run table}}
        {{key {tt SI_TIEHL leakage} value 3 run leakage}}
        {{key {ss SI_INV_X1 table} value 4 run table}}
    }
} -result {{{tt SI_INV_X1 table} 1 {tt SI_BUF_X2 table} 2 {tt SI_TIEHL leakage} 3 {ss SI_INV_X1 table} 4} 4 {table 15 leakage 5} {{SI_INV_X1 table 1 5} {SI_BUF_X2 table 1 5} {SI_TIEHL leakage 1 5} {SI_INV_X1 table 1 5}}}

test pool-workers-fail {a failing worker's own message is the error} -body {
    stand_in_workers {
        {{key a value 1 run table}}
        {{key b fail "char: cell SI_INV_X1, corner tt_025C_1v80: ngspice failed" run table}}
    }
} -returnCodes error -result {char: cell SI_INV_X1, corner tt_025C_1v80: ngspice failed}

test pool-workers-silent {a worker that ends without results is named} -body {
    stand_in_workers {
        {{key a value 1 run table}}
        {{key b silent 1 run table}}
    }
} -returnCodes error -result {char: worker1 ended without its results}

test pool-workers-none {no job lists give no results} -body {
    stand_in_workers {}
} -result {{} 0 {} {}}

file delete -force $scratch
cleanupTests
