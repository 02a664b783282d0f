package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases runner]
set scratch [file join $root build tests runner]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch
source [file join $root tests run.tcl]

proc quiet {args} {}

proc collect {line} {
    lappend ::reported $line
}

# an empty project root for the runner to watch
proc fresh_root {} {
    set folder [file join $::scratch root]
    file delete -force $folder
    file mkdir [file join $folder tests]
    return $folder
}

proc run_case {names {misses {}}} {
    set files {}
    foreach name $names {
        lappend files [file join $::cases $name.tcl]
    }
    return [run_files $files $misses [fresh_root] 1 quiet]
}

# the case runs from a copy inside root, so that it writes there
proc run_litter {root} {
    set copy [file join $root tests litter.tcl]
    file copy -force [file join $::cases litter.tcl] $copy
    set ::reported {}
    set counts [run_files [list $copy] {} $root 1 collect]
    file delete $copy
    return [list $counts [lsearch -all -inline $::reported FAIL*] \
                [file exists [file join $root notes left.txt]] [file exists [file join $root build tests litter]]]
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

test runner-pytest-pass {pytest's passed and failed counts are added} -body {
    list [pytest_counts "..\n12 passed in 0.05s" 0 quiet] \
        [pytest_counts "F.\n2 failed, 10 passed, 1 warning in 0.31s\nchild process exited abnormally" 1 quiet]
} -result {{12 0} {10 2}}

test runner-pytest-skip {a skipped or erring pytest test counts as failed} -body {
    list [pytest_counts "11 passed, 1 skipped in 0.04s" 0 quiet] [pytest_counts "1 error in 0.10s" 2 quiet]
} -result {{11 1} {0 1}}

test runner-pytest-garbled {a garbled or missing summary fails with a FAIL line} -body {
    set ::reported {}
    list [pytest_counts "12 pased, in 0.05s" 0 collect] [pytest_counts "no tests ran in 0.01s" 5 collect] \
        [pytest_counts "12 passed, 1 xfailed in 0.05s" 0 collect] [llength $::reported] [lindex $::reported 0]
} -result {{0 1} {0 1} {12 1} 3 {FAIL pytest: no summary line (exit status 0): 12 pased, in 0.05s}}

test runner-pytest-status {a failing exit status with no failed test fails} -body {
    pytest_counts "12 passed in 0.05s" 1 quiet
} -result {12 1}

test runner-pytest-missing {a missing interpreter or pytest fails} -body {
    list [run_pytest [file join $cases absent python3] $cases [file join $scratch pytest] quiet] \
        [pytest_counts "python3: No module named pytest\nchild process exited abnormally" 1 quiet]
} -result {{0 1} {0 1}}

test runner-pytest-basetemp {pytest's temporary folders are removed after its run} -body {
    set basetemp [file join $scratch pytest]
    list [run_pytest [python] [file join $cases pytest scratch_case.py] $basetemp quiet] [file exists $basetemp]
} -result {{1 0} 0}

test runner-left-behind {a file that leaves paths behind fails, naming the topmost, and only build/tests is emptied} -body {
    run_litter [fresh_root]
} -result {{1 1 0} {{FAIL litter.tcl: left behind build/tests/litter, notes}} 1 0}

test runner-left-before {a path that was there before the file ran is not blamed on it} -body {
    set root [fresh_root]
    file mkdir [file join $root notes]
    close [open [file join $root notes left.txt] w]
    run_litter $root
} -result {{1 1 0} {{FAIL litter.tcl: left behind build/tests/litter}} 1 0}

test runner-watched-tree {the watched tree leaves out .git and build but for build/tests} -body {
    set root [fresh_root]
    foreach folder {.git build/block build/tests/meta doc} {
        file mkdir [file join $root $folder]
        close [open [file join $root $folder file.txt] w]
    }
    tree_paths $root
} -result {build/tests/meta build/tests/meta/file.txt doc doc/file.txt tests}

file delete -force $scratch
cleanupTests
