package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases clock_energy]
set scratch [file join $root build tests clock_energy]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

set argv0 [info script]
source [file join $root benches clock_energy.tcl]

proc femtojoules {energies} {
    list [energy::femtojoules [dict get $energies rise]] [energy::femtojoules [dict get $energies fall]] \
        [dict get $energies conditions]
}

# the hand fixture with some of its text replaced
proc variant {name replacements} {
    set text [netlist::read_text [file join $::cases hand.lib]]
    set changed [string map $replacements $text]
    if {$changed eq $text} {
        error "variant $name changes nothing"
    }
    set path [file join [temporaryDirectory] $name.lib]
    netlist::write_lines $path [list $changed]
    return $path
}

set clock_group {            internal_power () {
                rise_power (slew_template) {
                    index_1 ("0.01, 0.05");
                    values ("0.010, 0.020");
                }
                fall_power (slew_template) {
                    index_1 ("0.01, 0.05");
                    values ("0.030, 0.034");
                }
            }
}

proc conditioned {first second} {
    set low [string map [list "internal_power () \{" "internal_power () \{\n                when : \"$first\";"] \
                 $::clock_group]
    set high [string map [list "internal_power () \{" "internal_power () \{\n                when : \"$second\";" \
                              0.010 0.020 0.020 0.030 0.030 0.040 0.034 0.044] $::clock_group]
    return [list $::clock_group "$low$high"]
}

test energy-hand-1 {rise and fall at 40 ps between index points at 10 and 50 ps, by hand: 17.5 and 33.0 fJ} -body {
    femtojoules [energy::clock_energy [file join $cases hand.lib] HAND_FLOP]
} -result {17.5 33.0 none}

test energy-units-1 {the same tables in fF, mV and ps, indexed by their template, give the same energies} -body {
    femtojoules [energy::clock_energy [file join $cases units.lib] HAND_FLOP]
} -result {17.5 33.0 none}

test energy-units-2 {a capacitive load unit that Liberty does not know fails} -body {
    energy::clock_energy [variant farads {"(1, pf)" "(1, nf)"}] HAND_FLOP
} -returnCodes error -result {energy: farads.lib: capacitive load unit 'nf' is none of ff, pf}

test energy-units-3 {a library without a voltage unit fails} -body {
    energy::clock_energy [variant volts {{voltage_unit : "1V";} {}}] HAND_FLOP
} -returnCodes error -result {liberty: volts.lib has 0 attributes voltage_unit, not one}

test energy-missing-1 {a clock pin without an internal_power group fails} -body {
    energy::clock_energy [file join $cases hand.lib] OTHER_FLOP
} -returnCodes error -result {energy: pin CLK of OTHER_FLOP in hand.lib has no internal_power group}

test energy-missing-2 {a group without its fall_power table fails} -body {
    energy::clock_energy [variant no_fall {fall_power other_power}] HAND_FLOP
} -returnCodes error -result {liberty: pin CLK of HAND_FLOP in no_fall.lib has 0 groups fall_power (), not one}

test energy-missing-3 {a cell that the file does not hold fails} -body {
    energy::clock_energy [file join $cases hand.lib] NOKIT_FLOP
} -returnCodes error -result {energy: hand.lib holds no cell NOKIT_FLOP}

test energy-garbled-1 {a garbled number in the values fails} -body {
    energy::clock_energy [variant garbled {0.034 0.03x4}] HAND_FLOP
} -returnCodes error -result {liberty: pin CLK of HAND_FLOP in garbled.lib, fall_power holds '0.03x4' in its values}

test energy-garbled-2 {a garbled number in the index fails} -body {
    energy::clock_energy [variant garbled_index {{"0.01, 0.05"} {"0.01, 0..05"}}] HAND_FLOP
} -returnCodes error -result {liberty: pin CLK of HAND_FLOP in garbled_index.lib, rise_power holds '0..05' in its index}

test energy-when-1 {groups with D held low and high give their mean} -body {
    femtojoules [energy::clock_energy [variant held [conditioned !D D]] HAND_FLOP]
} -result {22.5 38.0 {!D D}}

test energy-when-2 {a condition other than D held fails} -body {
    energy::clock_energy [variant reset [conditioned !RN RN]] HAND_FLOP
} -returnCodes error -result {energy: pin CLK of HAND_FLOP in reset.lib: internal_power conditions '!RN', 'RN' are not D held low and high}

test energy-slew-1 {40 ps in ns takes the value of the index point at 0.04 ns, and a slew outside the index fails} -body {
    list [energy::interpolate {0.01 0.04 0.12} {1.1 2.3 3.0} [expr {40e-12 / 1e-9}] test] \
        [catch {energy::interpolate {0.01 0.04 0.12} {1.1 2.3 3.0} 0.2 test} message] $message
} -result {2.3 1 {energy: test: the slew 0.2 lies outside the index 0.01 to 0.12}}

test energy-table-1 {the table says which command generates it} -body {
    lindex [energy::table_lines [list {tt_025C_1v80 tt_025C_1v80 1 2 3 4 5 18 0.17}]] 0
} -result {.. Generated by make clock-energy from benches/clock_energy.tcl. Do not edit.}

foreach path [glob -nocomplain -directory [temporaryDirectory] *.lib] {
    file delete $path
}
file delete -force $scratch
cleanupTests
