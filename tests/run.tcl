set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# A test named in tests/misses is a known miss. Its failure is printed but not
# counted, and a listed test that passes fails the run.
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
            error "tests/misses: no reason given for '$line'"
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

set misses [read_misses [file join $here misses]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "test_*.tcl"}]
set files [lsort [glob -nocomplain -directory $here $pattern]]
if {![llength $files]} {
    puts stderr "no test files match $pattern"
    exit 1
}

set passed 0
set failed 0
set missed 0
set seen_misses {}

foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file -verbose e 2>@1} output]
    puts $output

    # each file ends with tcltest's own count line
    if {![regexp -line "^\\S+:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
              $output -> total file_passed skipped file_failed]} {
        puts "FAIL $name: no tcltest count line (exit status $status)"
        incr failed
        continue
    }
    if {$skipped > 0} {
        puts "FAIL $name: $skipped tests skipped, and no test may be skipped"
        incr failed $skipped
    }
    set failures [regexp -all -inline -line {^==== (\S+) FAILED} $output]
    set known 0
    foreach {whole test} $failures {
        if {[dict exists $misses $test]} {
            puts "MISS $test: [dict get $misses $test]"
            lappend seen_misses $test
            incr known
        }
    }
    incr passed $file_passed
    incr missed $known
    incr failed [expr {$file_failed - $known}]
    if {$file_failed == 0 && $status != 0} {
        puts "FAIL $name: exit status $status with no failed test"
        incr failed
    }
}

# a listed miss that no longer fails must leave the list
if {$pattern eq "test_*.tcl"} {
    foreach test [dict keys $misses] {
        if {$test ni $seen_misses} {
            puts "FAIL $test is listed in tests/misses but did not fail"
            incr failed
        }
    }
}

if {$missed} {
    puts "$missed known misses listed in tests/misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
