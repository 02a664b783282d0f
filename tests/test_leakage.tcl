package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases leakage]

# The seven .spice files were written here for these tests, in the form
# that Magic writes, and none was extracted. They carry the real cell names
# because the bench keys its netlists, states and stimulus on them. The
# inverters and the tie cell hold the cells' devices and a few capacitors,
# with the fingers of SI_INV_X2 and SI_INV_X4 drawn in both orientations,
# and the buffer is two single inverters. SI_SYNC2R_X1.spice is a latch of
# 14 devices that RN clears and CLK high opens, with Q the NAND of the latch
# node and RN, and q1 the inverse of Q. Run through the synchroniser's 20
# states it reached six, those with RN high, Q the inverse of q1, and CLK
# low or D equal to q1. SI_SYNC2_X1.spice is the same latch without RN, of
# 12 devices, with Q the inverse of the latch node.
#
# inv_a0.txt, inv_x4_a0.txt, sync_state.txt, sync2_state.txt and
# no_clock.txt are ngspice logs of decks that leakage::state_deck wrote on
# these netlists, run at section ss with the bench's .spiceinit and measure
# precision: SI_INV_X1 and SI_INV_X4 at A=0, the latch at CLK=0 D=1 RN=1
# q1=1 Q=0, the latch without RN at CLK=0 D=1 q1=1 Q=0, and the latch at
# CLK=1 D=1 RN=1 q1=1 Q=1 with CLK's source set to 0 V. The latch logs are
# trimmed of the initial solution's node list. off.txt is the log of the
# bench's off-current deck. The decks of inv_a0.txt, sync_state.txt,
# no_clock.txt and off.txt named KLU, and the sparse solver moves their
# readings by less than 0.1 %.
source [file join $root benches leakage.tcl]

set sync_state {CLK 0 D 1 RN 1 q1 1 Q 0}

proc terminals {cell} {
    set lines [split [netlist::read_text [file join $::cases $cell.spice]] \n]
    return [dict get [leakage::rail_netlist $lines $cell] terminals]
}

proc log {name} {
    return [netlist::read_text [file join $::cases $name]]
}

proc read_sync {text} {
    return [leakage::read_state $text 0 SI_SYNC2R_X1 $::sync_state [terminals SI_SYNC2R_X1]]
}

# A settled inverter state of 10 pA on each rail, split over two types on
# each rail, with the given changes.
proc synthetic {args} {
    set result [dict create \
        early {VPWR 10e-12 VGND 10e-12} \
        supply {VPWR 10e-12 VPB 0.0 VGND 10e-12 VNB 0.0} \
        inputs 0.0 \
        types {VPWR {sky130_fd_pr__pfet_01v8 6e-12 sky130_fd_pr__pfet_01v8_hvt 4e-12}
               VGND {sky130_fd_pr__nfet_01v8 7e-12 sky130_fd_pr__nfet_01v8_lvt 3e-12}} \
        levels {Y {1.6 1.6}}]
    foreach {path value} $args {
        dict set result {*}$path $value
    }
    return $result
}

proc shares {result} {
    return [leakage::check_state $result SI_INV_X1 {A 0} 1.6]
}

proc rounded {shares} {
    set text {}
    dict for {kind parts} $shares {
        dict for {part share} $parts {
            lappend text $kind $part [format %.2f $share]
        }
    }
    return $text
}

# netlist copy

test leakage-netlist-1 {each rail terminal of the inverter goes through its own source} -body {
    set copy [leakage::rail_netlist [split [log SI_INV_X1.spice] \n] SI_INV_X1]
    lrange [dict get $copy lines] 2 5
} -result {{X0 Y A rail_x0_s VPB sky130_fd_pr__pfet_01v8_hvt ad=0.35245 pd=3.19 as=0.35245 ps=3.19 w=1.33 l=0.15} {Vrail_x0_s VPWR rail_x0_s 0} {X1 Y A rail_x1_s VNB sky130_fd_pr__nfet_01v8 ad=0.1855 pd=1.93 as=0.1855 ps=1.93 w=0.7 l=0.15} {Vrail_x1_s rail_x1_s VGND 0}}

test leakage-netlist-2 {a device inside a stack has no rail terminal and is counted once} -body {
    set devices {}
    foreach terminal [terminals SI_SYNC2R_X1] {
        lappend devices [dict get $terminal device]
    }
    list [llength $devices] [expr {"X7" in $devices}] [expr {"X6" in $devices}] \
        [expr {"X10" in $devices}] [expr {"X11" in $devices}]
} -result {9 1 0 1 0}

test leakage-netlist-3 {the latch's rail terminals by rail and type} -body {
    set counts {}
    foreach terminal [terminals SI_SYNC2R_X1] {
        dict incr counts "[dict get $terminal rail] [leakage::short_type [dict get $terminal model]]"
    }
    lsort -stride 2 $counts
} -result {{VGND nfet_01v8} 2 {VGND nfet_01v8_lvt} 2 {VPWR pfet_01v8} 2 {VPWR pfet_01v8_hvt} 3}

