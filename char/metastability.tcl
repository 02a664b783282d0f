set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join $here growth.tcl]
source [file join $here meta.tcl]

# The first master's tau and window come from the fit of both data edges of
# the cell's first-stage variant, the other latches' from their growth in
# the holding phase on the cell itself. The window's delay is counted from
# the CLK pin of the variant's reference cell, so it holds only for that
# cell until it is moved by another cell's clock insertion.
proc char::metastability {results fits corner name} {
    set variant [dict get [cell $name] variant]
    set reference [dict get [stage::variant $variant] reference]
    if {$name ne $reference} {
        error "char: cell $name: the window delay of $variant is measured on $reference and not yet moved by $name's clock insertion"
    }
    set figures [dict get $fits $corner $variant]
    set attributes [dict create metastability_tau [dict get $figures tau] \
                        metastability_window [dict get $figures window] \
                        metastability_window_delay [dict get $figures delay]]
    set checked [dict get [meta::cell $name] slope]
    if {$checked ne ""} {
        set latch [dict get $results [list $corner $name latch $checked]]
        dict for {side slope} [dict get $latch slopes] {
            puts [format "metastability %s %s: %s %s the balance, pair %.4g ps, output slope %.4g ps" \
                      $corner $name $checked $side [expr {[dict get $latch $side] * 1e12}] [expr {$slope * 1e12}]]
        }
    }
    foreach latch [dict keys [dict get [meta::cell $name] latches]] {
        dict set attributes metastability_tau_$latch [dict get $results [list $corner $name latch $latch] tau]
    }
    return $attributes
}

# Each side of the variant's fit against its own growth, and on the window
# check corner the second deck of the edge that sets the window, all run on
# the variant's reference cell.
proc char::variant_report {results figures corner variant reference} {
    foreach edge {rise fall} {
        foreach side {early late} {
            set growth [dict get $results [list $corner $reference meta $edge $side data] growth]
            puts [format "metastability %s %s: %s edge, %s side, tau %.4g ps, growth %.4g ps, residual %.3g %%" \
                      $corner $variant $edge $side [expr {[dict get $figures tau_${edge}_$side] * 1e12}] \
                      [expr {$growth * 1e12}] [dict get $figures residual_${edge}_${side}_percent]]
        }
    }
    if {$corner ne $meta::window_check_corner} {
        return
    }
    set edge [meta::window_edge $figures "variant $variant, corner $corner"]
    set sides [dict create]
    foreach side {early late} {
        set key [list $corner $reference meta $edge $side clock]
        if {![dict exists $results $key]} {
            error "char: variant $variant, corner $corner: no second deck of the $edge edge's $side side"
        }
        dict set sides $side [dict get $results $key]
    }
    set estimate [meta::window_check [dict get $figures window_$edge] [dict get $figures delay] $sides \
                      "variant $variant, corner $corner, $edge edge"]
    puts [format "metastability %s %s: %s edge window %.4g ps, second deck %.4g ps" $corner $variant $edge \
              [expr {[dict get $figures window_$edge] * 1e12}] [expr {$estimate * 1e12}]]
}

# The first master's fit is shared by every cell of its variant, so its
# jobs are counted under the variant rather than the cell they ran on.
proc char::variant_costs {costs variants} {
    set owners [dict create]
    dict for {variant reference} $variants {
        dict set owners $reference $variant
    }
    return [lmap record $costs {
        lassign $record cell kind runs milliseconds
        if {$kind eq "meta_side" && [dict exists $owners $cell]} {
            set cell [dict get $owners $cell]
        }
        list $cell $kind $runs $milliseconds
    }]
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

    # netlists of the cells; each variant's first master is measured on the
    # whole cell it is cut from
    set names [lmap name [dict keys $cells] {
        expr {[dict get $cells $name kind] eq "synchroniser" ? $name : [continue]}}]
    set netlists [dict create]
    set variants [dict create]
    foreach name $names {
        set path [file normalize [file join $netlist_folder $name.spice]]
        if {![file readable $path]} {
            error "char: cell $name: no extracted netlist at $path"
        }
        dict set netlists $name $path
        set variant [dict get $cells $name variant]
        dict set variants $variant [dict get [stage::variant $variant] reference]
    }
    dict for {variant reference} $variants {
        if {![dict exists $netlists $reference]} {
            error "char: variant $variant is measured on $reference, which is no synchroniser of the library"
        }
    }
    set references [dict values $variants]

    # jobs
    set jobs {}
    set circuits [dict create]
    foreach corner $chosen {
        set library [sizing::model_library $::env(PDK_ROOT) sky130A [dict get [corner $corner] section]]
        dict for {name path} $netlists {
            set ports [netlist::ports char [split [netlist::read_text $path] \n] $name]
            dict set circuits $corner $name [dict create library $library netlist $path ports $ports]
            foreach job [meta::plan $corner $name [expr {$name in $references}]] {
                lappend jobs [dict merge $job [dict get $circuits $corner $name]]
            }
        }
    }
    lassign [run_workers [assign $jobs $workers] [file join $folder runs]] results runs times costs

    # fits
    set fits [dict create]
    foreach corner $chosen {
        dict for {variant reference} $variants {
            dict set fits $corner $variant [meta::edge_figures $results $corner $reference [file join $folder sweeps]]
        }
    }

    # The second deck waits for the fit, which names the edge that sets
    # Liberty's window.
    set checks {}
    if {$meta::window_check_corner in $chosen} {
        set corner $meta::window_check_corner
        dict for {variant reference} $variants {
            set edge [meta::window_edge [dict get $fits $corner $variant] "variant $variant, corner $corner"]
            foreach job [meta::window_jobs $corner $reference $edge] {
                lappend checks [dict merge $job [dict get $circuits $corner $reference]]
            }
        }
    }
    if {[llength $checks]} {
        lassign [run_workers [assign $checks $workers] [file join $folder runs window]] checked checked_runs \
            checked_times checked_costs
        lappend costs {*}$checked_costs
        set results [dict merge $results $checked]
        incr runs $checked_runs
        dict for {kind milliseconds} $checked_times {
            dict incr times $kind $milliseconds
        }
    }

    # figures
    set figures [dict create]
    foreach corner $chosen {
        dict for {variant reference} $variants {
            variant_report $results [dict get $fits $corner $variant] $corner $variant $reference
            dict set figures $corner $variant [dict get $fits $corner $variant]
        }
        foreach name $names {
            set attributes [metastability $results $fits $corner $name]
            dict set figures $corner $name $attributes
            dict for {attribute seconds} $attributes {
                puts [format "metastability %s %s: %s %.4g ps" $corner $name $attribute [expr {$seconds * 1e12}]]
            }
        }
    }
    netlist::write_lines [file join $folder metastability.tcl] [list $figures]
    netlist::write_lines [file join $folder costs.tcl] [list [variant_costs $costs $variants]]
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
