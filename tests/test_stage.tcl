package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases stage]
set scratch [file join $root build tests stage]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

source [file join $root benches netlist.tcl]
source [file join $root char stage.tcl]

proc fixture {} {
    return [netlist::read_text [file join $::cases two_stage.spice]]
}

proc elements {result} {
    return [lsearch -all -inline -regexp [dict get $result lines] {^[XCR]}]
}

test stage-cut-1 {the later stages leave their gate loads on q1b and clkn, and the output is tied down} -body {
    elements [stage::cut [fixture] SI_TEST_SYNC SI_TEST_STAGE Q]
} -result {{X0 q1 clkp m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} {X1 m1b m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15} {X2 VGND q1b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} {X3 VPWR q1b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15} {X4 VGND clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} {Cw0 q1b VGND 1e-16} {Cw2 clkp VGND 3e-16} {Rtie_Q Q VGND 1e6}}

test stage-cut-2 {the counts of kept devices, gate loads and dropped devices} -body {
    set result [stage::cut [fixture] SI_TEST_SYNC SI_TEST_STAGE Q]
    list [dict get $result kept] [dict get $result loads] [dict get $result dropped]
} -result {2 3 2}

test stage-cut-3 {the cut keeps the ports and takes the variant's name} -body {
    lsearch -inline -all [dict get [stage::cut [fixture] SI_TEST_SYNC SI_TEST_STAGE Q] lines] .*
} -result {{.subckt SI_TEST_STAGE CLK D Q VGND VPWR VNB VPB} {.ends SI_TEST_STAGE}}

test stage-later-1 {later nets are the output and those of the second stage on, not the first} -body {
    lmap net {Q m2 m2b q3b x2_wp x3_fm m1 q1b x1_fm clkp} {stage::later $net Q}
} -result {1 1 1 1 1 1 0 0 0 0}

test stage-cut-4 {a netlist with no later stage fails} -body {
    stage::cut [string map {q2b q1b x2_ x1_ m2 m1 "X6 Q" "X6 y"} [fixture]] SI_TEST_SYNC SI_TEST_STAGE Q
} -returnCodes error -result {stage: the cut of SI_TEST_SYNC keeps 7 devices and drops 0, so it found no stage boundary}

test stage-cut-5 {an element the cut does not know fails} -body {
    stage::cut [string map {"Cw2 clkp VGND 3e-16" "Rw2 clkp VGND 30"} [fixture]] SI_TEST_SYNC SI_TEST_STAGE Q
} -returnCodes error -result {stage: the netlist of SI_TEST_SYNC has an element the cut does not know: 'Rw2 clkp VGND 30'}

test stage-cut-6 {a garbled device line fails} -body {
    stage::cut [string map {"X6 Q q2b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" "X6 Q q2b"} [fixture]] \
        SI_TEST_SYNC SI_TEST_STAGE Q
} -returnCodes error -result {stage: cannot read the device line 'X6 Q q2b' of SI_TEST_SYNC}

test stage-cut-7 {a device on a bulk that is no body port fails} -body {
    stage::cut [string map {"X2 x2_wn q1b VGND VNB" "X2 x2_wn q1b VGND sub"} [fixture]] SI_TEST_SYNC SI_TEST_STAGE Q
} -returnCodes error -result {stage: SI_TEST_SYNC, device X2: a device on the bulk 'sub'}

test stage-cut-8 {an output that is no port fails} -body {
    stage::cut [fixture] SI_TEST_SYNC SI_TEST_STAGE Z
} -returnCodes error -result {stage: SI_TEST_SYNC has no output port Z}

test stage-cut-9 {a netlist of another cell fails} -body {
    stage::cut [fixture] SI_OTHER SI_TEST_STAGE Q
} -returnCodes error -result {stage: the netlist of SI_OTHER defines the subcircuit SI_TEST_SYNC}

test stage-cut-10 {a subcircuit that never ends fails} -body {
    stage::cut [string map {".ends SI_TEST_SYNC" ""} [fixture]] SI_TEST_SYNC SI_TEST_STAGE Q
} -returnCodes error -result {stage: the netlist of SI_TEST_SYNC holds 1 complete subcircuits, not one}

test stage-write-1 {a variant whose reference cell has no netlist fails} -body {
    stage::write SI_STAGE [file join $cases none] [temporaryDirectory] Q
} -returnCodes error -result "stage: variant SI_STAGE: no extracted netlist of SI_SYNC2_X1 at [file join $cases none SI_SYNC2_X1.spice]"

test stage-variant-1 {an unknown variant fails} -body {
    stage::variant SI_STAGE_NOKIT
} -returnCodes error -result {stage: no first-stage variant SI_STAGE_NOKIT}

file delete -force $scratch
cleanupTests
