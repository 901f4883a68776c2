#!/usr/bin/env tclsh

namespace eval settle {}

# READING
proc settle::read_table {path names} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        error "$path holds no waveform"
    }

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path has no column $name (it has: $header)"
        }
        lappend columns $index
    }

    set table [dict create]
    foreach name $names { dict set table $name {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $header]} {
            error "$path line $row has [llength $words] fields, not [llength $header]"
        }
        foreach name $names index $columns {
            set word [lindex $words $index]
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "$path line $row: '$word' is not a number"
            }
            dict lappend table $name $word
        }
    }

    set times [dict get $table [lindex $names 0]]
    set previous -inf
    foreach time $times {
        if {$time < $previous} {
            error "$path: time runs backwards at $time"
        }
        set previous $time
    }
    return $table
}

# EDGES AND WINDOWS
# Times at which a signal crosses the level, rising or falling, interpolated.
proc settle::crossings {times values level direction} {
    set found {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set before [lindex $values [expr {$i - 1}]]
        set after [lindex $values $i]
        set rising [expr {$before < $level && $after >= $level}]
        set falling [expr {$before >= $level && $after < $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend found [expr {$t0 + ($t1 - $t0) * ($level - $before) / double($after - $before)}]
        }
    }
    return $found
}

# Time average over [start, stop], trapezoidal.
proc settle::mean {times values start stop} {
    if {$stop <= $start || $start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "the window $start to $stop lies outside the waveform"
    }
    set area 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set low [expr {max($t0, $start)}]
        set high [expr {min($t1, $stop)}]
        if {$high <= $low} continue
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        set a [expr {$v0 + $slope * ($low - $t0)}]
        set b [expr {$v0 + $slope * ($high - $t0)}]
        set area [expr {$area + 0.5 * ($a + $b) * ($high - $low)}]
    }
    return [expr {$area / ($stop - $start)}]
}

# The last instant after start at which the signal is outside reference +- band,
# as a time from start. The signal must end inside the band.
proc settle::last_exit {times values start reference band} {
    if {abs([lindex $values end] - $reference) > $band} {
        error "the signal ends outside the band: [lindex $values end] against $reference +- $band"
    }
    set last $start
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 <= $start} continue
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set t0 [lindex $times [expr {$i - 1}]]
        set outside0 [expr {abs($v0 - $reference) > $band}]
        set outside1 [expr {abs($v1 - $reference) > $band}]
        if {$outside0 && !$outside1} {
            set edge [expr {$v0 > $reference ? $reference + $band : $reference - $band}]
            set t [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}]
            set last [expr {max($last, $t)}]
        } elseif {$outside1} {
            set last [expr {max($last, $t1)}]
        }
    }
    return [expr {$last - $start}]
}

# Value at time t, interpolated.
proc settle::value_at {times values t} {
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $t} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    error "the time $t lies outside the waveform"
}

# MEASURES
proc settle::threshold {name values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low < 0.5} {
        error "$name never swings: it stays between $low and $high V"
    }
    return [expr {0.5 * ($low + $high)}]
}

# Wake: each calibrated value is the mean over the last 0.5 us before EN falls,
# and the window after EN's next rise must last 4 us. The wake has settled when
# the differential output is back within 15 mV of its value and each output's
# drop below VDD within output_band of its own. The drops are judged rather
# than the outputs, because the supply may move while the channel sleeps.
# LOCK's first rise after the wake gives the relock time and the lead of LOCK
# over the settling (negative when LOCK comes first).
namespace eval settle {
    # Each output moves 0.21 V (fast) to 0.27 V (slow) between VDD asleep and
    # its own value at a good wake, so an output still near VDD is four times
    # 50 mV away in its drop, while a good wake enters 50 mV before the
    # differential output enters its 15 mV band at every corner.
    variable output_band 0.050
}