test leakage-netlist-4 {a resistor on a rail is refused with its line} -body {
    set lines [split [log SI_INV_X1.spice] \n]
    leakage::rail_netlist [linsert $lines 3 "R1 VPWR Y 1e9"] SI_INV_X1
} -returnCodes error -result {leakage: cell SI_INV_X1: cannot read netlist line 4 'R1 VPWR Y 1e9'}

test leakage-netlist-5 {a continued device line is refused} -body {
    set lines [split [log SI_INV_X1.spice] \n]
    leakage::rail_netlist [linsert $lines 3 "+ m=2"] SI_INV_X1
} -returnCodes error -result {leakage: cell SI_INV_X1: cannot read netlist line 4 '+ m=2'}

test leakage-netlist-6 {a netlist with no device on a rail is refused} -body {
    leakage::rail_netlist [list ".subckt SI_NONE A Y" "Cw0 A Y 1e-17" ".ends SI_NONE"] SI_NONE
} -returnCodes error -result {leakage: cell SI_NONE: no device has a drain or source on a rail}

test leakage-netlist-7 {the four-finger inverter's rail widths add up over its fingers} -body {
    set terminals [terminals SI_INV_X4]
    list [llength $terminals] [leakage::rail_width $terminals VGND sky130_fd_pr__nfet_01v8] \
        [leakage::rail_width $terminals VPWR sky130_fd_pr__pfet_01v8_hvt]
} -result {8 2.8 5.32}

# states and stimulus

test leakage-states-1 {the synchroniser holds twenty states, four of them in reset} -body {
    set states [leakage::states SI_SYNC2R_X1]
    set reset [lsearch -all -inline -regexp [lmap levels $states {leakage::label $levels}] {RN=0}]
    list [llength $states] [llength [lsort -unique [lmap levels $states {leakage::label $levels}]]] $reset
} -result {20 20 {{CLK=0 D=0 RN=0 q1=0 Q=0} {CLK=0 D=1 RN=0 q1=0 Q=0} {CLK=1 D=0 RN=0 q1=0 Q=0} {CLK=1 D=1 RN=0 q1=0 Q=0}}}

test leakage-states-2 {a cell without states fails} -body {
    leakage::states SI_NOCELL
} -returnCodes error -result {leakage: cell SI_NOCELL: no states are known for it}

test leakage-stimulus-1 {D gives Q's value to the first edge and q1's to the second} -body {
    set inputs [dict get [leakage::stimulus SI_SYNC2R_X1 {CLK 0 D 1 RN 1 q1 1 Q 0}] inputs]
    list [dict get $inputs D] [dict get $inputs CLK] [dict get $inputs RN]
} -result {{{0 0} {12 1} {25 1}} {{0 0} {5 1} {10 0} {15 1} {20 0}} {{0 0} {2 1}}}

test leakage-stimulus-2 {a reset state is clocked full of ones before RN falls} -body {
    set inputs [dict get [leakage::stimulus SI_SYNC2R_X1 {CLK 1 D 0 RN 0 q1 0 Q 0}] inputs]
    list [dict get $inputs D] [dict get $inputs CLK] [dict get $inputs RN]
} -result {{{0 1} {12 1} {25 0}} {{0 0} {5 1} {10 0} {15 1}} {{0 0} {2 1} {30 0}}}

test leakage-states-3 {the inverters of two and four fingers hold SI_INV_X1's states} -body {
    lmap cell {SI_INV_X1 SI_INV_X2 SI_INV_X4} {lmap levels [leakage::states $cell] {leakage::label $levels}}
} -result {{A=0 A=1} {A=0 A=1} {A=0 A=1}}

test leakage-states-4 {the synchroniser without reset holds sixteen states} -body {
    set labels [lmap levels [leakage::states SI_SYNC2_X1] {leakage::label $levels}]
    list [llength $labels] [llength [lsort -unique $labels]] [lindex $labels 0] [lindex $labels 6] [lindex $labels end]
} -result {16 16 {CLK=0 D=0 q1=0 Q=0} {CLK=0 D=1 q1=1 Q=0} {CLK=1 D=1 q1=1 Q=1}}

# For CLK=0 D=1 q1=1 Q=0 the edge at 5 ns takes D=0 into q1, and the edge
# at 15 ns moves it on to Q and takes D=1 into q1. CLK then falls at 20 ns,
# and D already holds its level at 25 ns.
test leakage-stimulus-3 {SI_SYNC2_X1 is set by its clock and D alone} -body {
    set stimulus [leakage::stimulus SI_SYNC2_X1 {CLK 0 D 1 q1 1 Q 0}]
    set inputs [dict get $stimulus inputs]
    list [dict keys $inputs] [dict get $inputs CLK] [dict get $inputs D] [dict get $stimulus expect]
} -result {{CLK D} {{0 0} {5 1} {10 0} {15 1} {20 0}} {{0 0} {12 1} {25 1}} {q1 1 Q 0}}

test leakage-stimulus-4 {a reset state on the synchroniser without reset fails} -body {
    leakage::stimulus SI_SYNC2_X1 {CLK 0 D 1 RN 0 q1 0 Q 0}
} -returnCodes error -result {leakage: cell SI_SYNC2_X1, state CLK=0 D=1 RN=0 q1=0 Q=0: the cell has no pin or node RN}

