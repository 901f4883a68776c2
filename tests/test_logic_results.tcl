#!/usr/bin/env tclsh

source [file join [file dirname [info script]] check.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic_results.tcl]

set cases [file join $root tests cases]

# FAILED CASES
set result [logic_results [file join $cases logic_passed.results]]
check all_passed [expr {[llength $result] == 0}] "got $result"

set result [logic_results [file join $cases logic_two_failed.results]]
check two_failed [expr {[dict keys $result] eq {rail_m20mv reset_sar}}] "got $result"
check failure_detail [expr {[dict get $result reset_sar] eq "cleared 0"}] "got $result"

# INCOMPLETE OR UNREADABLE RESULTS
expect_error fewer_than_planned {logic_results [file join $cases logic_short.results]} "*3 cases of the 4 planned*"
expect_error no_end {logic_results [file join $cases logic_no_end.results]} "*without its end line*"
expect_error repeated_case {logic_results [file join $cases logic_repeated.results]} "*reported twice*"
expect_error garbled_verdict {logic_results [file join $cases logic_garbled.results]} "*cannot read*"
expect_error no_planned_line {logic_results [file join $cases logic_unplanned.results]} "*before the planned line*"
expect_error missing_results {logic_results [file join $cases no_such.results]} "*no such file*"

finish
