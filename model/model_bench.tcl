#!/usr/bin/env tclsh

source [file join [file dirname [info script]] model_measures.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

# SETTINGS
set sweep_offsets 33          ;# -8 to +8 mV in 0.5 mV steps
set sweep_seeds {1 2 3 4}
set ripple_amplitude 0.010    ;# V on VDD
set ripple_hz 1.0e5
set ripple_repeats 16
set ripple_offset 0.008       ;# V at the input
set model_seed 1

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

proc environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
    return $env($name)
}

# BLOCK RUNS
proc block_runs {folder} {
    global root
    set params [file join $folder kunoff.params]
    if {[catch {exec tclsh [file join $root model model_params.tcl] $params 2>@1} message]} {
        fail "block runs: $message"
    }
    puts $message
    return $params
}

# MODEL
proc compile_model {folder} {
    global root
    set image [file join $folder model.vvp]
    set sources {}
    foreach file {rtl/kunoff_search_aon.sv rtl/kunoff_search_core.sv rtl/kunoff_search.sv sim/sg13g2_slgcp_1.v sim/sg13g2_dlhrq_1.v model/kunoff_model.sv model/kunoff_model_bench.sv} {
        lappend sources [file join $root $file]
    }
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        if {![file exists $image]} {
            fail "iverilog: $message"
        }
    }
    return $image
}

# Runs the bench; returns its figure lines and leaves its records in OUT.
proc run_model {image params seed out args} {
    set log [file rootname $out].log
    set command [list vvp -n $image +params=$params +noise_seed=$seed +out=$out {*}$args]
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        fail "model run failed ($message), see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {(?i)^.*(fatal|error).*$} $text line]} {
        fail "model run: '$line', see $log"
    }
    return [model::read_figures $log]
}

# TRANSISTOR CALIBRATION
# benches/cal.sp with every include written out, on the run's own header and
# netlist, at the offset of the row.
proc inline {path} {
    global root
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split [regsub -all {\$ROOT\M|\$\{ROOT\}} $text $root] "\n"] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> file]} {
            lappend lines "* $line"
            lappend lines [inline [file join [file dirname $path] $file]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines "\n"]
}

proc transistor_code {folder} {
    global root
    set folder [file normalize $folder]
    set text [inline [file join $root benches cal.sp]]
    set lines [split $text "\n"]
    set body {}
    foreach line [lrange $lines 1 end] {
        # the row gives the offset through the header
        if {[regexp -nocase {^\.param\s+vos\s*=} $line]} continue
        lappend body $line
    }
    set deck [file join $folder cal.sp]
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".include [environment SIGNOFF_HEADER]"
    puts $handle ".include [environment SIGNOFF_NETLIST]"
    puts $handle [join $body "\n"]
    close $handle

    # ngspice runs in the run folder, where the deck's wrdata writes its trace
    set log [file join $folder cal.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        fail "transistor calibration: ngspice failed ($message), see $log"
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {[regexp -line {(?i)^(error.*|.*failed!.*|.*timestep too small.*)$} $output line]} {
        fail "transistor calibration: '$line', see $log"
    }
    set figures [model::read_figures $log]
    foreach name {code ovr residual_mv} {
        if {![dict exists $figures $name]} {
            fail "transistor calibration gave no $name, see $log"
        }
    }
    return $figures
}

# BENCHES
proc bench_model {folder} {
    global model_seed
    set vos [environment SIGNOFF_VOS]
    set params [block_runs $folder]
    set image [compile_model $folder]
    set figures [run_model $image $params $model_seed [file join $folder model_cal.dat] +vos_from=$vos]
    set runs [model::read_runs [file join $folder model_cal.dat]]
    set model_code [expr {int([dict get [lindex $runs 0] code])}]
    foreach name {dac_range_mv dac_lsb_uv} {
        if {![dict exists $figures $name]} {
            fail "the model printed no $name"
        }
    }

    set transistor [transistor_code $folder]
    set transistor_code [expr {int(round([dict get $transistor code]))}]
    puts "model_code = $model_code"
    puts "transistor_code = $transistor_code"
    puts "transistor_residual_mv = [dict get $transistor residual_mv]"
    puts "dac_range_mv = [dict get $figures dac_range_mv]"
    puts "dac_lsb_uv = [dict get $figures dac_lsb_uv]"
    puts "code_error_lsb = [model::code_error $model_code $transistor_code]"
}

proc bench_sweep {folder} {
    global sweep_offsets sweep_seeds
    set params [block_runs $folder]
    set image [compile_model $folder]
    set runs {}
    set data [open [file join $folder sweep.dat] w]
    puts $data "vos_mv seed code ovr lock_us residual_mv"
    foreach seed $sweep_seeds {
        set out [file join $folder sweep_seed$seed.dat]
        run_model $image $params $seed $out +vos_from=-0.008 +vos_to=0.008 +offsets=$sweep_offsets
        set records [model::read_runs $out]
        if {[llength $records] != $sweep_offsets} {
            fail "seed $seed gave [llength $records] calibrations, not $sweep_offsets"
        }
        foreach record $records {
            puts $data [format "%.3f %d %d %d %.3f %.4f" [expr {[dict get $record vos] * 1e3}] $seed \
                [expr {int([dict get $record code])}] [expr {int([dict get $record ovr])}] \
                [dict get $record lock_us] [expr {[dict get $record settled] * 1e3}]]
        }
        set runs [concat $runs $records]
    }
    close $data
    puts "calibrations = [llength $runs]"
    puts "residual_mv = [model::worst_residual $runs]"
}

proc bench_ripple {folder} {
    global ripple_amplitude ripple_hz ripple_repeats ripple_offset model_seed
    set params [block_runs $folder]
    set image [compile_model $folder]
    set out [file join $folder ripple.dat]
    run_model $image $params $model_seed $out +vos_from=$ripple_offset +repeats=$ripple_repeats \
        +ripple=$ripple_amplitude +ripple_hz=$ripple_hz
    set runs [model::read_runs $out]
    if {[llength $runs] != $ripple_repeats} {
        fail "ripple gave [llength $runs] calibrations, not $ripple_repeats"
    }
    set codes {}
    foreach run $runs { lappend codes [expr {int([dict get $run code])}] }
    puts "codes: [lsort -integer $codes]"
    puts "spread_mv = [model::spread $runs]"
}

if {[llength $argv] != 1 || [lindex $argv 0] ni {model sweep ripple}} {
    fail "usage: model_bench.tcl model|sweep|ripple"
}
set folder [environment SIGNOFF_DIR]
environment SIGNOFF_HEADER
environment SIGNOFF_NETLIST
if {[catch {bench_[lindex $argv 0] $folder} message]} {
    fail $message
}
