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

# Runs each file in its own tclsh and returns the passed, failed and missed
# counts. Every file's output and a line for each miss or fault go to the
# command prefix report.
proc run_files {files misses {whole_list 1} {report puts}} {
    set passed 0
    set failed 0
    set missed 0
    set seen {}
    foreach file $files {
        set name [file tail $file]
        set status [catch {exec [info nameofexecutable] $file -verbose e 2>@1} output]
        {*}$report $output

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

proc main {arguments} {
    set here [file dirname [file normalize [info script]]]
    set pattern [expr {[llength $arguments] ? [lindex $arguments 0] : "test_*.tcl"}]
    set files [lsort [glob -nocomplain -directory $here $pattern]]
    if {![llength $files]} {
        puts "no test files match $pattern"
        return 1
    }
    set misses [read_misses [file join $here misses]]
    lassign [run_files $files $misses [expr {$pattern eq "test_*.tcl"}]] passed failed missed
    if {$missed} {
        puts "$missed known misses listed in tests/misses"
    }
    puts "$passed passed, $failed failed"
    return [expr {$failed ? 1 : 0}]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    exit [main $argv]
}
