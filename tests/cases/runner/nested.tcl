package require tcltest
namespace import ::tcltest::*
puts "inner.tcl:\tTotal\t9\tPassed\t9\tSkipped\t0\tFailed\t0"
test runner-case-nested {a failing case after another file's count line} -body {
    expr {1 + 1}
} -result 3
cleanupTests
