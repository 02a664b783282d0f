package require tcltest
namespace import ::tcltest::*
test runner-case-good {a passing case} -body {expr {1 + 1}} -result 2
test runner-case-fail {a failing case} -body {expr {1 + 1}} -result 3
cleanupTests
