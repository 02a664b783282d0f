package require tcltest
namespace import ::tcltest::*
test runner-case-skip {a case whose constraint is never set} -constraints absent -body {
    expr {1 + 1}
} -result 2
cleanupTests