test leakage-stimulus-5 {a state without D fails} -body {
    leakage::stimulus SI_SYNC2_X1 {CLK 0 q1 1 Q 0}
} -returnCodes error -result {leakage: cell SI_SYNC2_X1, state CLK=0 q1=1 Q=0: no level is given for D}

test leakage-stimulus-6 {a garbled level of D fails} -body {
    leakage::stimulus SI_SYNC2_X1 {CLK 0 D l q1 1 Q 0}
} -returnCodes error -result {leakage: cell SI_SYNC2_X1, state CLK=0 D=l q1=1 Q=0: D is 'l', not 0 or 1}

test leakage-stimulus-7 {a state that is not in pairs fails} -body {
    leakage::stimulus SI_INV_X2 {A}
} -returnCodes error -result {leakage: cell SI_INV_X2: cannot read the state 'A'}

test leakage-stimulus-8 {the tie cell takes no state but its own} -body {
    leakage::stimulus SI_TIEHL {HI 0 LO 1}
} -returnCodes error -result {leakage: cell SI_TIEHL, state HI=0 LO=1: the tie cell holds HI=1 LO=0 only}

test leakage-deck-1 {the deck of the synchroniser without reset drives CLK and D only} -body {
    set lines [split [log SI_SYNC2_X1.spice] \n]
    set deck [leakage::state_deck models.lib SI_SYNC2_X1.spice [netlist::ports leakage $lines SI_SYNC2_X1] \
                  SI_SYNC2_X1 {CLK 1 D 0 q1 0 Q 1} [terminals SI_SYNC2_X1]]
    lmap line [lsearch -all -inline -glob $deck V*] {lrange $line 0 1}
} -result {{Vvpwr vpwr} {Vvpb vpb} {Vvgnd vgnd} {Vvnb vnb} {Vin_clk clk} {Vin_d d}}

test leakage-deck-2 {the reset cell's states on a netlist without RN fail} -body {
    set lines [split [log SI_SYNC2_X1.spice] \n]
    leakage::state_deck models.lib SI_SYNC2_X1.spice [netlist::ports leakage $lines SI_SYNC2_X1] \
        SI_SYNC2R_X1 $sync_state [terminals SI_SYNC2_X1]
} -returnCodes error -result {leakage: cell SI_SYNC2R_X1, state CLK=0 D=1 RN=1 q1=1 Q=0: the netlist has no port RN}

test leakage-pwl-1 {steps become ramps of 100 ps} -body {
    leakage::pwl {{0 1} {5 0}} 1.6
} -result {pwl(0 1.6 5000p 1.6 5100p 0.0)}

# reading

test leakage-read-1 {the inverter's currents come back split by rail and type} -body {
    set result [leakage::read_state [log inv_a0.txt] 0 SI_INV_X1 {A 0} [terminals SI_INV_X1]]
    list [leakage::picoamperes [dict get $result supply VPWR] 4] \
        [leakage::picoamperes [dict get $result types VPWR sky130_fd_pr__pfet_01v8_hvt] 4] \
        [leakage::picoamperes [dict get $result supply VGND] 4] \
        [leakage::picoamperes [dict get $result types VGND sky130_fd_pr__nfet_01v8] 4] \
        [leakage::picoamperes [dict get $result supply VNB] 4] [dict get $result levels]
} -result {18.0406 18.0406 8.6098 8.6098 9.4308 {Y {1.599999925980169 1.599999925980176}}}

test leakage-read-2 {the latch's split sums each type over its devices} -body {
    set result [read_sync [log sync_state.txt]]
    list [dict map {model current} [dict get $result types VPWR] {leakage::picoamperes $current}] \
        [dict map {model current} [dict get $result types VGND] {leakage::picoamperes $current}] \
        [leakage::picoamperes [dict get $result inputs]]
} -result {{sky130_fd_pr__pfet_01v8_hvt 43.52 sky130_fd_pr__pfet_01v8 10514.69} {sky130_fd_pr__nfet_01v8 0.75 sky130_fd_pr__nfet_01v8_lvt 10547.85} 6.62}

test leakage-read-3 {the latch's state passes every check} -body {
    rounded [leakage::check_state [read_sync [log sync_state.txt]] SI_SYNC2R_X1 $sync_state 1.6]
} -result {sums VPWR 0.00 sums VGND 0.00 settled VPWR 0.00 settled VGND 0.02 balance cell 0.06}

test leakage-read-4 {a garbled device current names the cell, the state and the type} -body {
    read_sync [string map {"rail_x7_s_value     =  1.053677652118784e-08" "rail_x7_s_value     =  1.05367765211878Se-08"} \
                   [log sync_state.txt]]
} -returnCodes error -result {leakage: cell SI_SYNC2R_X1, state CLK=0 D=1 RN=1 q1=1 Q=0, device type sky130_fd_pr__nfet_01v8_lvt: cannot read '1.05367765211878Se-08' for rail_x7_s_value}

