#!/usr/bin/env tclsh

source [file join [file dirname [info script]] check.tcl]
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root model model_measures.tcl]
source [file join $root model model_params.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $folder

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# CODE ERROR
set error [model::code_error 1508 1496]
check code_error_known [expr {$error == 12}] "got $error"
set error [model::code_error 1496 1508]
check code_error_other_order [expr {$error == 12}] "got $error"
expect_error code_error_garbled {model::code_error 15x8 1508} {*not a number*}
expect_error code_error_beyond_range {model::code_error 2048 1508} {*not an 11-bit code*}
expect_error code_error_missing {model::code_error "" 1508} {*not a number*}

# RUN RECORDS AND WORST RESIDUAL
set runs [model::read_runs [file join $cases model_runs_good.dat]]
set worst [model::worst_residual $runs]
check residual_known [near $worst 5.0 1e-9] "got $worst mV"
set reversed [model::read_runs [file join $cases model_runs_reversed.dat]]
set worst [model::worst_residual $reversed]
check residual_other_order [near $worst 5.0 1e-9] "got $worst mV"
expect_error runs_nolock {model::read_runs [file join $cases model_runs_nolock.dat]} {*no lock*}
expect_error runs_garbled {model::read_runs [file join $cases model_runs_garbled.dat]} {*not a number*}
expect_error runs_short {model::read_runs [file join $cases model_runs_short.dat]} {*fields*}
expect_error runs_missing {model::read_runs [file join $cases no_such_file.dat]} {*no model run file*}
expect_error residual_empty {model::worst_residual {}} {*no calibration*}

# SPREAD
set spread [model::spread $runs]
check spread_known [near $spread 7.0 1e-9] "got $spread mV"
set spread [model::spread $reversed]
check spread_other_order [near $spread 7.0 1e-9] "got $spread mV"
expect_error spread_single {model::spread [lrange $runs 0 0]} {*two calibrations*}

# PARAMETER CHECKS
set table [model::read_parameters [file join $cases model_params_round.txt]]
set blocks [dict create]
check parameters_round [expr {[catch {model::check_table $table $blocks} message] == 0}] $message
set table [model::read_parameters [file join $cases model_params_no_mid3.txt]]
expect_error parameters_missing {model::check_table $table $blocks} {*no parameter w_mid3*}
set table [model::read_parameters [file join $cases model_params_gm1_zero.txt]]
expect_error parameters_zero {model::check_table $table $blocks} {*gm1 is zero*}
set table [model::read_parameters [file join $cases model_params_gain_high.txt]]
expect_error parameters_range {model::check_table $table $blocks} {*a2 = 500*outside*}
expect_error parameters_nan {model::read_parameters [file join $cases model_params_gain_nan.txt]} {*not a number*}
expect_error parameters_twice {model::read_parameters [file join $cases model_params_twice.txt]} {*a1 twice*}
expect_error parameters_garbled {model::read_parameters [file join $cases model_params_garbled.txt]} {*not a name and a value*}
expect_error parameters_block_named {model::check_parameter chain ks 0.5} {*block chain*ks*}
check parameters_signed [expr {[model::check_parameter comparator vos_cmp -0.004] == -0.004}] "a negative offset is in range"

# DAC CURRENT OF THE BLOCK RUNS
# With 128, 8 and 1 unit weights the current is 2 code - 2047 units, positive
# above mid-scale.
set weights [dict create]
foreach cell [cell_names] {
    dict set weights w_$cell [expr {[string match msb* $cell] ? 128.0 : ([string match mid* $cell] ? 8.0 : 1.0)}]
}
foreach code {0 512 1023 1024 1536 2047} {
    set current [dac_current $weights $code]
    check dac_current_$code [near $current [expr {2 * $code - 2047}] 1e-9] "got $current"
}

# MODEL IN ICARUS
# Round parameters: 20 uV a code at the input, so +8 mV is cancelled between
# codes 1423 and 1424, and a swapped sign or a factor of 2 lands far away.
set image [file join $folder model.vvp]
set sources {}
foreach file {rtl/kunoff_search_aon.sv rtl/kunoff_search_core.sv rtl/kunoff_search.sv sim/sg13g2_slgcp_1.v sim/sg13g2_dlhrq_1.v model/kunoff_model.sv model/kunoff_model_bench.sv} {
    lappend sources [file join $root $file]
}
catch {exec iverilog -g2012 -o $image {*}$sources 2>@1}
check model_compiles [file exists $image] "iverilog wrote no image"

proc model_run {name params args} {
    global folder image
    set out [file join $folder $name.dat]
    set code [catch {exec vvp -n $image +params=$params +out=$out {*}$args 2>@1} log]
    return [list $code $log $out]
}

set round [file join $cases model_params_round.txt]
foreach vos {0.008 -0.008} expected {1423.5 623.5} {
    lassign [model_run cal_$vos $round +noise_seed=0 +vos_from=$vos] code log out
    if {[catch {model::read_runs $out} runs]} {
        check model_code_$vos 0 "$runs, log: $log"
        continue
    }
    set locked [dict get [lindex $runs 0] code]
    check model_code_$vos [expr {abs($locked - $expected) <= 2}] "locked $locked, expected $expected"
    set settled [dict get [lindex $runs 0] settled]
    set ideal [expr {100 * ($vos - 1e-5 - (2 * $locked - 2047) * 1e-9 / 1e-4)}]
    check model_settled_$vos [near $settled $ideal 1e-6] "settled $settled V, expected $ideal V"
}
check model_range [regexp {dac_range_mv = 20\.47} $log] "log: $log"

lassign [model_run no_params ""] code log out
check model_without_parameters [expr {$code != 0 || [string match -nocase *fatal* $log]}] "log: $log"
lassign [model_run missing_weight [file join $cases model_params_no_mid3.txt] +vos_from=0.008] code log out
check model_missing_parameter [expr {[string match -nocase *fatal* $log] && ![file exists $out]}] "log: $log"
lassign [model_run twice [file join $cases model_params_twice.txt] +vos_from=0.008] code log out
check model_parameter_twice [expr {[string match -nocase *twice* $log] && ![file exists $out]}] "log: $log"

file delete -force $folder
finish
