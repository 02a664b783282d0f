set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join $here growth.tcl]
source [file join $here meta.tcl]

# The first master's tau and window come from the fit of both data edges,
# the other latches' from their growth in the holding phase.
proc char::metastability {results figures corner name} {
    foreach edge {rise fall} {
        foreach side {early late} {
            set growth [dict get $results [list $corner $name meta $edge $side data] growth]
            puts [format "metastability %s %s: %s edge, %s side, tau %.4g ps, growth %.4g ps, residual %.3g %%" \
                      $corner $name $edge $side [expr {[dict get $figures tau_${edge}_$side] * 1e12}] \
                      [expr {$growth * 1e12}] [dict get $figures residual_${edge}_${side}_percent]]
        }
    }
    if {$corner eq $meta::window_check_corner} {
        set edge [meta::window_edge $figures "cell $name, corner $corner"]
        set sides [dict create]
        foreach side {early late} {
            set key [list $corner $name meta $edge $side clock]
            if {![dict exists $results $key]} {
                error "char: cell $name, corner $corner: no second deck of the $edge edge's $side side"
            }
            dict set sides $side [dict get $results $key]
        }
        set estimate [meta::window_check [dict get $figures window_$edge] $sides "cell $name, corner $corner, $edge edge"]
        puts [format "metastability %s %s: %s edge window %.4g ps, second deck %.4g ps" $corner $name $edge \
                  [expr {[dict get $figures window_$edge] * 1e12}] [expr {$estimate * 1e12}]]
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
    set circuits [dict create]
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
            dict set circuits $corner $name [dict create library $library netlist $path ports $ports]
            foreach job [meta::plan $corner $name] {
                lappend jobs [dict merge $job [dict get $circuits $corner $name]]
            }
        }
    }
    lassign [run_workers [assign $jobs $workers] [file join $folder runs]] results runs times

    # fits
    set fits [dict create]
    foreach corner $chosen {
        foreach name $names {
            dict set fits $corner $name [meta::edge_figures $results $corner $name [file join $folder sweeps]]
        }
    }

    # The second deck waits for the fit, which names the edge that sets
    # Liberty's window.
    set checks {}
    if {$meta::window_check_corner in $chosen} {
        set corner $meta::window_check_corner
        foreach name $names {
            set edge [meta::window_edge [dict get $fits $corner $name] "cell $name, corner $corner"]
            foreach job [meta::window_jobs $corner $name $edge] {
                lappend checks [dict merge $job [dict get $circuits $corner $name]]
            }
        }
    }
    if {[llength $checks]} {
        lassign [run_workers [assign $checks $workers] [file join $folder runs window]] checked checked_runs \
            checked_times
        set results [dict merge $results $checked]
        incr runs $checked_runs
        dict for {kind milliseconds} $checked_times {
            dict incr times $kind $milliseconds
        }
    }

    # figures
    set figures [dict create]
    foreach corner $chosen {
        foreach name $names {
            set attributes [metastability $results [dict get $fits $corner $name] $corner $name]
            dict set figures $corner $name $attributes
            dict for {attribute seconds} $attributes {
                puts [format "metastability %s %s: %s %.4g ps" $corner $name $attribute [expr {$seconds * 1e12}]]
            }
        }
    }
    netlist::write_lines [file join $folder metastability.tcl] [list $figures]
    puts "metastability: $runs transients in [expr {[llength $jobs] + [llength $checks]}] jobs"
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
