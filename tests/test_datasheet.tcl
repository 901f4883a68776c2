#!/usr/bin/env tclsh

source [file join [file dirname [info script]] check.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases datasheet]
set script [file join $root scripts datasheet.tcl]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_test_[pid]]
file mkdir $folder

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Runs the script on the cases, with files replaced as given, and returns its
# exit code, its error output and the datasheet.
proc run {args} {
    global cases script folder
    set files [dict create \
        channel [file join $cases channel.csv] \
        comparator [file join $cases comparator.csv] \
        crossings [file join $cases crossings.csv] \
        mismatch [file join $cases mismatch.csv]]
    foreach {key path} $args { dict set files $key $path }
    set out [file join $folder datasheet.md]
    file delete $out
    set command [list tclsh $script -run "the test run" -out $out \
        -limits [file join $cases limits.toml] \
        -comparator_limits [file join $cases comparator_limits.toml] \
        -crossing_limits [file join $cases crossing_limits.toml]]
    dict for {key path} $files {
        if {$path ne "none"} { lappend command -$key $path }
    }
    set code [catch {exec {*}$command 2>@1} message]
    set text [expr {[file exists $out] ? [slurp $out] : ""}]
    return [list $code $message $text]
}

proc row_of {text about} {
    foreach line [split $text \n] {
        if {[string match "| $about |*" $line]} { return $line }
    }
    return ""
}

# KNOWN ANSWERS
lassign [run] code message text
check "clean run" [expr {$code == 0}] $message
check "residual by corner, mismatch worst and sigma" \
    [expr {[row_of $text Residual] eq "| Residual | at most 15 | 4.5 | 6.25 | 7.75 | 7.75 | 2.363 | mV | schematics, extracted comparator |"}] \
    [row_of $text Residual]
check "worst lock time in either order" \
    [expr {[row_of $text "Lock time"] eq "| Lock time | at most 10 | 7.125 | 7.5 | 6.625 |  |  | us | schematics, extracted comparator |"}] \
    [row_of $text "Lock time"]
check "row at one corner" \
    [expr {[row_of $text Current] eq "| Current | at most 260 | 116.5 | not run | not run |  |  | uA | schematics, extracted comparator |"}] \
    [row_of $text Current]
check "samples and no corners: typ alone" \
    [expr {[row_of $text "Ripple (stretch)"] eq "| Ripple (stretch) | at most 2 | 3.5 | not run | not run | 3.5 | 0.7071 | mV | model |"}] \
    [row_of $text "Ripple (stretch)"]
check "crossing under a min" \
    [expr {[row_of $text Bandwidth] eq "| Bandwidth | at least 2 | 2.25 | ff_low_cold | 2.25 | 3.5 | MHz |"}] \
    [row_of $text Bandwidth]
check "crossing nearest either end of a range" \
    [expr {[row_of $text "Crossing gain"] eq "| Crossing gain | at least 37, at most 43 | 42.5 | ff_low_cold | 37.75 | 42.5 | dB |"}] \
    [row_of $text "Crossing gain"]
check "mismatch run" \
    [expr {[row_of $text slow] eq "| slow | 2 | 6 | slow vos=-0.008 sample 10000002 | 4 | 2.828 |"}] \
    [row_of $text slow]
check "timing from the lock row" [string match "*| LOCK after a calibration, us | 7.125 | 7.5 | 6.625 |*" $text] "timing row missing"
check "whole IP calibrating" [string match "*| Calibrating | 156.5 | cal bench, channel at transistor level (116.5), and the flow's power analysis of the search block's routed parts (40) | at most 260 |*" $text] "calibrating row missing"
check "whole IP asleep at the worst corner" [string match "*| Asleep, CLK running | 0.5 | sleep bench,*| at most 3 |*" $text] "asleep row missing"
check "no field left" [expr {![regexp {@[A-Z_]+@} $text]}] "a template field is left"

# REVERSED ORDER
set reversed {}
foreach name {channel crossings mismatch} {
    set lines [split [string trim [slurp [file join $cases $name.csv]]] \n]
    set path [file join $folder reversed_$name.csv]
    spill $path [join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]\n
    lappend reversed $name $path
}
lassign [run {*}$reversed] code message flipped
check "same datasheet from reversed values" [expr {$code == 0 && $flipped eq $text}] $message

# BAD INPUTS
proc edited {name pattern replacement} {
    global cases folder
    set path [file join $folder edited_$name.csv]
    spill $path [regsub -all -line $pattern [slurp [file join $cases $name.csv]] $replacement]
    return $path
}

proc expect_failure {name pattern args} {
    lassign [run {*}$args] code message text
    check $name [expr {$code != 0 && [string match $pattern $message]}] "code $code: $message"
}

expect_failure "missing values file" "*no values file*" channel [file join $folder nothing.csv]
expect_failure "values file not given" "*not given*" crossings none
expect_failure "garbled value" "*not a number*" channel [edited channel {^(gain,typ),40.5,} {\1,4O.5,}]
expect_failure "short line" "*five fields*" comparator [edited comparator {^comparator_decisions,slow,0,,layout$} {comparator_decisions,slow,0}]
expect_failure "row absent" "*wake_time has no figure*" channel [edited channel {^wake_time,.*\n} {}]
expect_failure "row absent at one corner" "*gain has no figure at fast*" channel [edited channel {^gain,fast,.*\n} {}]
expect_failure "header missing" "*values header*" crossings [edited crossings {^row,where,value,unit,netlist\n} {}]
expect_failure "logic current absent" "*flow_idd_cal has no figure*" channel [edited channel {^flow_idd_cal,.*\n} {}]
expect_failure "mismatch corner absent" "*no sample at fast*" mismatch [edited mismatch {^cal_residual,fast.*\n} {}]

file delete -force $folder
finish