test leakage-read-5 {a missing device current names the cell, the state and the type} -body {
    read_sync [regsub -line {^rail_x4_s_value.*$} [log sync_state.txt] ""]
} -returnCodes error -result {leakage: cell SI_SYNC2R_X1, state CLK=0 D=1 RN=1 q1=1 Q=0, device type sky130_fd_pr__pfet_01v8: no value for rail_x4_s_value}

test leakage-read-6 {a current printed with seven digits is refused} -body {
    read_sync [regsub -line {^(rail_x10_s_value\s+=\s+)\S+$} [log sync_state.txt] {\12.952873e-11}]
} -returnCodes error -result {leakage: cell SI_SYNC2R_X1, state CLK=0 D=1 RN=1 q1=1 Q=0, device type sky130_fd_pr__pfet_01v8_hvt: cannot read '2.952873e-11' for rail_x10_s_value}

test leakage-read-7 {a garbled supply current names the supply} -body {
    leakage::read_state [string map {"vgnd_late_value     =  8.609802738336838e-12" "vgnd_late_value     =  nan"} \
                             [log inv_a0.txt]] 0 SI_INV_X1 {A 0} [terminals SI_INV_X1]
} -returnCodes error -result {leakage: cell SI_INV_X1, state A=0, supply VGND: cannot read 'nan' for vgnd_late_value}

test leakage-read-8 {a missing node level names the node} -body {
    leakage::read_state [regsub -line {^max_y_value.*$} [log inv_a0.txt] ""] 0 SI_INV_X1 {A 0} [terminals SI_INV_X1]
} -returnCodes error -result {leakage: cell SI_INV_X1, state A=0, node Y: no value for max_y_value}

test leakage-read-9 {a current printed twice is refused} -body {
    leakage::read_state "[log inv_a0.txt]\nrail_x1_s_value     =  8.609802738336857e-12\n" 0 \
        SI_INV_X1 {A 0} [terminals SI_INV_X1]
} -returnCodes error -result {leakage: cell SI_INV_X1, state A=0, device type sky130_fd_pr__nfet_01v8: rail_x1_s_value printed 2 times}

test leakage-read-10 {an ngspice that printed nothing} -body {
    leakage::read_state "\n" 0 SI_INV_X1 {A 1} [terminals SI_INV_X1]
} -returnCodes error -result {leakage: cell SI_INV_X1, state A=1: ngspice printed nothing}

test leakage-read-11 {an ngspice that failed names the cell and the state} -body {
    leakage::read_state "[log inv_a0.txt]\nError: measure  max_y  max(TRIG) : out of interval\n" 0 \
        SI_INV_X1 {A 0} [terminals SI_INV_X1]
} -returnCodes error -result {leakage: cell SI_INV_X1, state A=0: ngspice failed: Error: measure  max_y  max(TRIG) : out of interval}

test leakage-read-12 {an ngspice that exited badly names the cell and the state} -body {
    leakage::read_state [log inv_a0.txt] 1 SI_INV_X1 {A 0} [terminals SI_INV_X1]
} -returnCodes error -result {leakage: cell SI_INV_X1, state A=0: ngspice exited with status 1}

test leakage-read-13 {the latch without reset reads back with no RN input and passes every check} -body {
    set levels {CLK 0 D 1 q1 1 Q 0}
    set result [leakage::read_state [log sync2_state.txt] 0 SI_SYNC2_X1 $levels [terminals SI_SYNC2_X1]]
    list [leakage::picoamperes [leakage::drawn $result]] [leakage::picoamperes [dict get $result inputs]] \
        [rounded [leakage::check_state $result SI_SYNC2_X1 $levels 1.6]]
} -result {5312.44 6.62 {sums VPWR 0.00 sums VGND 0.00 settled VPWR 0.00 settled VGND 0.00 balance cell 0.00}}

# off currents

test leakage-off-1 {the off currents per um come back} -body {
    set off [leakage::read_off [log off.txt] 0 $leakage::off_widths]
    dict map {model figures} $off {leakage::picoamperes [dict get $figures per_um] 3}
} -result {sky130_fd_pr__nfet_01v8 12.300 sky130_fd_pr__nfet_01v8_lvt 63.360 sky130_fd_pr__pfet_01v8 5257.530 sky130_fd_pr__pfet_01v8_hvt 2.443}

test leakage-off-2 {a garbled off current names the type} -body {
    leakage::read_off [string map {"i(voff_4) = 3.249704325081204e-12" "i(voff_4) = 3.249704325081204"} \
                           [log off.txt]] 0 $leakage::off_widths
} -returnCodes error -result {leakage: device type sky130_fd_pr__pfet_01v8_hvt, off current: cannot read '3.249704325081204' for i(voff_4)}

test leakage-off-3 {a missing off current names the type} -body {
    leakage::read_off [regsub -line {^i\(voff_2\).*$} [log off.txt] ""] 0 $leakage::off_widths
} -returnCodes error -result {leakage: device type sky130_fd_pr__nfet_01v8_lvt, off current: no value for i(voff_2)}

