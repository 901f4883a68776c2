#!/usr/bin/env tclsh

source [file join [file dirname [info script]] check.tcl]
source [file join [file dirname [info script]] .. flow isolation.tcl]

set cases [file join [file dirname [info script]] cases]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc misses {path} {
    return [isolation_misses $path blk core_* core_reset_n]
}

# EDITED NETLISTS
# Each is isolation_clean.v with one line edited, written beside the run.
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] isolation_test_[pid]]
file mkdir $folder

proc edited {name old new} {
    global folder
    return [edited_copy [case isolation_clean.v] $folder $name $old $new]
}

# CLEAN
set result [misses [case isolation_clean.v]]
check clean [expr {$result eq {{} 3}}] "got $result"

# MISSES
set result [misses [case isolation_buffered.v]]
check buffer_ahead [expr {$result eq {{{core_lock reaches sg13g2_dlygate4sd3_1 hold1.A}} 3}}] "got $result"

set result [misses [edited other_control ".A(net2)," ".A(EN),"]]
check other_control [expr {$result eq {{{core_code_n[0] reaches sg13g2_nand2_1 _2_, whose A is not core_reset_n}} 3}}] \
    "got $result"

set result [misses [edited assigned "endmodule" " assign LOCK = core_lock;\nendmodule"]]
check assigned [expr {[lindex $result 0] eq {{core_lock is assigned to LOCK}}}] "got $result"

set result [misses [edited unloaded "(.A(core_code_n\[1\])," "(.A(EN),"]]
check unloaded [expr {[lindex $result 0] eq {{core_code_n[1] reaches no cell}}}] "got $result"

set result [misses [edited flop_input ".D(EN)," ".D(core_lock),"]]
check flop_input [expr {[lindex $result 0] eq {{core_lock reaches sg13g2_dfrbpq_1 rail_sync$_DFF_PN0_.D}}}] \
    "got $result"

# BAD INPUTS
expect_error missing {misses [case isolation_absent.v]} "missing netlist*"
expect_error garbled {misses [case isolation_garbled.v]} "statement without ';'*"
expect_error no_lines {isolation_misses [case isolation_clean.v] blk switched_* core_reset_n} "no input*"
expect_error no_module {isolation_misses [case isolation_clean.v] other core_* core_reset_n} "no module other*"

file delete -force $folder
finish
