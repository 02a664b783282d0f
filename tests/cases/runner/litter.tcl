package require tcltest
namespace import ::tcltest::*

# run from a copy at ROOT/tests/litter.tcl; writes one file under ROOT/notes
# and one under ROOT/build/tests/litter, and removes neither
set root [file dirname [file dirname [file normalize [info script]]]]
foreach folder {notes {build tests litter}} {
    file mkdir [file join $root {*}$folder]
    close [open [file join $root {*}$folder left.txt] w]
}
test runner-case-litter {a passing case that leaves files} -body {expr {1 + 1}} -result 2
cleanupTests
