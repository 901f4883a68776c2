#!/usr/bin/env tclsh

# The kit's cell models without their specify blocks, which Icarus refuses.
# The timing checks there drove the delayed_NAME nets, so each is tied to NAME.
proc icarus_cells {source target} {
    set handle [open $source r]
    set lines [split [read $handle] "\n"]
    close $handle

    set out {}
    set in_specify 0
    set module ""
    set modules 0
    set delayed {}

    foreach line $lines {
        set trimmed [string trim $line]

        if {$in_specify} {
            if {[regexp {^endspecify\M} $trimmed]} {
                set in_specify 0
            }
            continue
        }
        if {[regexp {^specify\M} $trimmed]} {
            set in_specify 1
            continue
        }

        if {[regexp {^module\s+(\w+)} $trimmed -> name]} {
            if {$module ne ""} {
                error "module $name starts inside module $module"
            }
            set module $name
            set delayed {}
            incr modules
        }

        if {$module ne ""} {
            foreach net [regexp -all -inline {\mdelayed_\w+} $line] {
                if {$net ni $delayed} {
                    lappend delayed $net
                }
            }
        }

        if {[regexp {^endmodule\M} $trimmed]} {
            if {$module eq ""} {
                error "endmodule outside a module"
            }
            foreach net $delayed {
                lappend out "\tassign $net = [string range $net 8 end];"
            }
            set module ""
        }

        lappend out $line
    }

    if {$in_specify || $module ne ""} {
        error "$source ends inside a specify block or a module"
    }
    if {$modules == 0} {
        error "no module in $source"
    }

    set handle [open $target w]
    puts -nonewline $handle [join $out "\n"]
    close $handle
    return $modules
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: icarus_cells.tcl KIT_FILE OUT_FILE"
        exit 2
    }
    if {[catch {icarus_cells {*}$argv} message]} {
        puts stderr "icarus_cells: $message"
        exit 1
    }
}