test leakage-off-4 {an off current of the wrong sign is refused} -body {
    leakage::read_off [string map {"i(voff_1) = 8.6" "i(voff_1) = -8.6"} [log off.txt]] 0 $leakage::off_widths
} -returnCodes error -result {leakage: device type sky130_fd_pr__nfet_01v8, off current: -8.609803474456845e-12 A flows the wrong way}

test leakage-off-5 {an off deck that printed nothing} -body {
    leakage::read_off "" 0 $leakage::off_widths
} -returnCodes error -result {leakage: off currents: ngspice printed nothing}

# state reached

test leakage-level-1 {a latch never clocked does not reach its state} -body {
    set levels {CLK 1 D 1 RN 1 q1 1 Q 1}
    set result [leakage::read_state [log no_clock.txt] 0 SI_SYNC2R_X1 $levels [terminals SI_SYNC2R_X1]]
    leakage::check_state $result SI_SYNC2R_X1 $levels 1.6
} -returnCodes error -result {leakage: cell SI_SYNC2R_X1, state CLK=1 D=1 RN=1 q1=1 Q=1: q1 lies between 3.56e-08 and 3.56e-08 V in the last window, not within 10 % of VDD}

test leakage-level-2 {a high output just inside 10 % of VDD passes} -body {
    leakage::check_levels [synthetic levels {Y {1.4401 1.6}}] SI_INV_X1 {A 0} 1.6
} -result {}

test leakage-level-3 {a high output that dips just past 10 % fails} -body {
    leakage::check_levels [synthetic levels {Y {1.4399 1.6}}] SI_INV_X1 {A 0} 1.6
} -returnCodes error -result {leakage: cell SI_INV_X1, state A=0: Y lies between 1.44 and 1.6 V in the last window, not within 10 % of VDD}

test leakage-level-4 {a low output that rises just past 10 % fails} -body {
    leakage::check_levels [synthetic levels {Y {0.0 0.1601}}] SI_INV_X1 {A 1} 1.6
} -returnCodes error -result {leakage: cell SI_INV_X1, state A=1: Y lies between 0 and 0.1601 V in the last window, not within 10 % of ground}

# sum over device types against the supply

test leakage-sum-1 {sums just inside 0.1 % of the supply pass} -body {
    rounded [dict filter [shares [synthetic types {VPWR {sky130_fd_pr__pfet_01v8 6.0099e-12 sky130_fd_pr__pfet_01v8_hvt 4e-12}
                                                  VGND {sky130_fd_pr__nfet_01v8 7e-12 sky130_fd_pr__nfet_01v8_lvt 2.9901e-12}}]] key sums]
} -result {sums VPWR 0.99 sums VGND 0.99}

test leakage-sum-2 {a sum just past 0.1 % above the supply fails} -body {
    shares [synthetic types {VPWR {sky130_fd_pr__pfet_01v8 6.0101e-12 sky130_fd_pr__pfet_01v8_hvt 4e-12}
                             VGND {sky130_fd_pr__nfet_01v8 7e-12 sky130_fd_pr__nfet_01v8_lvt 3e-12}}]
} -returnCodes error -result {leakage: cell SI_INV_X1, state A=0, rail VPWR: the sum over device types is 1.00101e-11 A against 1e-11 A from the supply, 1.01e-14 A apart, more than 0.1 % or 1e-14 A}

test leakage-sum-3 {a sum just past 0.1 % below the supply fails} -body {
    shares [synthetic types {VPWR {sky130_fd_pr__pfet_01v8 6e-12 sky130_fd_pr__pfet_01v8_hvt 4e-12}
                             VGND {sky130_fd_pr__nfet_01v8 7e-12 sky130_fd_pr__nfet_01v8_lvt 2.9899e-12}}]
} -returnCodes error -result {leakage: cell SI_INV_X1, state A=0, rail VGND: the sum over device types is 9.9899e-12 A against 1e-11 A from the supply, -1.01e-14 A apart, more than 0.1 % or 1e-14 A}

test leakage-sum-4 {a stack counted twice fails} -body {
    shares [synthetic types {VPWR {sky130_fd_pr__pfet_01v8 6e-12 sky130_fd_pr__pfet_01v8_hvt 4e-12}
                             VGND {sky130_fd_pr__nfet_01v8 14e-12 sky130_fd_pr__nfet_01v8_lvt 3e-12}}]
} -returnCodes error -match glob -result {leakage: cell SI_INV_X1, state A=0, rail VGND: the sum over device types is 1.7e-11 A against 1e-11 A *}

test leakage-sum-5 {a difference just inside the floor passes on a current below it} -body {
    set result [synthetic supply {VPWR 2e-15 VPB 0.0 VGND 10e-12 VNB 0.0} early {VPWR 2e-15 VGND 10e-12} \
                    types {VPWR {sky130_fd_pr__pfet_01v8_hvt 11.9e-15}
                           VGND {sky130_fd_pr__nfet_01v8 7e-12 sky130_fd_pr__nfet_01v8_lvt 3e-12}} \
                    inputs 9.998e-12]
    rounded [dict filter [shares $result] key sums]
} -result {sums VPWR 0.99 sums VGND 0.00}

