#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here icarus.tcl]
source [file join $here unknown_outputs.tcl]

set root [file dirname $here]
set rtl [lmap name {kunoff_search_aon kunoff_search_core kunoff_search} {file join $root rtl $name.sv}]
if {[llength $argv] > 0} {
    set rtl [lmap path $argv {file normalize $path}]
}
set bench [file join $root benches kunoff_reset_tb.sv]

# The count is taken from the first fall of RST_N on, over output bits.
if {[catch {
    set folder [run_folder]
    foreach path [concat $rtl [list $bench]] {
        if {![file readable $path]} {
            error "no $path"
        }
    }
    set models [icarus_cell_models $folder]
    set netlist [synthesise $rtl $folder]

    set results {}
    foreach {view design} [list rtl $rtl gates [list $netlist]] {
        set trace [file join $folder reset_$view.trace]
        file delete $trace
        set binary [icarus_compile $folder reset_$view [concat $models $design [list $bench]]]
        icarus_run $folder reset_$view $binary [list +trace=$trace]
        lappend results $view [unknown_outputs $trace]
    }
} message]} {
    puts stderr "reset bench: $message"
    exit 1
}

foreach {view bits} $results {
    if {[llength $bits] > 0} {
        puts "$view: unknown bits [join $bits { }]"
    }
    puts "$view: [llength $bits] output bits unknown"
}
foreach {view bits} $results {
    puts "unknown_outputs = [llength $bits]"
}
