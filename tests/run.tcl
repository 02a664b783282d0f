# A test named in the misses file is a known miss. Its failure is printed but
# not counted, and a listed test that passes fails the run.
proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            error "[file tail $path]: no reason given for '$line'"
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

# Every path below folder, relative to it, but the top-level names in skip.
proc walk {folder {skip {}}} {
    set paths {}
    foreach path [glob -nocomplain -directory $folder * .*] {
        set tail [file tail $path]
        if {$tail in [list . .. {*}$skip]} {
            continue
        }
        lappend paths $tail
        if {[file type $path] eq "directory"} {
            foreach inner [walk $path] {
                lappend paths [file join $tail $inner]
            }
        }
    }
    return $paths
}

# Every path under the project's root but .git and build, and every path
# under build/tests, where the tests keep their scratch folders.
proc tree_paths {root} {
    set paths [walk $root {.git build}]
    foreach path [walk [file join $root build tests]] {
        lappend paths [file join build tests $path]
    }
    return [lsort $paths]
}

# The topmost paths that a test file made under root and did not remove.
# Those under build/tests are removed here, so that the next file is judged
# on its own.
proc left_behind {root before} {
    set made [dict create]
    foreach path [tree_paths $root] {
        if {$path ni $before} {
            dict set made $path 1
        }
    }
    set left {}
    foreach path [dict keys $made] {
        if {![dict exists $made [file dirname $path]]} {
            lappend left $path
        }
    }
    foreach path $left {
        if {[string match build/tests/* $path]} {
            file delete -force [file join $root $path]
        }
    }
    return $left
}

# Runs each file in its own tclsh and returns the passed, failed and missed
# counts. Every file's output and a line for each miss or fault go to the
# command prefix report. A file that leaves a path behind under root fails.
proc run_files {files misses root {whole_list 1} {report puts}} {
    set passed 0
    set failed 0
    set missed 0
    set seen {}
    foreach file $files {
        set name [file tail $file]
        set before [tree_paths $root]
        set status [catch {exec [info nameofexecutable] $file -verbose e 2>@1} output]
        {*}$report $output
        set left [left_behind $root $before]
        if {[llength $left]} {
            {*}$report "FAIL $name: left behind [join $left {, }]"
            incr failed
        }

        # tcltest's count line, the last one where a file prints others
        set counts [regexp -all -inline -line \
            "^\\S+:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" $output]
        if {![llength $counts]} {
            {*}$report "FAIL $name: no tcltest count line (exit status $status)"
            incr failed
            continue
        }
        lassign [lrange $counts end-4 end] whole total file_passed skipped file_failed
        if {$skipped > 0} {
            {*}$report "FAIL $name: $skipped tests skipped, and no test may be skipped"
            incr failed $skipped
        }

        # known misses
        set known 0
        foreach {whole test} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
            if {[dict exists $misses $test]} {
                {*}$report "MISS $test: [dict get $misses $test]"
                lappend seen $test
                incr known
            }
        }
        incr passed $file_passed
        incr missed $known
        incr failed [expr {$file_failed - $known}]
        if {$file_failed == 0 && $status != 0} {
            {*}$report "FAIL $name: exit status $status with no failed test"
            incr failed
        }
    }

    # stale misses
    if {$whole_list} {
        foreach test [dict keys $misses] {
            if {$test ni $seen} {
                {*}$report "FAIL $test is listed as a miss but did not fail"
                incr failed
            }
        }
    }
    return [list $passed $failed $missed]
}

# The interpreter that Debian's numpy and pytest serve, unless PYTHON names
# another.
proc python {} {
    if {[info exists ::env(PYTHON)] && $::env(PYTHON) ne ""} {
        return $::env(PYTHON)
    }
    return /usr/bin/python3
}

# Runs pytest over the folder with the interpreter python and returns the
# passed and failed counts. With -q, pytest's summary is its last line; every
# error and skip counts as a failure, and so does a run with no summary.
# pytest keeps its temporary folders under basetemp, which is removed after.
proc run_pytest {python folder basetemp {report puts}} {
    set status [catch {exec $python -B -m pytest -q -p no:cacheprovider --basetemp $basetemp $folder 2>@1} \
                    output options]
    file delete -force $basetemp
    {*}$report $output
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            set code none
        }
    }
    return [pytest_counts $output $code $report]
}

proc pytest_counts {output code {report puts}} {
    set lines [split [string trimright $output] \n]

    # exec adds this line to the output of a nonzero exit status
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    set summary [string trim [lindex $lines end]]
    if {![regexp {^=*\s*(\d+ [a-z]+(?:, \d+ [a-z]+)*) in [0-9.]+s(?: \([0-9:]+\))?\s*=*$} $summary -> counts]} {
        {*}$report "FAIL pytest: no summary line (exit status $code): $summary"
        return {0 1}
    }

    # counts by kind
    set passed 0
    set failed 0
    foreach count [split $counts ,] {
        lassign $count number kind
        switch -- $kind {
            passed {
                incr passed $number
            }
            failed {
                incr failed $number
            }
            error - errors - skipped {
                {*}$report "FAIL pytest: $number $kind, and no test may be skipped or end in error"
                incr failed $number
            }
            warning - warnings {
                continue
            }
            default {
                {*}$report "FAIL pytest: unknown count '$count' in '$summary'"
                incr failed
            }
        }
    }
    if {$failed == 0 && $code ne "0"} {
        {*}$report "FAIL pytest: exit status $code with no failed test"
        incr failed
    }
    return [list $passed $failed]
}

proc main {arguments} {
    set here [file dirname [file normalize [info script]]]
    set root [file dirname $here]
    set pattern [expr {[llength $arguments] ? [lindex $arguments 0] : "test_*.tcl"}]
    set files [lsort [glob -nocomplain -directory $here $pattern]]
    if {![llength $files]} {
        puts "no test files match $pattern"
        return 1
    }
    set misses [read_misses [file join $here misses]]
    set whole_list [expr {$pattern eq "test_*.tcl"}]
    lassign [run_files $files $misses $root $whole_list] passed failed missed
    if {$whole_list} {
        set before [tree_paths $root]
        lassign [run_pytest [python] $here [file join $root build tests pytest]] python_passed python_failed
        incr passed $python_passed
        incr failed $python_failed
        set left [left_behind $root $before]
        if {[llength $left]} {
            puts "FAIL pytest: left behind [join $left {, }]"
            incr failed
        }
    }
    if {$missed} {
        puts "$missed known misses listed in tests/misses"
    }
    puts "$passed passed, $failed failed"
    return [expr {$failed ? 1 : 0}]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    exit [main $argv]
}
