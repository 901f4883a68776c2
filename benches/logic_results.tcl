#!/usr/bin/env tclsh

# Result lines: "planned N", then "case NAME pass|fail DETAIL", then "end".
proc logic_results {path} {
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle

    set planned -1
    set ended 0
    set names {}
    set failed {}
    set number 0

    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {$ended} {
            error "line $number of $path follows its end"
        }
        if {[regexp {^planned ([0-9]+)$} $line -> count]} {
            if {$planned >= 0} {
                error "line $number of $path: a second planned line"
            }
            set planned $count
        } elseif {[regexp {^case (\S+) (pass|fail)(?: (.*))?$} $line -> name verdict detail]} {
            if {$planned < 0} {
                error "line $number of $path: a case before the planned line"
            }
            if {$name in $names} {
                error "line $number of $path: case $name reported twice"
            }
            lappend names $name
            if {$verdict eq "fail"} {
                lappend failed $name $detail
            }
        } elseif {$line eq "end"} {
            set ended 1
        } else {
            error "line $number of $path: cannot read '$line'"
        }
    }

    if {$planned < 0} {
        error "no planned line in $path"
    }
    if {!$ended} {
        error "$path ends without its end line"
    }
    if {[llength $names] != $planned} {
        error "$path reports [llength $names] cases of the $planned planned"
    }
    if {$planned == 0} {
        error "$path plans no case"
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: logic_results.tcl RESULTS ..."
        exit 2
    }
    set total 0
    foreach path $argv {
        if {[catch {logic_results $path} failed]} {
            puts stderr "logic_results: $failed"
            exit 1
        }
        foreach {name detail} $failed {
            puts "failed: $name, $detail"
            incr total
        }
    }
    puts "failures = $total"
}
