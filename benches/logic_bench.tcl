#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here icarus.tcl]
source [file join $here logic_results.tcl]

set root   [file dirname $here]
set rtl    [lmap name {kunoff_search_aon kunoff_search_core kunoff_search} {file join $root rtl $name.sv}]
set model  [file join $root model kunoff_model.sv]
set bench  [file join $root benches kunoff_logic_tb.sv]
set params_script [file join $root model model_params.tcl]
set noise_seed 1

if {[catch {
    set folder [run_folder]
    foreach path [concat $rtl [list $model $bench $params_script]] {
        if {![file readable $path]} {
            error "no $path"
        }
    }
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }

    # MODEL PARAMETERS
    set params [file join $folder kunoff.params]
    file delete $params
    run_logged [file join $folder model_params.log] tclsh $params_script $params
    if {![file readable $params]} {
        error "the parameter script wrote no $params"
    }

    # SIMULATION
    # Every case runs without noise, then the calibrations again with the
    # model's seeded noise.
    set models [icarus_cell_models $folder]
    set binary [icarus_compile $folder logic [concat $models $rtl [list $model $bench]]]
    set common [list +params=$params +vdd=$env(SIGNOFF_VDD)]

    set quiet [file join $folder logic_quiet.results]
    set noisy [file join $folder logic_noisy.results]
    file delete $quiet $noisy
    icarus_run $folder logic_quiet $binary [concat $common [list +noise_seed=0 +results=$quiet]]
    icarus_run $folder logic_noisy $binary [concat $common [list +noise_seed=$noise_seed +noisy +results=$noisy]]

    set failed [concat [logic_results $quiet] [logic_results $noisy]]
} message]} {
    puts stderr "logic bench: $message"
    exit 1
}

foreach {name detail} $failed {
    puts "failed: $name, $detail"
}
puts "failures = [expr {[llength $failed] / 2}]"