test leakage-sum-6 {a difference just past the floor fails on a current below it} -body {
    set result [synthetic supply {VPWR 2e-15 VPB 0.0 VGND 10e-12 VNB 0.0} early {VPWR 2e-15 VGND 10e-12} \
                    types {VPWR {sky130_fd_pr__pfet_01v8_hvt 12.1e-15}
                           VGND {sky130_fd_pr__nfet_01v8 7e-12 sky130_fd_pr__nfet_01v8_lvt 3e-12}}]
    shares $result
} -returnCodes error -result {leakage: cell SI_INV_X1, state A=0, rail VPWR: the sum over device types is 1.21e-14 A against 2e-15 A from the supply, 1.01e-14 A apart, more than 0.1 % or 1e-14 A}

test leakage-sum-7 {the latch's log with a device type left out fails} -body {
    set result [read_sync [log sync_state.txt]]
    dict set result types VPWR sky130_fd_pr__pfet_01v8_hvt 0.0
    leakage::check_sums $result SI_SYNC2R_X1 [leakage::label $sync_state]
} -returnCodes error -match glob -result {leakage: cell SI_SYNC2R_X1, state CLK=0 D=1 RN=1 q1=1 Q=0, rail VPWR: the sum over device types is 1.05147e-08 A against 1.05582e-08 A from the supply, *}

# settling, direction and balance

test leakage-settle-1 {a last window just past 0.1 % above the one before fails} -body {
    shares [synthetic early {VPWR 9.9899e-12 VGND 10e-12}]
} -returnCodes error -result {leakage: cell SI_INV_X1, state A=0, rail VPWR: the supply current of the last window is 1e-11 A against 9.9899e-12 A in the window before, 1.01e-14 A apart, more than 0.1 % or 1e-14 A}

test leakage-settle-2 {a last window just past 0.1 % below the one before fails} -body {
    shares [synthetic early {VPWR 10e-12 VGND 10.0101e-12}]
} -returnCodes error -result {leakage: cell SI_INV_X1, state A=0, rail VGND: the supply current of the last window is 1e-11 A against 1.00101e-11 A in the window before, -1.01e-14 A apart, more than 0.1 % or 1e-14 A}

test leakage-direction-1 {a supply that takes current back past the floor fails} -body {
    shares [synthetic supply {VPWR 10e-12 VPB 0.0 VGND -1.1e-14 VNB 0.0}]
} -returnCodes error -result {leakage: cell SI_INV_X1, state A=0, rail VGND: the supply takes 1.1e-14 A back}

test leakage-balance-1 {an input current left out of the balance fails} -body {
    shares [synthetic supply {VPWR 10e-12 VPB 0.0 VGND 10e-12 VNB 0.5e-12}]
} -returnCodes error -match glob -result {leakage: cell SI_INV_X1, state A=0: the current into the cell is 1e-11 A against 1.05e-11 A out of it through VGND and VNB, *}

test leakage-balance-2 {the inputs' current completes the balance} -body {
    rounded [dict filter [shares [synthetic supply {VPWR 10e-12 VPB 0.0 VGND 10e-12 VNB 0.5e-12} inputs 0.5e-12]] key balance]
} -result {balance cell 0.00}

# hand calculation

test leakage-hand-1 {a rail current just inside 1 % of the hand calculation passes} -body {
    format %.2f [leakage::hand_check 8.6950e-12 12.3e-12 0.7 SI_INV_X1 A=0 VGND sky130_fd_pr__nfet_01v8]
} -result 0.99

test leakage-hand-2 {a rail current just past 1 % above the hand calculation fails} -body {
    leakage::hand_check 8.6973e-12 12.3e-12 0.7 SI_INV_X1 A=0 VGND sky130_fd_pr__nfet_01v8
} -returnCodes error -result {leakage: cell SI_INV_X1, state A=0, device type sky130_fd_pr__nfet_01v8: the current of nfet_01v8 on VGND is 8.6973e-12 against 8.61e-12 by hand, 0.70 um times the off current per um, +1.0 %, more than 1 % apart}

test leakage-hand-3 {a rail current just past 1 % below the hand calculation fails} -body {
    leakage::hand_check 8.5227e-12 12.3e-12 0.7 SI_INV_X1 A=0 VGND sky130_fd_pr__nfet_01v8
} -returnCodes error -result {leakage: cell SI_INV_X1, state A=0, device type sky130_fd_pr__nfet_01v8: the current of nfet_01v8 on VGND is 8.5227e-12 against 8.61e-12 by hand, 0.70 um times the off current per um, -1.0 %, more than 1 % apart}

test leakage-hand-4 {twice the current fails} -body {
    leakage::hand_check 17.22e-12 12.3e-12 0.7 SI_INV_X1 A=0 VGND sky130_fd_pr__nfet_01v8
} -returnCodes error -match glob -result {leakage: cell SI_INV_X1, state A=0, device type sky130_fd_pr__nfet_01v8: *, +100.0 %, more than 1 % apart}

