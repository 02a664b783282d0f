package require tcltest
namespace import ::tcltest::*
error "the file stops before its count line"