proc settle::wake {path} {
    variable output_band
    set table [read_table $path {time v(en) v(lock) vdiff v(outp) v(outn) v(vdd)}]
    set times [dict get $table time]
    foreach column {v(outp) v(outn)} {
        dict set table $column [lmap out [dict get $table $column] supply [dict get $table v(vdd)] {
            expr {$supply - $out}
        }]
    }
    set enable [dict get $table v(en)]
    set lock [dict get $table v(lock)]
    set level [threshold EN $enable]
    set lock_level [threshold LOCK $lock]

    set falls [crossings $times $enable $level fall]
    if {[llength $falls] == 0} {
        error "EN never falls, so no calibrated value is taken"
    }
    set sleep [lindex $falls end]
    set rises {}
    foreach rise [crossings $times $enable $level rise] {
        if {$rise > $sleep} { lappend rises $rise }
    }
    if {[llength $rises] == 0} {
        error "EN never rises after it falls at $sleep s"
    }
    set wake [lindex $rises 0]
    if {[lindex $times end] - $wake < 4e-6} {
        error "the window after the wake is [expr {([lindex $times end] - $wake) * 1e6}] us, under 4 us"
    }
    set locks [crossings $times $lock $lock_level rise]
    if {[llength $locks] == 0 || [lindex $locks 0] > $sleep} {
        error "LOCK never rises before EN falls at $sleep s, so no code is held"
    }

    # SETTLING
    set settle 0.0
    foreach {column band name} [list vdiff 0.015 "the differential output" v(outp) $output_band OUTP v(outn) $output_band OUTN] {
        set values [dict get $table $column]
        set reference [mean $times $values [expr {$sleep - 0.5e-6}] $sleep]
        if {[catch {last_exit $times $values $wake $reference $band} last]} {
            error "$name: $last"
        }
        set settle [expr {max($settle, $last)}]
        if {$column eq "vdiff"} {
            set calibrated $reference
        }
    }

    # RELOCK
    if {[value_at $times $lock $wake] >= $lock_level} {
        error "LOCK is already high when EN rises at $wake s"
    }
    set relock {}
    foreach rise $locks {
        if {$rise > $wake} {
            set relock [expr {$rise - $wake}]
            break
        }
    }
    if {$relock eq {}} {
        error "LOCK never rises after the wake at $wake s"
    }

    return [list settle_us [expr {$settle * 1e6}] calibrated_mv [expr {$calibrated * 1e3}] \
        relock_us [expr {$relock * 1e6}] lock_lead_us [expr {($relock - $settle) * 1e6}]]
}

# Start-up: each final current is the mean over the last 1 us, and time runs
# from EN's last rise. The bias must come within 2 % and the DAC within 0.5 %.
proc settle::startup {path} {
    set table [read_table $path {time v(en) ibias idac}]
    set times [dict get $table time]
    set enable [dict get $table v(en)]
    set level [threshold EN $enable]

    set rises [crossings $times $enable $level rise]
    if {[llength $rises] == 0} {
        error "EN never rises"
    }
    set start [lindex $rises end]
    set result {}
    foreach {column band name} {ibias 0.02 settle_us idac 0.005 dac_settle_us} {
        set current [dict get $table $column]
        set final [mean $times $current [expr {[lindex $times end] - 1e-6}] [lindex $times end]]
        if {abs($final) < 1e-9} {
            error "$column ends at [expr {$final * 1e6}] uA, so it never started"
        }
        set settle [last_exit $times $current $start $final [expr {$band * abs($final)}]]
        lappend result $name [expr {$settle * 1e6}]
    }
    return $result
}

# Header: HEADER_OFF's first rise starts the sleep and its next fall ends it.
# The rail must be up at the rise, under the clamp's level when HEADER_OFF
# falls, and back up after it. The supply current asleep is the largest
# magnitude from asleep_start after the rise to edge_lead before the fall.
# Each edge's peak is taken from edge_lead before its crossing, to
# asleep_start after the rise and to the end of the run after the fall.
namespace eval settle {
    variable clamp_level 0.005   ;# V, rail under the clamp
    variable sleep_required 0.1  ;# s, the slowest decay of an unclamped rail is 63 ms
    variable asleep_start 1e-6   ;# s
    variable wake_window 0.5e-6  ;# s
    variable edge_lead 10e-9     ;# s, the header's input inverter starts to switch
}

# Largest magnitude over [start, stop], with the ends interpolated.
proc settle::peak {times values start stop} {
    set largest [expr {abs([value_at $times $values $start])}]
    set largest [expr {max($largest, abs([value_at $times $values $stop]))}]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    return $largest
}