test leakage-hand-5 {the pFET's off current against the off nFET, a swapped sense, fails} -body {
    set off [leakage::read_off [log off.txt] 0 $leakage::off_widths]
    set result [leakage::read_state [log inv_a0.txt] 0 SI_INV_X1 {A 0} [terminals SI_INV_X1]]
    leakage::hand_check [dict get $result types VGND sky130_fd_pr__nfet_01v8] \
        [dict get $off sky130_fd_pr__pfet_01v8_hvt per_um] 0.7 SI_INV_X1 A=0 VGND sky130_fd_pr__nfet_01v8
} -returnCodes error -match glob -result {leakage: cell SI_INV_X1, state A=0, device type sky130_fd_pr__nfet_01v8: *, +403.4 %, more than 1 % apart}

test leakage-hand-6 {the inverter's run agrees with its off current by hand} -body {
    set off [leakage::read_off [log off.txt] 0 $leakage::off_widths]
    set result [leakage::read_state [log inv_a0.txt] 0 SI_INV_X1 {A 0} [terminals SI_INV_X1]]
    set width [leakage::rail_width [terminals SI_INV_X1] VGND sky130_fd_pr__nfet_01v8]
    list $width [leakage::percent [leakage::hand_check [dict get $result types VGND sky130_fd_pr__nfet_01v8] \
        [dict get $off sky130_fd_pr__nfet_01v8 per_um] $width SI_INV_X1 A=0 VGND sky130_fd_pr__nfet_01v8]]
} -result {0.7 {0.000 %}}

test leakage-hand-7 {the four-finger inverter's run agrees with its off current by hand} -body {
    set off [leakage::read_off [log off.txt] 0 $leakage::off_widths]
    set terminals [terminals SI_INV_X4]
    set result [leakage::read_state [log inv_x4_a0.txt] 0 SI_INV_X4 {A 0} $terminals]
    set width [leakage::rail_width $terminals VGND sky130_fd_pr__nfet_01v8]
    list [leakage::picoamperes [dict get $result types VGND sky130_fd_pr__nfet_01v8] 4] \
        [leakage::percent [leakage::hand_check [dict get $result types VGND sky130_fd_pr__nfet_01v8] \
             [dict get $off sky130_fd_pr__nfet_01v8 per_um] $width SI_INV_X4 A=0 VGND sky130_fd_pr__nfet_01v8]]
} -result {34.4392 {0.000 %}}

# widths

test leakage-widths-1 {a type of the cells without an off-current width fails} -body {
    leakage::check_widths {sky130_fd_pr__nfet_01v8 0.70} \
        [dict create SI_INV_X1 {{device X0 model sky130_fd_pr__pfet_01v8_hvt width 1.33}
                                {device X1 model sky130_fd_pr__nfet_01v8 width 0.7}}]
} -returnCodes error -result {leakage: device type sky130_fd_pr__pfet_01v8_hvt: no width is given for its off current}

test leakage-widths-2 {an off-current width that no device uses fails} -body {
    leakage::check_widths {sky130_fd_pr__nfet_01v8 0.65 sky130_fd_pr__pfet_01v8_hvt 1.33} \
        [dict create SI_INV_X1 {{device X0 model sky130_fd_pr__pfet_01v8_hvt width 1.33}
                                {device X1 model sky130_fd_pr__nfet_01v8 width 0.7}}]
} -returnCodes error -result {leakage: device type sky130_fd_pr__nfet_01v8: no device of the cells is 0.65 um wide}

# picks

test leakage-extreme-1 {the largest of two unequal values, in either order} -body {
    list [leakage::extreme {{a 1.0} {b 2.0}} largest] [leakage::extreme {{b 2.0} {a 1.0}} largest]
} -result {{b 2.0} {b 2.0}}

test leakage-extreme-2 {the smallest of two unequal values, in either order} -body {
    list [leakage::extreme {{a 1.0} {b 2.0}} smallest] [leakage::extreme {{b 2.0} {a 1.0}} smallest]
} -result {{a 1.0} {a 1.0}}

test leakage-extreme-3 {of equal values the first is kept} -body {
    list [leakage::extreme {{a 1.0} {b 1.0}} largest] [leakage::extreme {{a 1.0} {b 1.0}} smallest]
} -result {{a 1.0} {a 1.0}}

test leakage-extreme-4 {an unknown pick fails} -body {
    leakage::extreme {{a 1.0}} middle
} -returnCodes error -result {leakage: cannot pick the 'middle'}

test leakage-summary-1 {a cell's smallest and largest states, in either order} -body {
    set low [synthetic supply {VPWR 10e-12 VPB 1e-12 VGND 11e-12 VNB 0.0}]
    set high [synthetic supply {VPWR 20e-12 VPB 2e-12 VGND 22e-12 VNB 0.0}]
    set first [leakage::cell_summary [dict create {SI_INV_X1 A=0} $low {SI_INV_X1 A=1} $high] \
                   {{SI_INV_X1 A=0} {SI_INV_X1 A=1}} SI_INV_X1]
    set second [leakage::cell_summary [dict create {SI_INV_X1 A=0} $high {SI_INV_X1 A=1} $low] \
                    {{SI_INV_X1 A=0} {SI_INV_X1 A=1}} SI_INV_X1]
    lmap summary [list $first $second] {
        list [dict get $summary states] [leakage::picoamperes [dict get $summary mean]] \
            [lindex [dict get $summary smallest] 0] [lindex [dict get $summary largest] 0]
    }
} -result {{2 16.50 A=0 A=1} {2 16.50 A=1 A=0}}

