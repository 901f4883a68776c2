#!/usr/bin/env tclsh

source [file join [file dirname [info script]] check.tcl]
source [file join [file dirname [info script]] .. flow spice_instances.tcl]
source [file join [file dirname [info script]] .. flow flow_reports.tcl]

set cases [file join [file dirname [info script]] cases]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc convert {netlist {library spice_cells.spice}} {
    return [spice_instances [case $netlist] blk [case $library] blk_ vdd_blk 0]
}

# BAD NETLISTS
# Each is spice_block.v with one line edited, written beside the run.
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spice_test_[pid]]
file mkdir $folder

proc edited {name old new} {
    global folder
    return [edited_copy [case spice_block.v] $folder $name $old $new]
}

proc convert_edited {name old new} {
    return [spice_instances [edited $name $old $new] blk [case spice_cells.spice] blk_ vdd_blk 0]
}

# KNOWN ANSWER
# The bus bit, the escaped names, the open pin, the constant and the assign.
set expected {
    {xblk__1_ blk_u0_n_0 d_1 vdd_blk 0 sg13g2_inv_1}
    {xblk_u0_gate blk_n1 blk_u0_n_0 en vdd_blk 0 sg13g2_nand2_1}
    {xblk_q__dff_ q_0 clk blk_n1 vdd_blk vdd_blk 0 sg13g2_dfrbpq_1}
    {xblk_q1 q_1 blk_q1_q_n_open clk d_0 en vdd_blk 0 sg13g2_dfrbp_1}
    {vblk_assign0 x blk_n1 0}
}
if {[catch {convert spice_block.v} result]} {
    check known_answer 0 "error: $result"
} else {
    set lines [dict get $result lines]
    check known_answer_count [expr {[llength $lines] == [llength $expected]}] "got [llength $lines] lines"
    foreach line $lines want $expected {
        check "known_answer [lindex $want 0]" [expr {$line eq $want}] "got '$line', expected '$want'"
    }
    check known_inputs [expr {[dict get $result inputs] eq {clk en d_1 d_0}}] "got [dict get $result inputs]"
    check known_outputs [expr {[dict get $result outputs] eq {x q_1 q_0}}] "got [dict get $result outputs]"
}

# LIBRARY
if {[catch {read_subckt_pins [case spice_cells.spice]} pins]} {
    check library_pins 0 "error: $pins"
} else {
    check library_continued_line [expr {[dict get $pins sg13g2_nand2_1] eq {Y A B VDD VSS}}] \
        "got [dict get $pins sg13g2_nand2_1]"
}

# FAILURES
expect_error unknown_cell {convert_edited unknown_cell {sg13g2_nand2_1 \u0.gate} {sg13g2_nand5_1 \u0.gate}} "cell sg13g2_nand5_1 of instance u0.gate is not in*"
expect_error garbled_line {convert_edited garbled {(.A(\u0.n[0] ),} {(.A(\u0.n[0] ) .B,}} "unparsed pin connection*"
expect_error collision {convert_edited collision { sg13g2_inv_1 _1_} " wire u0_n_0;\n sg13g2_inv_1 twin (.A(EN), .Y(u0_n_0));\n sg13g2_inv_1 _1_"} "nets * both become node blk_u0_n_0*"
expect_error pin_not_in_cell {convert_edited bad_pin {.Q_N());} ".SCE(EN),\n    .Q_N());"} "*connects pin SCE, which cell sg13g2_dfrbp_1 does not have*"
expect_error pin_left_out {convert_edited missing_pin {.Q_N());} {.Q_N()); sg13g2_nand2_1 half (.A(EN), .Y(n1));}} "instance half leaves pin B of sg13g2_nand2_1 out*"
expect_error supplies_not_last {convert_edited swapped_supply {sg13g2_inv_1 _1_} {sg13g2_swapped_1 _1_}} "cell sg13g2_swapped_1 * does not end with VDD VSS*"
expect_error missing_netlist {convert spice_absent.v} "missing netlist*"
expect_error missing_library {convert spice_block.v spice_absent.spice} "missing cell library*"
expect_error other_module {spice_instances [case spice_block.v] absent [case spice_cells.spice] blk_ vdd_blk 0} \
    "no module absent in*"

# DRIVEN INPUTS
check inputs_driven [expr {[undriven_inputs {clk en d_1 d_0} [case spice_deck.sp]] eq {}}] "an input reads as undriven"
check input_undriven [expr {[undriven_inputs {clk en d_1 d_0} [case spice_deck_undriven.sp]] eq {d_0}}] \
    "got [undriven_inputs {clk en d_1 d_0} [case spice_deck_undriven.sp]]"
expect_error missing_deck {undriven_inputs {clk} [case spice_absent.sp]} "missing deck*"

# FREE CLOCK
# In the known netlist the clock reaches both flops, and the enable a gate and
# a reset.
check clock_loads [expr {[free_clock_loads [case spice_block.v] blk CLK] eq [list {q$_DFF_.CLK} q1.CLK]}] \
    "got [free_clock_loads [case spice_block.v] blk CLK]"
check enable_loads [expr {[free_clock_loads [case spice_block.v] blk EN] eq {q1.RESET_B u0.gate.B}}] \
    "got [free_clock_loads [case spice_block.v] blk EN]"
expect_error clock_no_port {free_clock_loads [case spice_block.v] blk GCLK} "no port GCLK*"

file delete -force $folder
finish
