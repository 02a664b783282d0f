package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set probes {m1 m1b q1 m2 m2b}
set stage_labels {m1 m1b q1 q1b m2 m2b q2 q2b}

# Nets of a flat Magic extraction of the cell in a GDS file. signoff extract
# writes no netlist for a layout that fails lvs, so Magic extracts it here.
proc extracted_nets {gds cell folder} {
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        "gds read $gds" \
        "load $cell" \
        "select top cell" \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice -o [file join $folder $cell.spice]" \
        "quit -noprompt"] \n]
    close $channel
    exec sh -c "cd [list $folder] && magic -dnull -noconsole -rcfile [list $::magicrc] [list $script] </dev/null >extract.log 2>&1"
    set channel [open [file join $folder $cell.spice]]
    set nets {}
    foreach line [split [read $channel] \n] {
        if {[string match X* $line]} {
            lappend nets {*}[lrange $line 1 4]
        }
    }
    close $channel
    return [lsort -unique $nets]
}

proc missing_probes {nets {probes ""}} {
    if {$probes eq ""} {
        set probes $::probes
    }
    set missing {}
    foreach probe $probes {
        if {$probe ni $nets} {
            lappend missing $probe
        }
    }
    return $missing
}

# Runs a cell script of a layout copy in Magic, writing into the copy's build.
proc build_copy {copy cell} {
    set build [file join $copy build]
    file mkdir [file join $build run]
    exec sh -c "cd [list [file join $build run]] && SITESYNC_BUILD=[list $build] SITESYNC_CELL=$cell \
        magic -dnull -noconsole -rcfile [list $::magicrc] [list [file join $copy layout run.tcl]] </dev/null >magic.log 2>&1"
    return [file join $build gds $cell.gds]
}

test labels-clean {the built SI_SYNC2R_X1 keeps every probed net by name} -body {
    set gds [file join $root build gds SI_SYNC2R_X1.gds]
    missing_probes [extracted_nets $gds SI_SYNC2R_X1 [file join $root build tests labels clean]]
} -result {}

test labels-reset-cut {the layout with the reset cut still names every probed net} -body {
    set copy [file join $root build tests labels cut]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root layout] [file join $root tech] $copy
    exec patch -s -p1 -d $copy -i [file join $root tests faults sync2r_reset_cut.patch]
    missing_probes [extracted_nets [build_copy $copy SI_SYNC2R_X1] SI_SYNC2R_X1 [file join $copy extract]]
} -result {}

test labels-reset-cut-splits {the cut layout has the second stage's reset as a net apart from RN} -body {
    set nets [extracted_nets [file join $root build tests labels cut build gds SI_SYNC2R_X1.gds] \
        SI_SYNC2R_X1 [file join $root build tests labels recount]]
    expr {[llength $nets] - [llength [extracted_nets [file join $root build gds SI_SYNC2R_X1.gds] \
        SI_SYNC2R_X1 [file join $root build tests labels clean]]]}
} -result 1

test labels-sync2-clean {the built SI_SYNC2_X1 keeps every stage label by name} -body {
    set gds [file join $root build gds SI_SYNC2_X1.gds]
    missing_probes [extracted_nets $gds SI_SYNC2_X1 [file join $root build tests labels sync2]] $stage_labels
} -result {}

test labels-sync2-loop-min-width {SI_SYNC2_X1 with its loops at minimum width still names every stage net} -body {
    set copy [file join $root build tests labels narrow]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root layout] [file join $root tech] [file join $root cells] $copy
    exec patch -s -p1 -d $copy -i [file join $root tests faults loop_min_width.patch]
    set gds [build_copy $copy SI_SYNC2_X1]
    missing_probes [extracted_nets $gds SI_SYNC2_X1 [file join $copy extract]] $stage_labels
} -result {}

test labels-missing-gds {a missing layout stops the extraction} -body {
    extracted_nets [file join $root build tests labels none.gds] SI_SYNC2R_X1 [file join $root build tests labels none]
} -returnCodes error -match glob -result {couldn't open "*SI_SYNC2R_X1.spice": no such file or directory}

file delete -force [file join $root build tests labels]
cleanupTests
