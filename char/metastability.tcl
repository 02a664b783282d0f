set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join $here growth.tcl]
source [file join $here meta.tcl]

# The first master's tau and window come from the fit of both data edges,
# the other latches' from their growth in the holding phase.
proc char::metastability {results corner name folder} {
    set figures [meta::edge_figures $results $corner $name $folder]
    foreach edge {rise fall} {
        foreach side {early late} {
            set growth [dict get $results [list $corner $name meta $edge $side data] growth]
            puts [format "metastability %s %s: %s edge, %s side, tau %.4g ps, growth %.4g ps, residual %.3g %%" \
                      $corner $name $edge $side [expr {[dict get $figures tau_${edge}_$side] * 1e12}] \
                      [expr {$growth * 1e12}] [dict get $figures residual_${edge}_${side}_percent]]
        }
    }
    if {$corner eq $meta::window_check_corner} {
        set sides [dict create]
        foreach side {early late} {
            dict set sides $side [dict get $results [list $corner $name meta rise $side clock]]
        }
        set estimate [meta::window_check [dict get $figures window_rise] $sides "cell $name, corner $corner, rise edge"]
        puts [format "metastability %s %s: rise edge window %.4g ps, second deck %.4g ps" $corner $name \
                  [expr {[dict get $figures window_rise] * 1e12}] [expr {$estimate * 1e12}]]
    }
    set checked [dict get [meta::cell $name] slope]
    if {$checked ne ""} {
        set latch [dict get $results [list $corner $name latch $checked]]
        dict for {side slope} [dict get $latch slopes] {
            puts [format "metastability %s %s: %s %s the balance, pair %.4g ps, output slope %.4g ps" \
                      $corner $name $checked $side [expr {[dict get $latch $side] * 1e12}] [expr {$slope * 1e12}]]
        }
    }
    set attributes [dict create metastability_tau [dict get $figures tau] \
                        metastability_window [dict get $figures window]]
    foreach latch [dict keys [dict get [meta::cell $name] latches]] {
        dict set attributes metastability_tau_$latch [dict get $results [list $corner $name latch $latch] tau]
    }
    return $attributes
}

proc char::metastability_main {arguments} {
    variable cells
    variable ci_corners
    variable workers
    if {[llength $arguments] < 2} {
        error "usage: tclsh char/metastability.tcl NETLISTS OUTDIR ?CORNER ...?"
    }
    set arguments [lassign $arguments netlist_folder folder]
    set chosen [expr {[llength $arguments] ? $arguments : $ci_corners}]
    if {![info exists ::env(PDK_ROOT)]} {
        error "char: PDK_ROOT is not set"
    }
    set folder [file normalize $folder]
    file delete -force [file join $folder runs] [file join $folder sweeps]
    file mkdir [file join $folder sweeps]

    # jobs
    set jobs {}
    set names [lmap name [dict keys $cells] {
        expr {[dict get $cells $name kind] eq "synchroniser" ? $name : [continue]}}]
    foreach corner $chosen {
        set library [sizing::model_library $::env(PDK_ROOT) sky130A [dict get [corner $corner] section]]
        foreach name $names {
            set path [file normalize [file join $netlist_folder $name.spice]]
            if {![file readable $path]} {
                error "char: cell $name: no extracted netlist at $path"
            }
            set ports [netlist::ports char [split [netlist::read_text $path] \n] $name]
            foreach job [meta::plan $corner $name] {
                lappend jobs [dict merge $job [dict create library $library netlist $path ports $ports]]
            }
        }
    }
    lassign [run_workers [assign $jobs $workers] [file join $folder runs]] results runs times

    # figures
    set figures [dict create]
    foreach corner $chosen {
        foreach name $names {
            set attributes [metastability $results $corner $name [file join $folder sweeps]]
            dict set figures $corner $name $attributes
            dict for {attribute seconds} $attributes {
                puts [format "metastability %s %s: %s %.4g ps" $corner $name $attribute [expr {$seconds * 1e12}]]
            }
        }
    }
    netlist::write_lines [file join $folder metastability.tcl] [list $figures]
    puts "metastability: $runs transients in [llength $jobs] jobs"
    dict for {kind milliseconds} $times {
        puts [format "metastability: %-10s jobs took %6.1f s in all, loading the circuits included" $kind \
                  [expr {$milliseconds / 1000.0}]]
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {char::metastability_main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
