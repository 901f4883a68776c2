set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow flow_reports.tcl]
source [file join $root flow flow_cells.tcl]

# ENVIRONMENT
if {[llength $argv] > 1} {
  puts stderr "usage: tclsh flow/flow.tcl \[RUN_FOLDER\]"
  exit 2
}
if {[llength $argv] == 1} {
  set run [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
  set run [file normalize $env(SIGNOFF_DIR)]
} else {
  puts stderr "no run folder: give one or set SIGNOFF_DIR"
  exit 2
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
  puts stderr "FLOW_HOME must point at the OpenROAD flow's flow/ folder"
  exit 2
}
foreach tool {make openroad yosys iverilog vvp} {
  if {[auto_execok $tool] eq ""} {
    puts stderr "missing tool: $tool"
    exit 2
  }
}

set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set libraries [dict create \
  typ  [file join $platform lib sg13g2_stdcell_typ_1p20V_25C.lib] \
  slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] \
  fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]]
set rc_scale [dict create typ 1.0 slow 1.11 fast 0.89]
set sdc [file join $root flow kunoff_search.sdc]
set cores [string trim [exec nproc]]

file mkdir $run
file delete -force $run/orfs {*}[glob -nocomplain -directory $run *.rpt *.vcd *.activity *.spef]

proc run_logged {log args} {
  if {[catch {exec {*}$args >& $log} message]} {
    set tail [lrange [read_lines $log] end-15 end]
    error "[lindex $args 0] failed, see $log\n[join $tail \n]"
  }
}

# STOCK FLOW
set work [file join $run orfs]
run_logged $run/orfs.log make -C $env(FLOW_HOME) \
  DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores finish
set results [file join $work results ihp-sg13g2 kunoff_search base]
set logs [file join $work logs ihp-sg13g2 kunoff_search base]
set odb [file join $results 6_final.odb]
set netlist [file join $results 6_final.v]
foreach file [list $odb $netlist] {
  if {![file exists $file]} {
    error "the flow left no [file tail $file]"
  }
}

# Our own netlist must hold the kit's clock gate, not the simulation stand-in.
if {![regexp {\msg13g2_slgcp_1\s+clock_gate\M} [join [read_lines $netlist] \n]]} {
  error "no sg13g2_slgcp_1 clock_gate instance in $netlist"
}

proc openroad_corner {name corner extra} {
  global root run env odb sdc libraries rc_scale platform cores
  array set env [list \
    KUNOFF_ODB $odb KUNOFF_LIB [dict get $libraries $corner] KUNOFF_SDC $sdc \
    KUNOFF_RULES [file join $platform rcx_patterns.rules] \
    KUNOFF_RC_SCALE [dict get $rc_scale $corner] KUNOFF_OUT [file join $run $name]]
  array set env $extra
  set status [catch {
    run_logged [file join $run $name.log] openroad -no_init -threads $cores -exit \
      [file join $root flow flow_sta.tcl]
  } message]
  foreach key [array names env KUNOFF_*] {
    unset env($key)
  }
  if {$status} {
    error $message
  }
}

# SLACK
foreach corner {slow fast} {
  openroad_corner timing_$corner $corner {}
}

# ACTIVITY
# The routed netlist runs in Icarus on a copy of the kit's cell models, once
# through a calibration and once asleep.
write_sim_cells [file join $platform verilog sg13g2_stdcell.v] [file join $run cells.v]
run_logged $run/iverilog.log iverilog -g2012 -o [file join $run activity.vvp] \
  -s kunoff_search_activity [file join $root flow kunoff_search_activity.v] \
  $netlist [file join $run cells.v]
foreach phase {cal sleep} {
  run_logged $run/activity_$phase.log vvp -n [file join $run activity.vvp] \
    +phase=$phase +vcd=[file join $run $phase.vcd]
}
foreach {phase pattern} {cal {^lock = } sleep {^asleep = }} {
  if {[lsearch -regexp [read_lines $run/activity_$phase.log] $pattern] < 0} {
    error "the $phase run did not finish, see $run/activity_$phase.log"
  }
}

# POWER
foreach {name corner phase} {power_cal typ cal power_sleep fast sleep power_sleep_hot slow sleep} {
  openroad_corner $name $corner [list KUNOFF_VCD [file join $run $phase.vcd] \
    KUNOFF_SCOPE kunoff_search_activity/dut]
  set unannotated [unannotated_pins [file join $run $name.activity]]
  if {$unannotated > 0} {
    error "$unannotated pins have no activity from $phase.vcd"
  }
}

# FIGURES
set figures [list \
  slack_slow_ns [worst_slack [file join $run timing_slow.rpt]] \
  slack_fast_ns [worst_slack [file join $run timing_fast.rpt]] \
  route_violations [route_violations [file join $logs 5_2_route.log]] \
  idd_cal_ua [supply_current_ua [file join $run power_cal.rpt] [dict get $libraries typ]] \
  idd_sleep_ua [supply_current_ua [file join $run power_sleep.rpt] [dict get $libraries fast]] \
  idd_sleep_hot_ua [supply_current_ua [file join $run power_sleep_hot.rpt] [dict get $libraries slow]]]
foreach {name value} $figures {
  puts [format "%s = %.6g" $name $value]
}
