#!/usr/bin/env tclsh

source [file join [file dirname [info script]] check.tcl]
source [file join [file dirname [info script]] .. scripts settle.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] settle_test_[pid]]
file mkdir $folder

# Piecewise-linear waveform sampled every step, written as wrdata does.
proc pwl_at {points t} {
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $previous t0 v0
        lassign $point t1 v1
        if {$t <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set previous $point
    }
    return [lindex $previous 1]
}

proc write_wave {path names stop step args} {
    set handle [open $path w]
    puts $handle [join $names " "]
    for {set i 0} {$i * $step <= $stop + 1e-15} {incr i} {
        set t [expr {$i * $step}]
        set row [list [format %.9e $t]]
        foreach points $args {
            lappend row [format %.9e [pwl_at $points $t]]
        }
        puts $handle [join $row " "]
    }
    close $handle
}

# Wake waveform with vdiff written as OUTP - OUTN, at 1.2 V unless a supply is given
proc write_outputs {path stop enable lock outp outn {supply {{0 1.2} {1 1.2}}}} {
    set handle [open $path w]
    puts $handle "time v(en) v(lock) vdiff v(outp) v(outn) v(vdd)"
    for {set i 0} {$i * 1e-9 <= $stop + 1e-15} {incr i} {
        set t [expr {$i * 1e-9}]
        set positive [pwl_at $outp $t]
        set negative [pwl_at $outn $t]
        puts $handle [format "%.9e %.9e %.9e %.9e %.9e %.9e %.9e" $t [pwl_at $enable $t] [pwl_at $lock $t] \
            [expr {$positive - $negative}] $positive $negative [pwl_at $supply $t]]
    }
    close $handle
}

set columns {time v(en) v(lock) vdiff v(outp) v(outn) v(vdd)}
set supply {{0 1.2} {15e-6 1.2}}
set still {{0 0.95} {15e-6 0.95}}
set enable {{0 0} {1e-6 0} {1.001e-6 1.2} {5e-6 1.2} {5.001e-6 0} {9e-6 0} {9.001e-6 1.2} {15e-6 1.2}}
set lock {{0 0} {3e-6 0} {3.001e-6 1.2} {5e-6 1.2} {5.001e-6 0} {10.65e-6 0} {10.651e-6 1.2} {15e-6 1.2}}

# WAKE: starts in the band, leaves it and returns
set path [file join $folder wake_return.dat]
write_wave $path $columns 15e-6 1e-9 $enable $lock \
    {{0 0.003} {9.5e-6 0.003} {9.6e-6 0.1} {10.2e-6 0.1} {10.4e-6 0.003} {15e-6 0.003}} $still $still $supply
set result [settle::wake $path]
set expected [expr {(10.2e-6 + 0.2e-6 * (0.1 - 0.018) / 0.097 - 9.0005e-6) * 1e6}]
check wake_return [expr {abs([dict get $result settle_us] - $expected) < 0.005}] "settle_us [dict get $result settle_us], expected $expected"
check wake_calibrated [expr {abs([dict get $result calibrated_mv] - 3.0) < 0.01}] "calibrated_mv [dict get $result calibrated_mv]"

# WAKE: LOCK after the settling, then LOCK before it
set relock [expr {(10.6505e-6 - 9.0005e-6) * 1e6}]
check wake_relock [expr {abs([dict get $result relock_us] - $relock) < 0.005}] "relock_us [dict get $result relock_us], expected $relock"
check wake_lock_late [expr {abs([dict get $result lock_lead_us] - ($relock - $expected)) < 0.005}] \
    "lock_lead_us [dict get $result lock_lead_us], expected [expr {$relock - $expected}]"

set path [file join $folder wake_lock_early.dat]
write_wave $path $columns 15e-6 1e-9 $enable \
    {{0 0} {3e-6 0} {3.001e-6 1.2} {5e-6 1.2} {5.001e-6 0} {9.8e-6 0} {9.801e-6 1.2} {15e-6 1.2}} \
    {{0 0.003} {9.5e-6 0.003} {9.6e-6 0.1} {10.2e-6 0.1} {10.4e-6 0.003} {15e-6 0.003}} $still $still $supply
