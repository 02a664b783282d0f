package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests deps]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

# An apt-get on PATH that refuses every package, as the real one does a
# name it can't find, so that no test changes the machine.
set stubs [file join $scratch bin]
file mkdir $stubs
set channel [open [file join $stubs apt-get] w]
puts $channel {#!/bin/sh
[ "$1" = update ] && exit 0
echo "E: Unable to locate package $*" >&2
exit 100}
close $channel
file attributes [file join $stubs apt-get] -permissions 0755

# Runs the set-up step with the given arguments and environment; returns
# its exit status, its last line and whether it wrote its stamp.
proc run_deps {arguments environment} {
    set stamp [file join $::scratch stamp]
    file delete $stamp
    set status [catch {
        exec env PATH=$::stubs:$::env(PATH) {*}$environment [file join $::root setup deps.sh] {*}$arguments 2>@1
    } output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status [lindex $lines end] [file exists $stamp]]
}

proc deps {kit packages tools args} {
    return [run_deps [list [file join $::scratch stamp] $kit $packages $tools] $args]
}

test deps-pass {installed packages, tools on PATH, the kit, the flow and the interpreter write the stamp} -body {
    deps sky130A "tcl8.6 make" "tclsh make"
} -result {0 {} 1}

test deps-package {a made-up package stops the step and is named} -body {
    deps sky130A "tcl8.6 nopackage" tclsh
} -match regexp -result {^1 {deps: .*Debian packages: nopackage(;.*)?} 0$}

test deps-tool {a made-up tool stops the step and is named} -body {
    deps sky130A tcl8.6 "tclsh notool"
} -result {1 {deps: missing tools: notool} 0}

test deps-kit {the made-up kit nokit stops the step at its first missing file} -body {
    deps nokit tcl8.6 tclsh
} -result [list 1 "deps: missing kit or flow file: $env(PDK_ROOT)/nokit/libs.tech/magic/nokit.magicrc" 0]

test deps-flow {a flow folder without the flow stops the step} -body {
    deps sky130A tcl8.6 tclsh FLOW_HOME=$scratch
} -result [list 1 "deps: missing kit or flow file: $scratch/Makefile" 0]

test deps-python {an interpreter without numpy and pytest stops the step and is named} -body {
    deps sky130A tcl8.6 tclsh PYTHON=[file join $scratch nopython]
} -result [list 1 "deps: the interpreter [file join $scratch nopython] can't import numpy" 0]

test deps-usage {a call without its four arguments stops the step} -body {
    run_deps [list [file join $scratch stamp] sky130A] {}
} -result {1 {deps: usage: setup/deps.sh STAMP KIT PACKAGES TOOLS} 0}

file delete -force $scratch
cleanupTests
