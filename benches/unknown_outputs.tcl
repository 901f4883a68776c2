#!/usr/bin/env tclsh

# Trace lines: "outputs NAME:WIDTH ...", then "sample TIME VALUE ..." with the
# values in the order of the outputs line, then "end".
proc unknown_outputs {path} {
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle

    set names {}
    set widths {}
    set samples 0
    set ended 0
    set unknown [dict create]
    set number 0

    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$ended} {
            error "line $number follows the end of the trace"
        }
        set words [regexp -all -inline {\S+} $line]

        switch -- [lindex $words 0] {
            outputs {
                if {[llength $names] > 0} {
                    error "line $number: a second outputs line"
                }
                foreach field [lrange $words 1 end] {
                    if {![regexp {^(\w+):([1-9][0-9]*)$} $field -> name width]} {
                        error "line $number: bad output field '$field'"
                    }
                    if {$name in $names} {
                        error "line $number: output $name listed twice"
                    }
                    lappend names $name
                    lappend widths $width
                }
                if {[llength $names] == 0} {
                    error "line $number: no outputs"
                }
            }
            sample {
                if {[llength $names] == 0} {
                    error "line $number: sample before the outputs line"
                }
                set values [lrange $words 2 end]
                if {![string is entier -strict [lindex $words 1]]} {
                    error "line $number: bad time '[lindex $words 1]'"
                }
                if {[llength $values] != [llength $names]} {
                    error "line $number: [llength $values] values for [llength $names] outputs"
                }
                foreach name $names width $widths value $values {
                    if {[string length $value] != $width || ![regexp {^[01xXzZ]+$} $value]} {
                        error "line $number: bad value '$value' for $name, $width bits"
                    }
                    # Bit index counts from the right, as the bench prints vectors MSB first.
                    for {set i 0} {$i < $width} {incr i} {
                        set bit [string index $value end-$i]
                        if {$bit in {x X z Z}} {
                            dict set unknown "$name\[$i\]" 1
                        }
                    }
                }
                incr samples
            }
            end {
                set ended 1
            }
            default {
                error "line $number: cannot read '$line'"
            }
        }
    }

    if {[llength $names] == 0} {
        error "no outputs line in $path"
    }
    if {$samples == 0} {
        error "no samples in $path"
    }
    if {!$ended} {
        error "$path ends without its end line"
    }
    return [lsort -dictionary [dict keys $unknown]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: unknown_outputs.tcl TRACE"
        exit 2
    }
    if {[catch {unknown_outputs [lindex $argv 0]} bits]} {
        puts stderr "unknown_outputs: $bits"
        exit 1
    }
    if {[llength $bits] > 0} {
        puts "unknown bits: [join $bits { }]"
    }
    puts "unknown_outputs = [llength $bits]"
}
