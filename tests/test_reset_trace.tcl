#!/usr/bin/env tclsh

source [file join [file dirname [info script]] check.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches unknown_outputs.tcl]
source [file join $root benches icarus_cells.tcl]

set cases [file join $root tests cases]

# UNKNOWN OUTPUT COUNT
set bits [unknown_outputs [file join $cases reset_known.trace]]
check known_outputs [expr {[llength $bits] == 0}] "got $bits"

# A bit unknown in two samples counts once, beside a Z on another output.
set bits [unknown_outputs [file join $cases reset_repeated_unknown.trace]]
check repeated_unknown [expr {$bits eq [list {CODE[3]} {LOCK[0]}]}] "got $bits"

# The leftmost character is the top bit, and the last sample counts.
set bits [unknown_outputs [file join $cases reset_last_sample.trace]]
check last_sample_top_bit [expr {$bits eq [list {MSB[14]}]}] "got $bits"

expect_error short_value {unknown_outputs [file join $cases reset_short_value.trace]} "*bad value*CODE*"
expect_error no_end {unknown_outputs [file join $cases reset_no_end.trace]} "*without its end line*"
expect_error garbled_value {unknown_outputs [file join $cases reset_garbled.trace]} "*bad value*LSB*"
expect_error no_samples {unknown_outputs [file join $cases reset_no_samples.trace]} "*no samples*"
expect_error stray_line {unknown_outputs [file join $cases reset_stray_line.trace]} "*cannot read*"
expect_error missing_trace {unknown_outputs [file join $cases no_such.trace]} "*no such file*"

# CELL MODELS FOR ICARUS
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reset_trace_test_[pid]]
file mkdir $folder
set target [file join $folder cells.v]
icarus_cells [file join $cases stdcell_timing.v] $target
set handle [open $target r]
set text [read $handle]
close $handle
check no_specify [expr {![regexp {specify|ifnone|\$setuphold} $text]}] "a timing block is left"
check delayed_tied [expr {[regexp {assign delayed_D = D;} $text] && [regexp {assign delayed_CLK = CLK;} $text]}] "delayed nets not tied"
check cells_kept [expr {[regexp -all {\mendmodule\M} $text] == 2 && [regexp {not \(Y, A\);} $text]}] "cell bodies changed"
expect_error missing_cells {icarus_cells [file join $cases no_such.v] $target} "*no such file*"
file delete -force $folder

finish
