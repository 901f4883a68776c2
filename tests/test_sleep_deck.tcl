#!/usr/bin/env tclsh

source [file join [file dirname [info script]] check.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

# COPIES OF THE SLEEP DECK
# The deck and the SPICE levels that it includes are copied into a folder of
# their own, with or without the always-on part's netlist, and ngspice must
# stop at the missing file and name it. ngspice also looks for an include
# beside the files read before it, so nothing in the copy may lead back into
# the project.
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sleep_deck_test_[pid]]
file mkdir [file join $folder benches] [file join $folder spice] [file join $folder build aon]
file copy [file join $root benches sleep.sp] [file join $folder benches sleep.sp]
foreach path [glob [file join $root spice *.sp]] {
    file copy $path [file join $folder spice]
}

proc run_deck {pdk_root} {
    global env folder
    set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    set env(PDK_ROOT) $pdk_root
    set code [catch {exec ngspice -b [file join $folder benches sleep.sp] 2>@1} output]
    set env(PDK_ROOT) $saved
    return [list $code $output]
}

proc expect_stop {name pdk_root file} {
    lassign [run_deck $pdk_root] code output
    check $name [expr {$code != 0 && [string match "*Could not find include file*$file*" $output]}] \
        "exit [expr {$code ? "non-zero" : 0}], output: [string range $output 0 300]"
}

if {![info exists env(PDK_ROOT)] || ![file readable [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]} {
    check kit_cells 0 "PDK_ROOT does not hold the kit's cell netlists"
    finish
}

expect_stop no_logic_netlist $env(PDK_ROOT) build/aon/kunoff_search_aon.spice

set handle [open [file join $folder build aon kunoff_search_aon.spice] w]
close $handle
expect_stop no_cell_library [file join $folder no_kit] sg13g2_stdcell.spice

file delete -force $folder
finish