set result [settle::wake $path]
set relock [expr {(9.8005e-6 - 9.0005e-6) * 1e6}]
check wake_lock_early [expr {abs([dict get $result lock_lead_us] - ($relock - $expected)) < 0.005}] \
    "lock_lead_us [dict get $result lock_lead_us], expected [expr {$relock - $expected}]"

# WAKE: two excursions, the later one decides whatever their sizes
set path [file join $folder wake_big_first.dat]
write_wave $path $columns 15e-6 1e-9 $enable $lock \
    {{0 0} {9.2e-6 0} {9.3e-6 0.3} {9.4e-6 0} {11.0e-6 0} {11.1e-6 -0.02} {11.3e-6 -0.02} {11.4e-6 0} {15e-6 0}} $still $still $supply
set late [expr {(11.3e-6 + 0.1e-6 * 0.005 / 0.02 - 9.0005e-6) * 1e6}]
set result [settle::wake $path]
check wake_big_first [expr {abs([dict get $result settle_us] - $late) < 0.005}] "settle_us [dict get $result settle_us], expected $late"

set path [file join $folder wake_big_last.dat]
write_wave $path $columns 15e-6 1e-9 $enable $lock \
    {{0 0} {9.2e-6 0} {9.3e-6 -0.02} {9.4e-6 0} {11.0e-6 0} {11.1e-6 0.3} {11.3e-6 0.3} {11.4e-6 0} {15e-6 0}} $still $still $supply
set late [expr {(11.3e-6 + 0.1e-6 * (0.3 - 0.015) / 0.3 - 9.0005e-6) * 1e6}]
set result [settle::wake $path]
check wake_big_last [expr {abs([dict get $result settle_us] - $late) < 0.005}] "settle_us [dict get $result settle_us], expected $late"

# WAKE: a glitch before the wake does not count
set path [file join $folder wake_before.dat]
write_wave $path $columns 15e-6 1e-9 $enable $lock \
    {{0 0} {6e-6 0} {6.1e-6 0.5} {8e-6 0.5} {8.1e-6 0} {15e-6 0}} $still $still $supply
set result [settle::wake $path]
check wake_before [expr {[dict get $result settle_us] == 0}] "settle_us [dict get $result settle_us]"

# WAKE: faults that must stop the measure
set path [file join $folder wake_ends_out.dat]
write_wave $path $columns 15e-6 1e-9 $enable $lock {{0 0} {14e-6 0} {14.5e-6 0.05} {15e-6 0.05}} $still $still $supply
expect_error wake_ends_outside {settle::wake $path} "*ends outside*"

set path [file join $folder wake_short.dat]
write_wave $path $columns 12e-6 1e-9 $enable $lock {{0 0} {12e-6 0}} $still $still $supply
expect_error wake_short_window {settle::wake $path} "*under 4 us*"

set path [file join $folder wake_no_sleep.dat]
write_wave $path $columns 15e-6 1e-9 {{0 0} {1e-6 0} {1.001e-6 1.2} {15e-6 1.2}} $lock {{0 0} {15e-6 0}} $still $still $supply
expect_error wake_no_sleep {settle::wake $path} "*never falls*"