proc settle::header {path} {
    variable clamp_level
    variable sleep_required
    variable asleep_start
    variable wake_window
    variable edge_lead
    set table [read_table $path {time v(header_off) v(vdd_switched) idd}]
    set times [dict get $table time]
    set control [dict get $table v(header_off)]
    set rail [dict get $table v(vdd_switched)]
    set current [dict get $table idd]
    set level [threshold HEADER_OFF $control]
    set supply [tcl::mathfunc::max {*}$control]

    # EDGES
    set rises [crossings $times $control $level rise]
    if {[llength $rises] == 0} {
        error "HEADER_OFF never rises"
    }
    set sleep [lindex $rises 0]
    set wake {}
    foreach fall [crossings $times $control $level fall] {
        if {$fall > $sleep} {
            set wake $fall
            break
        }
    }
    if {$wake eq {}} {
        error "HEADER_OFF never falls after it rises at $sleep s"
    }
    if {$wake - $sleep < $sleep_required} {
        error [format "the sleep lasts %.6g ms, under the required %.6g ms" \
            [expr {($wake - $sleep) * 1e3}] [expr {$sleep_required * 1e3}]]
    }
    if {[lindex $times end] - $wake < $wake_window} {
        error [format "the run ends %.6g us after the wake, under %.6g us" \
            [expr {([lindex $times end] - $wake) * 1e6}] [expr {$wake_window * 1e6}]]
    }

    # RAIL
    set before [value_at $times $rail $sleep]
    if {$before < 0.9 * $supply} {
        error [format "the rail is at %.4g V when HEADER_OFF rises, not up" $before]
    }
    # An unclamped rail is the circuit's failure, not the bench's, so it gives
    # figures for the rows to fail on, and no time to the clamp's level.
    set asleep [value_at $times $rail $wake]
    set clamped [expr {$asleep < $clamp_level}]
    if {!$clamped} {
        puts stderr [format "settle: the rail is at %.4g mV when HEADER_OFF falls, never under the clamp's %.4g mV" \
            [expr {$asleep * 1e3}] [expr {$clamp_level * 1e3}]]
    }
    set low $sleep
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 <= $sleep} continue
        set t0 [lindex $times [expr {$i - 1}]]
        set v0 [lindex $rail [expr {$i - 1}]]
        set v1 [lindex $rail $i]
        if {$t1 >= $wake} {
            set v1 [value_at $times $rail $wake]
            set t1 $wake
        }
        if {$v0 >= $clamp_level && $v1 < $clamp_level} {
            set low [expr {$t0 + ($t1 - $t0) * ($v0 - $clamp_level) / ($v0 - $v1)}]
        } elseif {$v1 >= $clamp_level} {
            set low $t1
        }
        if {$t1 >= $wake} break
    }
    set back {}
    foreach rise [crossings $times $rail [expr {0.95 * $supply}] rise] {
        if {$rise > $wake} {
            set back $rise
            break
        }
    }
    if {$back eq {}} {
        error "the rail never comes back over 95 % of VDD after the wake at $wake s"
    }

    # SUPPLY CURRENT
    set asleep_current [peak $times $current [expr {$sleep + $asleep_start}] [expr {$wake - $edge_lead}]]
    set sleep_peak [peak $times $current [expr {$sleep - $edge_lead}] [expr {$sleep + $asleep_start}]]
    set wake_peak [peak $times $current [expr {$wake - $edge_lead}] [lindex $times end]]

    set figures [list idd_asleep_ua [expr {$asleep_current * 1e6}] \
        peak_sleep_ma [expr {$sleep_peak * 1e3}] peak_wake_ma [expr {$wake_peak * 1e3}] \
        rail_asleep_mv [expr {$asleep * 1e3}]]
    if {$clamped} {
        lappend figures rail_low_ns [expr {($low - $sleep) * 1e9}]
    }
    return [concat $figures [list rail_up_ns [expr {($back - $wake) * 1e9}]]]
}

# MAIN
if {[info script] eq $::argv0} {
    if {[llength $argv] != 2 || [lindex $argv 0] ni {wake startup header}} {
        puts stderr "usage: tclsh settle.tcl wake|startup|header FILE"
        exit 2
    }
    lassign $argv kind path
    if {[catch {settle::$kind $path} result]} {
        puts stderr "settle: $result"
        exit 1
    }
    foreach {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}
