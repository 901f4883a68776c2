#!/usr/bin/env tclsh

source [file join [file dirname [info script]] check.tcl]
source [file join [file dirname [info script]] .. flow flow_reports.tcl]

set cases [file join [file dirname [info script]] cases]

proc expect_value {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        check $name 0 "error: $value"
        return
    }
    check $name [expr {abs($value - $expected) <= $tolerance}] "got $value, expected $expected"
}

proc case {name} {
    global cases
    return [file join $cases $name]
}

# SLACK
expect_value slack_hold_worse {worst_slack [case flow_slack_hold_worse.rpt]} 0.3049 1e-9
expect_value slack_setup_worse {worst_slack [case flow_slack_setup_worse.rpt]} -0.25 1e-9
expect_value slack_corners_slow_first \
    {worst_slack [case flow_slack_hold_worse.rpt] [case flow_slack_fast.rpt]} 0.0983 1e-9
expect_value slack_corners_fast_first \
    {worst_slack [case flow_slack_fast.rpt] [case flow_slack_hold_worse.rpt]} 0.0983 1e-9
expect_value slack_negative_first \
    {worst_slack [case flow_slack_setup_worse.rpt] [case flow_slack_fast.rpt]} -0.25 1e-9
expect_value slack_negative_last \
    {worst_slack [case flow_slack_fast.rpt] [case flow_slack_setup_worse.rpt]} -0.25 1e-9
expect_error slack_missing {worst_slack [case flow_slack_absent.rpt]} "missing report*"
expect_error slack_no_hold {worst_slack [case flow_slack_no_hold.rpt]} "no worst slack min*"
expect_error slack_garbled {worst_slack [case flow_slack_garbled.rpt]} "not a number*"
expect_error slack_error_line {worst_slack [case flow_slack_error_line.rpt]} "unparsed line*"
expect_error slack_unconstrained {worst_slack [case flow_slack_unconstrained.rpt]} "no constrained path*"
expect_error slack_none {worst_slack} "no timing report*"

# ROUTER VIOLATIONS
expect_value route_clean {route_violations [case flow_route_clean.txt]} 0 0
expect_value route_three_left {route_violations [case flow_route_three_left.txt]} 3 0
expect_error route_missing {route_violations [case flow_route_absent.txt]} "missing report*"
expect_error route_incomplete {route_violations [case flow_route_incomplete.txt]} "*did not complete*"
expect_error route_garbled {route_violations [case flow_route_garbled.txt]} "unparsed violation count*"
expect_value route_parts_clean_first \
    {most_route_violations [case flow_route_clean.txt] [case flow_route_three_left.txt]} 3 0
expect_value route_parts_clean_last \
    {most_route_violations [case flow_route_three_left.txt] [case flow_route_clean.txt]} 3 0
expect_error route_parts_one_incomplete \
    {most_route_violations [case flow_route_clean.txt] [case flow_route_incomplete.txt]} "*did not complete*"
expect_error route_parts_none {most_route_violations} "no router log*"

# POWER AND CURRENT
expect_value power_total {total_power [case flow_power_cal.rpt]} 6.052737e-05 1e-12
expect_value liberty_volts {liberty_voltage [case flow_liberty_typ.lib]} 1.2 1e-12
expect_value current_cal \
    {supply_current_ua [case flow_power_cal.rpt] [case flow_liberty_typ.lib]} 50.4395 1e-3
# 60.52737 uW and 4.854339 uW at 1.2 V, the second a run toward another code
# with the always-on part's report alone.
expect_value current_parts_summed \
    {largest_sum_ua [case flow_liberty_typ.lib] [list [list [case flow_power_cal.rpt] [case flow_power_cal_aon.rpt]]]} \
    54.4848 1e-3
expect_value current_larger_run_first \
    {largest_sum_ua [case flow_liberty_typ.lib] [list [list [case flow_power_cal.rpt] [case flow_power_cal_aon.rpt]] \
        [list [case flow_power_cal_aon.rpt]]]} 54.4848 1e-3
expect_value current_larger_run_last \
    {largest_sum_ua [case flow_liberty_typ.lib] [list [list [case flow_power_cal_aon.rpt]] \
        [list [case flow_power_cal.rpt] [case flow_power_cal_aon.rpt]]]} 54.4848 1e-3
expect_error current_part_missing \
    {largest_sum_ua [case flow_liberty_typ.lib] [list [list [case flow_power_cal.rpt] [case flow_power_absent.rpt]]]} \
    "missing report*"
expect_error current_no_run {largest_sum_ua [case flow_liberty_typ.lib] {}} "no power run*"
expect_error current_empty_run {largest_sum_ua [case flow_liberty_typ.lib] [list {}]} "*has no report*"
expect_error power_missing {total_power [case flow_power_absent.rpt]} "missing report*"
expect_error power_no_total {total_power [case flow_power_no_total.rpt]} "no total power*"
expect_error power_garbled {total_power [case flow_power_garbled.rpt]} "unparsed line*"
expect_error liberty_no_voltage {liberty_voltage [case flow_liberty_no_voltage.lib]} "no nom_voltage*"

# ACTIVITY
expect_value activity_full {unannotated_pins [case flow_activity_cal.txt]} 0 0
expect_value activity_partial {unannotated_pins [case flow_activity_partial.txt]} 5 0
expect_error activity_missing {unannotated_pins [case flow_activity_absent.txt]} "missing report*"
expect_error activity_garbled {unannotated_pins [case flow_activity_garbled.txt]} "unparsed line*"

finish