test leakage-worst-1 {the state nearest each limit, in either order} -body {
    set near {sums {VPWR 0.9 VGND 0.1} settled {VPWR 0.2 VGND 0.3} balance {cell 0.4}}
    set far {sums {VPWR 0.1 VGND 0.8} settled {VPWR 0.3 VGND 0.2} balance {cell 0.5}}
    list [leakage::worst_checks [dict create {SI_INV_X1 A=0} $near {SI_INV_X1 A=1} $far]] \
         [leakage::worst_checks [dict create {SI_INV_X1 A=0} $far {SI_INV_X1 A=1} $near]]
} -result {{{sums VPWR {SI_INV_X1 A=0} 0.9} {sums VGND {SI_INV_X1 A=1} 0.8} {settled VPWR {SI_INV_X1 A=1} 0.3} {settled VGND {SI_INV_X1 A=0} 0.3} {balance cell {SI_INV_X1 A=1} 0.5}} {{sums VPWR {SI_INV_X1 A=1} 0.9} {sums VGND {SI_INV_X1 A=0} 0.8} {settled VPWR {SI_INV_X1 A=0} 0.3} {settled VGND {SI_INV_X1 A=1} 0.3} {balance cell {SI_INV_X1 A=0} 0.5}}}

# table

test leakage-table-1 {the table says what made it and marks a type a cell lacks} -body {
    set results [dict create {SI_INV_X1 A=0} [synthetic types {VPWR {sky130_fd_pr__pfet_01v8_hvt 10e-12}
                                                                 VGND {sky130_fd_pr__nfet_01v8 10e-12}}] \
                             {SI_SYNC2R_X1 {CLK=0 D=1 RN=1 q1=1 Q=0}} [synthetic]]
    set off [leakage::read_off [log off.txt] 0 $leakage::off_widths]
    set lines [leakage::table_lines "make leakage" $results [dict keys $results] $off {}]
    list [lindex $lines 0] [lindex $lines 7] [lindex $lines 8]
} -result {{.. Generated by make leakage from benches/leakage.tcl. Do not edit.} {   SI_INV_X1    A=0                     10.00   10.00 -         10.00         0.00 10.00 10.00     -             0.00 0.00} {   SI_SYNC2R_X1 CLK=0 D=1 RN=1 q1=1 Q=0 10.00   10.00 6.00      4.00          0.00 10.00 7.00      3.00          0.00 0.00}}

test leakage-table-2 {a current a little below zero reads as zero} -body {
    list [leakage::picoamperes -2e-16] [leakage::picoamperes -2e-14] [leakage::percent -0.0002]
} -result {0.00 -0.02 {0.000 %}}

# bench

test leakage-bench-1 {a missing netlist names the cell} -body {
    set folder [file join [temporaryDirectory] leakage_netlists]
    file delete -force $folder
    file mkdir $folder
    foreach cell [lsearch -all -inline -exact -not $leakage::cells SI_BUF_X2] {
        file copy [file join $cases $cell.spice] $folder
    }
    leakage::main [list $folder [file join [temporaryDirectory] leakage]]
} -cleanup {
    file delete -force $folder
} -returnCodes error -result "leakage: cell SI_BUF_X2: no extracted netlist at [file join [temporaryDirectory] leakage_netlists SI_BUF_X2.spice]"

test leakage-bench-2 {the bench wants its netlists and output folder} -body {
    catch {exec [info nameofexecutable] [file join $root benches leakage.tcl]} message
    set message
} -result {usage: tclsh benches/leakage.tcl NETLISTS OUTDIR}

# The stand-in kit of the sizing tests has the sections but no models, so
# every ngspice run fails. Which of the first four fails first is left to
# the machine.
test leakage-bench-3 {a kit without models stops the run with the failed run named} -body {
    set folder [file join [temporaryDirectory] leakage_nomodels]
    file delete -force $folder
    set status [catch {exec env PDK_ROOT=[file join $root tests cases sizing pdk] [info nameofexecutable] \
                           [file join $root benches leakage.tcl] $cases $folder} message]
    list $status [file exists [file join $folder leakage_table.rst]] $message
} -cleanup {
    file delete -force $folder
} -match glob -result {1 0 {leakage: * ngspice failed: *}}

test leakage-bench-4 {a missing netlist of the synchroniser without reset names the cell} -body {
    set folder [file join [temporaryDirectory] leakage_netlists]
    file delete -force $folder
    file mkdir $folder
    foreach cell [lsearch -all -inline -exact -not $leakage::cells SI_SYNC2_X1] {
        file copy [file join $cases $cell.spice] $folder
    }
    leakage::main [list $folder [file join [temporaryDirectory] leakage]]
} -cleanup {
    file delete -force $folder
} -returnCodes error -result "leakage: cell SI_SYNC2_X1: no extracted netlist at [file join [temporaryDirectory] leakage_netlists SI_SYNC2_X1.spice]"

cleanupTests
