source [file join [file dirname [file normalize [info script]]] stage.tcl]

namespace eval char {
    variable corners {
        tt_025C_1v80 {section tt temperature 25 vdd 1.80 settle_ns 1.5 settle_ns_per_pf 20 process 1}
        ss_125C_1v60 {section ss temperature 125 vdd 1.60 settle_ns 2.5 settle_ns_per_pf 40 process 1}
        ss_n40C_1v60 {section ss temperature -40 vdd 1.60 process 1}
        ff_n40C_1v95 {section ff temperature -40 vdd 1.95 process 1}
        ff_125C_1v95 {section ff temperature 125 vdd 1.95 process 1}
    }

    # Liberty is written at these; the others serve make corners
    variable ci_corners {tt_025C_1v80 ss_125C_1v60}

    # index values in ns and pF
    variable slews {0.01 0.04 0.12 0.35 1.0}
    variable loads {0.0005 0.0025 0.008 0.025 0.075}
    variable constraint_slews {0.01 0.12 1.0}

    # one slew and load for the pin capacitances
    variable capacitance_slew 0.12
    variable capacitance_load 0.0005

    variable push_out 0.10
    variable shared_margin_ns 0.003
    variable settled_fraction 0.02
    variable judged_fraction 0.10
    variable resolution_ns 0.00025
    variable first_step_ns 0.005
    variable expansions 10
    variable max_step_ps 5
    variable search_step_ps 10
    variable leakage_hold_ns 100000
    variable leakage_floor 1e-15
    variable timing_options "method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6 gmin=1e-12"
    variable leakage_options "method=gear reltol=1e-3 abstol=1e-15 vntol=1e-12 gmin=1e-15"
    variable workers 8

    variable cells {
        SI_INV_X1 {
            kind combinational input A output Y function "!A" sense negative_unate
        }
        SI_INV_X2 {
            kind combinational input A output Y function "!A" sense negative_unate
        }
        SI_INV_X4 {
            kind combinational input A output Y function "!A" sense negative_unate
        }
        SI_BUF_X2 {
            kind combinational input A output X function "A" sense positive_unate
        }
        SI_TIEHL {
            kind tie outputs {HI 1 LO 0}
        }
        SI_TAP {
            kind physical
        }
        SI_FILL1 {
            kind physical
        }
        SI_SYNC2_X1 {
            kind synchroniser clock CLK data D reset "" output Q first q1 stages 2 variant SI_STAGE
        }
        SI_SYNC2R_X1 {
            kind synchroniser clock CLK data D reset RN output Q first q1 stages 2 variant SI_STAGE_R
        }
    }
}

# A first-stage variant is characterised like a one-stage cell, though it
# is no cell of the library.
proc char::cell {name} {
    variable cells
    if {[dict exists $cells $name]} {
        return [dict get $cells $name]
    }
    if {[dict exists $stage::variants $name]} {
        return [dict create kind synchroniser clock CLK data D reset [dict get $stage::variants $name reset] \
                    output Q first q1 stages 1]
    }
    error "char: $name is not a cell of the library"
}

proc char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "char: no corner $name"
    }
    return [dict get $corners $name]
}

proc char::inputs {name} {
    set cell [cell $name]
    switch -- [dict get $cell kind] {
        combinational { return [list [dict get $cell input]] }
        synchroniser {
            return [lsearch -all -inline -not -exact \
                        [list [dict get $cell clock] [dict get $cell data] [dict get $cell reset]] ""]
        }
        default { return {} }
    }
}

proc char::has_reset {name} {
    set cell [cell $name]
    return [expr {[dict exists $cell reset] && [dict get $cell reset] ne ""}]
}

proc char::outputs {name} {
    set cell [cell $name]
    switch -- [dict get $cell kind] {
        combinational { return [list [dict get $cell output]] }
        synchroniser { return [list [dict get $cell output]] }
        tie { return [dict keys [dict get $cell outputs]] }
        default { return {} }
    }
}

# A straight ramp whose 20 to 80 % time is the slew runs from rail to rail
# in slew / 0.6.
proc char::ramp {slew} {
    return [expr {$slew / 0.6}]
}

proc char::settle {corner load} {
    set settings [corner $corner]
    return [expr {[dict get $settings settle_ns] + [dict get $settings settle_ns_per_pf] * $load}]
}
