package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases runner]
source [file join $root tests run.tcl]

proc quiet {args} {}

proc run_case {names {misses {}}} {
    set files {}
    foreach name $names {
        lappend files [file join $::cases $name.tcl]
    }
    return [run_files $files $misses 1 quiet]
}

test runner-pass {a passing file counts its test} -body {
    run_case pass
} -result {1 0 0}

test runner-fail {a failing test counts as failed} -body {
    run_case fail
} -result {1 1 0}

test runner-listed-miss {a listed miss that fails is counted apart} -body {
    run_case fail {runner-case-fail {a known weakness}}
} -result {1 0 1}

test runner-stale-miss {a listed miss that passes fails the run} -body {
    run_case pass {runner-case-pass {no longer a weakness}}
} -result {1 1 0}

test runner-skip {a skipped test counts as failed} -body {
    run_case skip
} -result {0 1 0}

test runner-crash {a file that stops before its count line fails} -body {
    run_case crash
} -result {0 1 0}

test runner-last-count {the file's own count line is read, not an earlier one} -body {
    run_case nested
} -result {0 1 0}

test runner-order {files in either order give the same counts} -body {
    list [run_case {pass fail}] [run_case {fail pass}]
} -result {{2 1 0} {2 1 0}}

test runner-miss-without-reason {a misses line without a reason is refused} -body {
    read_misses [file join $cases misses_without_reason]
} -returnCodes error -result {misses_without_reason: no reason given for 'runner-case-fail'}

test runner-no-misses-file {a missing misses file lists no miss} -body {
    read_misses [file join $cases absent]
} -result {}

cleanupTests