set path [file join $folder wake_garbled.dat]
write_wave $path $columns 15e-6 1e-9 $enable $lock {{0 0} {15e-6 0}} $still $still $supply
set handle [open $path]
set text [read $handle]
close $handle
set handle [open $path w]
puts -nonewline $handle [regsub {\n(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\n} $text "\n\\1 \\2 \\3 garbled \\5 \\6 \\7\n"]
close $handle
expect_error wake_garbled {settle::wake $path} "*not a number*"

set path [file join $folder wake_lock_garbled.dat]
write_wave $path $columns 15e-6 1e-9 $enable $lock {{0 0} {15e-6 0}} $still $still $supply
set handle [open $path]
set text [read $handle]
close $handle
set handle [open $path w]
puts -nonewline $handle [regsub {\n(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\n} $text "\n\\1 \\2 nan \\4 \\5 \\6 \\7\n"]
close $handle
expect_error wake_lock_garbled {settle::wake $path} "*not a number*"

set path [file join $folder wake_lock_held.dat]
write_wave $path $columns 15e-6 1e-9 $enable {{0 0} {3e-6 0} {3.001e-6 1.2} {15e-6 1.2}} {{0 0} {15e-6 0}} $still $still $supply
expect_error wake_lock_held {settle::wake $path} "*already high*"

set path [file join $folder wake_no_relock.dat]
write_wave $path $columns 15e-6 1e-9 $enable {{0 0} {3e-6 0} {3.001e-6 1.2} {5e-6 1.2} {5.001e-6 0} {15e-6 0}} {{0 0} {15e-6 0}} $still $still $supply
expect_error wake_no_relock {settle::wake $path} "*never rises after the wake*"

set path [file join $folder wake_no_first_lock.dat]
write_wave $path $columns 15e-6 1e-9 $enable {{0 0} {10.65e-6 0} {10.651e-6 1.2} {15e-6 1.2}} {{0 0} {15e-6 0}} $still $still $supply
expect_error wake_no_first_lock {settle::wake $path} "*never rises before EN falls*"

# WAKE OUTPUTS
# Each output sits at 0.95 V awake and at VDD asleep. The differential output
# stays inside its band, so only the outputs can decide.
set asleep {{0 0.95} {5e-6 0.95} {5.001e-6 1.2} {9.0005e-6 1.2}}

set path [file join $folder wake_dead.dat]
write_outputs $path 15e-6 $enable $lock [concat $asleep {{15e-6 1.2}}] [concat $asleep {{15e-6 1.2}}]
expect_error wake_dead_channel {settle::wake $path} "OUTP: *ends outside*"

# 1.2 V to 1.0 V, the edge of the 50 mV band, at 0.245 V/us on one side and 0.255 V/us on the other
set slow_return [concat $asleep {{10.0005e-6 0.955} {15e-6 0.955}}]
set fast_return [concat $asleep {{10.0005e-6 0.945} {15e-6 0.945}}]
set expected [expr {0.2 / 0.245}]
set path [file join $folder wake_outp_last.dat]
write_outputs $path 15e-6 $enable $lock $slow_return $fast_return
set result [settle::wake $path]
check wake_outp_last [expr {abs([dict get $result settle_us] - $expected) < 0.005}] "settle_us [dict get $result settle_us], expected $expected"

set path [file join $folder wake_outn_last.dat]
write_outputs $path 15e-6 $enable $lock $fast_return $slow_return
set result [settle::wake $path]
check wake_outn_last [expr {abs([dict get $result settle_us] - $expected) < 0.005}] "settle_us [dict get $result settle_us], expected $expected"

# Down to 0.85 V at 0.3 us and back up through 0.90 V at 0.5 us
set undershoot [concat $asleep {{9.3005e-6 0.85} {9.7005e-6 0.95} {15e-6 0.95}}]
set path [file join $folder wake_undershoot.dat]
write_outputs $path 15e-6 $enable $lock $undershoot $undershoot
set result [settle::wake $path]
check wake_undershoot [expr {abs([dict get $result settle_us] - 0.5) < 0.005}] "settle_us [dict get $result settle_us], expected 0.5"

# Each output against its own value, OUTP at 0.90 V and OUTN at 1.00 V. The
# differential output enters its band last, 0.085 V into its 0.1 V return.
set path [file join $folder wake_own_value.dat]
write_outputs $path 15e-6 $enable $lock \
    {{0 0.90} {5e-6 0.90} {5.001e-6 1.2} {9.0005e-6 1.2} {9.6005e-6 0.90} {15e-6 0.90}} \
    {{0 1.00} {5e-6 1.00} {5.001e-6 1.2} {9.0005e-6 1.2} {9.6005e-6 1.00} {15e-6 1.00}}
set result [settle::wake $path]
set expected [expr {0.6 * 0.085 / 0.1}]
check wake_own_value [expr {abs([dict get $result settle_us] - $expected) < 0.005}] "settle_us [dict get $result settle_us], expected $expected"

# One output 52 mV above its value at the end and the other 40 mV
set high [concat $asleep {{9.5005e-6 1.002} {15e-6 1.002}}]
set low [concat $asleep {{9.5005e-6 0.99} {15e-6 0.99}}]
set path [file join $folder wake_outp_out.dat]
write_outputs $path 15e-6 $enable $lock $high $low
expect_error wake_outp_ends_outside {settle::wake $path} "OUTP: *ends outside*"
set path [file join $folder wake_outn_out.dat]
write_outputs $path 15e-6 $enable $lock $low $high
expect_error wake_outn_ends_outside {settle::wake $path} "OUTN: *ends outside*"

# WAKE WITH THE SUPPLY MOVED
# VDD falls from 1.2 V to 1.08 V during the sleep. Outputs that follow it keep
# their drops and settle with the differential output, which returns through
# 0.1 V, 0.085 V into its return at 0.6 us. Outputs that stay where they were
# while VDD falls have drops 0.12 V from their own.
set lowered {{0 1.2} {6e-6 1.2} {7e-6 1.08} {15e-6 1.08}}
set follow_p {{0 0.95} {5e-6 0.95} {5.001e-6 1.2} {6e-6 1.2} {7e-6 1.08} {9.0005e-6 1.08} {9.6005e-6 0.83} {15e-6 0.83}}
set follow_n {{0 1.05} {5e-6 1.05} {5.001e-6 1.2} {6e-6 1.2} {7e-6 1.08} {9.0005e-6 1.08} {9.6005e-6 0.93} {15e-6 0.93}}
set path [file join $folder wake_supply_moved.dat]
write_outputs $path 15e-6 $enable $lock $follow_p $follow_n $lowered
set result [settle::wake $path]
set expected [expr {0.6 * 0.085 / 0.1}]
check wake_supply_moved [expr {abs([dict get $result settle_us] - $expected) < 0.005}] "settle_us [dict get $result settle_us], expected $expected"

set stay_p {{0 0.95} {5e-6 0.95} {5.001e-6 1.2} {9.0005e-6 1.2} {9.6005e-6 0.95} {15e-6 0.95}}
set stay_n {{0 1.05} {5e-6 1.05} {5.001e-6 1.2} {9.0005e-6 1.2} {9.6005e-6 1.05} {15e-6 1.05}}
set path [file join $folder wake_supply_drop_lost.dat]
write_outputs $path 15e-6 $enable $lock $stay_p $stay_n $lowered
expect_error wake_supply_drop_lost {settle::wake $path} "OUTP: *ends outside*"

set path [file join $folder wake_no_vdd.dat]
write_wave $path {time v(en) v(lock) vdiff v(outp) v(outn)} 15e-6 1e-9 $enable $lock {{0 0} {15e-6 0}} $still $still
expect_error wake_missing_vdd {settle::wake $path} "*no column v(vdd)*"

set path [file join $folder wake_outn_garbled.dat]
write_outputs $path 15e-6 $enable $lock $fast_return $fast_return
set handle [open $path]
set text [read $handle]
close $handle
set handle [open $path w]
puts -nonewline $handle [regsub {\n(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\n} $text "\n\\1 \\2 \\3 \\4 \\5 0.9.5 \\7\n"]
close $handle
expect_error wake_outn_garbled {settle::wake $path} "*not a number*"

set path [file join $folder wake_no_outp.dat]
write_wave $path {time v(en) v(lock) vdiff v(outn) v(vdd)} 15e-6 1e-9 $enable $lock {{0 0} {15e-6 0}} $still $supply
expect_error wake_missing_outp {settle::wake $path} "*no column v(outp)*"

set path [file join $folder wake_no_lock.dat]
write_wave $path {time v(en) vdiff v(outp) v(outn) v(vdd)} 15e-6 1e-9 $enable {{0 0} {15e-6 0}} $still $still $supply
expect_error wake_missing_lock {settle::wake $path} "*no column v(lock)*"

set path [file join $folder wake_column.dat]
write_wave $path {time v(en) v(lock) v(outp) v(outn) v(vdd)} 15e-6 1e-9 $enable $lock $still $still $supply
expect_error wake_missing_column {settle::wake $path} "*no column vdiff*"

expect_error wake_missing_file {settle::wake [file join $folder absent.dat]} "*no waveform file*"

# STARTUP: exponential approach, within 2 % after tau ln 50 and 0.5 % after tau ln 200
set path [file join $folder startup.dat]
set handle [open $path w]
puts $handle "time v(en) ibias idac"
for {set i 0} {$i <= 8000} {incr i} {
    set t [expr {$i * 1e-9}]
    set enable_level [expr {$t < 2e-6 ? 0.0 : 1.2}]
    set bias [expr {$t < 2e-6 ? 0.0 : 10e-6 * (1 - exp(-($t - 2e-6) / 0.2e-6))}]
    set dac [expr {$t < 2e-6 ? 0.0 : 3e-6 * (1 - exp(-($t - 2e-6) / 0.3e-6))}]
    puts $handle [format "%.9e %.9e %.9e %.9e" $t $enable_level $bias $dac]
}
close $handle
set result [settle::startup $path]
set expected [expr {0.2 * log(50)}]
check startup_settle [expr {abs([dict get $result settle_us] - $expected) < 0.01}] "settle_us [dict get $result settle_us], expected $expected"
set expected [expr {0.3 * log(200)}]
check startup_dac_settle [expr {abs([dict get $result dac_settle_us] - $expected) < 0.01}] "dac_settle_us [dict get $result dac_settle_us], expected $expected"

set path [file join $folder startup_dead.dat]
write_wave $path {time v(en) ibias idac} 8e-6 1e-9 {{0 0} {2e-6 0} {2.001e-6 1.2} {8e-6 1.2}} {{0 0} {8e-6 0}} {{0 0} {2e-6 0} {3e-6 1e-6} {8e-6 1e-6}}
expect_error startup_never_starts {settle::startup $path} "*never started*"

# HEADER
# Waveforms written at their breakpoints only, since the measure reads them as
# piecewise linear and a sleep of 101 ms can't be sampled at 1 ns.
proc write_points {path names args} {
    set times {}
    foreach points $args {
        foreach point $points { lappend times [lindex $point 0] }
    }
    set handle [open $path w]
    puts $handle [join $names " "]
    foreach t [lsort -real -unique $times] {
        set row [list [format %.12e $t]]
        foreach points $args {
            lappend row [format %.9e [pwl_at $points $t]]
        }
        puts $handle [join $row " "]
    }
    close $handle
}

# HEADER_OFF crosses 0.6 V at 1.0001 us and at 101.0011 ms. The rail falls
# from 1.2 V to 0.1 mV in 40 ns, and rises in 4 ns at the wake.
set header_columns {time v(header_off) v(vdd_switched) idd}
set header_off {{0 0} {1e-6 0} {1.0002e-6 1.2} {101.001e-3 1.2} {101.0012e-3 0} {101.003e-3 0}}
set header_rail {{0 1.2} {1.0001e-6 1.2} {1.0401e-6 0.0001} {101.0011e-3 0.0001} {101.001104e-3 1.2} {101.003e-3 1.2}}

# Supply current: 50 nA asleep, 5 uA at 1.5 us inside the sleep edge's window,
# two bumps asleep, an edge spike each way at the sleep and 11 mA at the wake
proc header_current {first second bump_early bump_late} {
    return [list {0 50e-9} {1.0001e-6 50e-9} [list 1.0003e-6 $first] {1.0005e-6 50e-9} \
        [list 1.0007e-6 $second] {1.0009e-6 50e-9} {1.4e-6 50e-9} {1.5e-6 5e-6} {1.6e-6 50e-9} \
        {29.999e-3 50e-9} [list 30e-3 $bump_early] {30.001e-3 50e-9} \
        {69.999e-3 50e-9} [list 70e-3 $bump_late] {70.001e-3 50e-9} \
        {101.0011e-3 50e-9} {101.0012e-3 11e-3} {101.0015e-3 50e-9} {101.003e-3 50e-9}]
}

set path [file join $folder header.dat]
write_points $path $header_columns $header_off $header_rail [header_current 0.3e-3 -0.5e-3 0.09e-6 0.2e-6]
set result [settle::header $path]
set low [expr {40 * (1.2 - 0.005) / (1.2 - 0.0001)}]
set up [expr {4 * (1.14 - 0.0001) / (1.2 - 0.0001)}]
check header_asleep [expr {abs([dict get $result idd_asleep_ua] - 0.2) < 1e-4}] "idd_asleep_ua [dict get $result idd_asleep_ua], expected 0.2"
check header_peak_sleep [expr {abs([dict get $result peak_sleep_ma] - 0.5) < 1e-4}] "peak_sleep_ma [dict get $result peak_sleep_ma], expected 0.5"
check header_peak_wake [expr {abs([dict get $result peak_wake_ma] - 11) < 1e-4}] "peak_wake_ma [dict get $result peak_wake_ma], expected 11"
check header_rail_asleep [expr {abs([dict get $result rail_asleep_mv] - 0.1) < 1e-6}] "rail_asleep_mv [dict get $result rail_asleep_mv], expected 0.1"
check header_rail_low [expr {abs([dict get $result rail_low_ns] - $low) < 1e-3}] "rail_low_ns [dict get $result rail_low_ns], expected $low"
check header_rail_up [expr {abs([dict get $result rail_up_ns] - $up) < 1e-3}] "rail_up_ns [dict get $result rail_up_ns], expected $up"

# HEADER: the larger bump and the larger spike decide in either order
set path [file join $folder header_swapped.dat]
write_points $path $header_columns $header_off $header_rail [header_current -0.5e-3 0.3e-3 0.2e-6 0.09e-6]
set result [settle::header $path]
check header_asleep_swapped [expr {abs([dict get $result idd_asleep_ua] - 0.2) < 1e-4}] "idd_asleep_ua [dict get $result idd_asleep_ua], expected 0.2"
check header_peak_sleep_swapped [expr {abs([dict get $result peak_sleep_ma] - 0.5) < 1e-4}] "peak_sleep_ma [dict get $result peak_sleep_ma], expected 0.5"

# HEADER: the first sleep decides when HEADER_OFF rises again after the wake
set path [file join $folder header_second_sleep.dat]
write_points $path $header_columns \
    {{0 0} {1e-6 0} {1.0002e-6 1.2} {101.001e-3 1.2} {101.0012e-3 0} {101.002e-3 0} {101.0020002e-3 1.2} {101.003e-3 1.2}} \
    $header_rail [header_current 0.3e-3 -0.5e-3 0.09e-6 0.2e-6]
set result [settle::header $path]
set low [expr {40 * (1.2 - 0.005) / (1.2 - 0.0001)}]
check header_second_sleep [expr {abs([dict get $result rail_low_ns] - $low) < 1e-3 && abs([dict get $result idd_asleep_ua] - 0.2) < 1e-4}] \
    "rail_low_ns [dict get $result rail_low_ns], idd_asleep_ua [dict get $result idd_asleep_ua]"

# HEADER: a negative current asleep counts by its magnitude
set path [file join $folder header_negative.dat]
write_points $path $header_columns $header_off $header_rail [header_current 0.3e-3 -0.5e-3 -0.3e-6 0.2e-6]
set result [settle::header $path]
check header_asleep_negative [expr {abs([dict get $result idd_asleep_ua] - 0.3) < 1e-4}] "idd_asleep_ua [dict get $result idd_asleep_ua], expected 0.3"

# HEADER: a late excursion of the rail over 5 mV decides its time under the level
set path [file join $folder header_excursion.dat]
set rail {{0 1.2} {1.0001e-6 1.2} {1.0401e-6 0.0001} {10e-3 0.0001} {10.0005e-3 0.02} {10.001e-3 0.0001}
    {101.0011e-3 0.0001} {101.001104e-3 1.2} {101.003e-3 1.2}}
write_points $path $header_columns $header_off $rail [header_current 0.3e-3 -0.5e-3 0.09e-6 0.2e-6]
set result [settle::header $path]
set low [expr {(10.0005e-3 + 0.5e-6 * 0.015 / 0.0199 - 1.0001e-6) * 1e9}]
check header_rail_excursion [expr {abs([dict get $result rail_low_ns] - $low) < 1e-2}] "rail_low_ns [dict get $result rail_low_ns], expected $low"

# HEADER: an unclamped rail gives figures for the rows to fail on
set current [header_current 0.3e-3 -0.5e-3 0.09e-6 0.2e-6]
set path [file join $folder header_unclamped.dat]
write_points $path $header_columns $header_off \
    {{0 1.2} {1.0001e-6 1.2} {50e-3 0.3} {101.0011e-3 0.006} {101.001104e-3 1.2} {101.003e-3 1.2}} $current
set result [settle::header $path]
check header_unclamped [expr {abs([dict get $result rail_asleep_mv] - 6) < 1e-3 && ![dict exists $result rail_low_ns] \
    && abs([dict get $result idd_asleep_ua] - 0.2) < 1e-4}] "unclamped rail gave $result"

set path [file join $folder header_rail_returns.dat]
write_points $path $header_columns $header_off \
    {{0 1.2} {1.0001e-6 1.2} {1.0401e-6 0.0001} {90e-3 0.0001} {100e-3 0.007} {101.0011e-3 0.007} {101.001104e-3 1.2} {101.003e-3 1.2}} $current
set result [settle::header $path]
check header_rail_returns [expr {abs([dict get $result rail_asleep_mv] - 7) < 1e-3 && ![dict exists $result rail_low_ns]}] \
    "rail back over the clamp's level gave $result"

# HEADER: faults that must stop the measure

set path [file join $folder header_short_sleep.dat]
write_points $path $header_columns {{0 0} {1e-6 0} {1.0002e-6 1.2} {50e-3 1.2} {50.0002e-3 0} {50.003e-3 0}} \
    {{0 1.2} {1.0001e-6 1.2} {1.0401e-6 0.0001} {50.0001e-3 0.0001} {50.000104e-3 1.2} {50.003e-3 1.2}} \
    {{0 50e-9} {50.003e-3 50e-9}}
expect_error header_short_sleep {settle::header $path} "*lasts 49.999* ms, under the required 100 ms*"

set path [file join $folder header_never_rises.dat]
write_points $path $header_columns {{0 0} {101.003e-3 0}} {{0 1.2} {101.003e-3 1.2}} {{0 50e-9} {101.003e-3 50e-9}}
expect_error header_never_rises {settle::header $path} "*never swings*"

set path [file join $folder header_starts_asleep.dat]
write_points $path $header_columns {{0 1.2} {1e-6 1.2} {1.0002e-6 0} {101.003e-3 0}} $header_rail $current
expect_error header_starts_asleep {settle::header $path} "*HEADER_OFF never rises*"

set path [file join $folder header_never_falls.dat]
write_points $path $header_columns {{0 0} {1e-6 0} {1.0002e-6 1.2} {101.003e-3 1.2}} $header_rail $current
expect_error header_never_falls {settle::header $path} "*never falls after it rises*"

set path [file join $folder header_rail_down.dat]
write_points $path $header_columns $header_off \
    {{0 0.5} {1.0001e-6 0.5} {1.0401e-6 0.0001} {101.0011e-3 0.0001} {101.001104e-3 1.2} {101.003e-3 1.2}} $current
expect_error header_rail_down {settle::header $path} "*rail is at 0.5 V when HEADER_OFF rises, not up*"

set path [file join $folder header_no_wake.dat]
write_points $path $header_columns $header_off {{0 1.2} {1.0001e-6 1.2} {1.0401e-6 0.0001} {101.003e-3 0.0001}} $current
expect_error header_rail_stays_down {settle::header $path} "*never comes back*"

set path [file join $folder header_ends_early.dat]
write_points $path $header_columns {{0 0} {1e-6 0} {1.0002e-6 1.2} {101.001e-3 1.2} {101.0012e-3 0} {101.0013e-3 0}} \
    {{0 1.2} {1.0001e-6 1.2} {1.0401e-6 0.0001} {101.0011e-3 0.0001} {101.001104e-3 1.2} {101.0013e-3 1.2}} \
    {{0 50e-9} {101.0013e-3 50e-9}}
expect_error header_ends_early {settle::header $path} "*ends 0.2* us after the wake, under 0.5 us*"

set path [file join $folder header_no_current.dat]
write_points $path {time v(header_off) v(vdd_switched)} $header_off $header_rail
expect_error header_missing_current {settle::header $path} "*no column idd*"

set path [file join $folder header_no_rail.dat]
write_points $path {time v(header_off) idd} $header_off $current
expect_error header_missing_rail {settle::header $path} "*no column v(vdd_switched)*"

set path [file join $folder header_garbled.dat]
write_points $path $header_columns $header_off $header_rail $current
set handle [open $path]
set text [read $handle]
close $handle
set handle [open $path w]
puts -nonewline $handle [regsub {\n(\S+) (\S+) (\S+) (\S+)\n} $text "\n\\1 \\2 \\3 1.2.3e-9\n"]
close $handle
expect_error header_garbled {settle::header $path} "*not a number*"

expect_error header_missing_file {settle::header [file join $folder absent_header.dat]} "*no waveform file*"

# MEAN: known answer
set average [settle::mean {0 1 2} {0 1 2} 0.5 1.5]
check mean_ramp [expr {abs($average - 1.0) < 1e-12}] "mean of a ramp is $average"

file delete -force $folder
finish
