set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow flow_reports.tcl]
source [file join $root flow flow_cells.tcl]
source [file join $root flow spice_instances.tcl]
source [file join $root flow isolation.tcl]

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
set cores [string trim [exec nproc]]
set parts {aon core}

file mkdir $run
file delete -force {*}[glob -nocomplain -directory $run orfs_* *.rpt *.vcd *.activity *.spef]

proc run_logged {log args} {
  if {[catch {exec {*}$args >& $log} message]} {
    set tail [lrange [read_lines $log] end-15 end]
    error "[lindex $args 0] failed, see $log\n[join $tail \n]"
  }
}

# STOCK FLOW
# Each part is a block of its own, on its own rail, with its own SDC.
foreach part $parts {
  set module kunoff_search_$part
  set work [file join $run orfs_$part]
  run_logged $run/orfs_$part.log make -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] KUNOFF_PART=$part \
    WORK_HOME=$work NUM_CORES=$cores finish
  set results [file join $work results ihp-sg13g2 $module base]
  dict set odb $part [file join $results 6_final.odb]
  dict set netlist $part [file join $results 6_final.v]
  dict set route_log $part [file join $work logs ihp-sg13g2 $module base 5_2_route.log]
  dict set sdc $part [file join $root flow $module.sdc]
  foreach file [list [dict get $odb $part] [dict get $netlist $part]] {
    if {![file exists $file]} {
      error "the flow of $module left no [file tail $file]"
    }
  }
}

# The always-on part must hold the kit's clock gates and latches, not the
# simulation stand-ins, the free clock must reach its clock gate alone, and
# every line from the switched part must meet its isolation first.
set aon_text [join [read_lines [dict get $netlist aon]] \n]
foreach instance {clock_gate code_gate flag_gate} {
  if {![regexp "\\msg13g2_slgcp_1\\s+$instance\\M" $aon_text]} {
    error "no sg13g2_slgcp_1 $instance in [dict get $netlist aon]"
  }
}
if {[regexp -all {\msg13g2_dlhrq_1\s} $aon_text] != 12} {
  error "the held code word in [dict get $netlist aon] is not 12 sg13g2_dlhrq_1 latches"
}
set loads [free_clock_loads [dict get $netlist aon] kunoff_search_aon CLK]
if {$loads ne {clock_gate.CLK}} {
  error "CLK reaches [join $loads {, }] in [dict get $netlist aon], not the clock gate alone"
}
lassign [isolation_misses [dict get $netlist aon] kunoff_search_aon core_* core_reset_n] misses
if {[llength $misses]} {
  error "lines from the switched part miss their isolation in [dict get $netlist aon]: [join $misses {; }]"
}

proc openroad_session {name part corner extra} {
  global root run env odb sdc libraries rc_scale platform cores
  array set env [list \
    KUNOFF_ODB [dict get $odb $part] KUNOFF_LIB [dict get $libraries $corner] \
    KUNOFF_SDC [dict get $sdc $part] KUNOFF_RULES [file join $platform rcx_patterns.rules] \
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
  foreach part $parts {
    openroad_session timing_${corner}_$part $part $corner {}
  }
}

# ACTIVITY
# The two routed parts run in Icarus on a copy of the kit's cell models,
# connected as in the RTL. The calibration runs toward each code that the
# design locks at the typical corner, 1506 at +8 mV and 544 at -8 mV (nominal
# cal runs, `signoff sim signoff/kunoff.toml cal --corner typ` on the bias
# whose held code serves a calibration anywhere in the ranges, schematic with
# the extracted comparator), and the larger current is the search block's
# figure.
# The code moves it by a few per cent, because the clock tree and the flops,
# which run alike at every code, draw most of it. Sleep is dumped once, after the
# first calibration.
set targets {1506 544}
write_sim_cells [file join $platform verilog sg13g2_stdcell.v] [file join $run cells.v]
run_logged $run/iverilog.log iverilog -g2012 -o [file join $run activity.vvp] \
  -s kunoff_search_activity [file join $root flow kunoff_search_activity.v] \
  [dict get $netlist aon] [dict get $netlist core] [file join $run cells.v]
set phases {}
foreach target $targets {
  lappend phases cal_$target cal $target {^lock = }
}
lappend phases sleep sleep [lindex $targets 0] {^asleep = }
foreach {name phase target pattern} $phases {
  run_logged $run/activity_$name.log vvp -n [file join $run activity.vvp] \
    +phase=$phase +target=$target +vcd=[file join $run $name.vcd]
  if {[lsearch -regexp [read_lines $run/activity_$name.log] $pattern] < 0} {
    error "the $name run did not finish, see $run/activity_$name.log"
  }
}

# POWER
# Calibrating, both parts count at the typical corner. Asleep, only the
# always-on part is powered. Its Liberty figures leave out the leakage hot at
# the fast corner, which the sleep bench takes at transistor level.
set sessions {}
foreach target $targets {
  foreach part $parts {
    lappend sessions power_cal_${target}_$part $part typ cal_$target
  }
}
lappend sessions power_sleep_aon aon fast sleep power_sleep_hot_aon aon slow sleep
foreach {name part corner phase} $sessions {
  set scope [dict get {aon always_on core switched} $part]
  openroad_session $name $part $corner [list KUNOFF_VCD [file join $run $phase.vcd] \
    KUNOFF_SCOPE kunoff_search_activity/$scope]
  set unannotated [unannotated_pins [file join $run $name.activity]]
  if {$unannotated > 0} {
    error "$unannotated pins have no activity from $phase.vcd"
  }
}

# FIGURES
proc part_reports {pattern} {
  global run parts
  set paths {}
  foreach part $parts {
    lappend paths [file join $run [string map [list @ $part] $pattern]]
  }
  return $paths
}

set typ_library [dict get $libraries typ]
set cal_runs {}
set cal_currents {}
foreach target $targets {
  set reports [part_reports power_cal_${target}_@.rpt]
  lappend cal_runs $reports
  lappend cal_currents idd_cal_${target}_ua [largest_sum_ua $typ_library [list $reports]]
}
set route_logs {}
foreach part $parts {
  lappend route_logs [dict get $route_log $part]
}
set figures [list \
  slack_slow_ns [worst_slack {*}[part_reports timing_slow_@.rpt]] \
  slack_fast_ns [worst_slack {*}[part_reports timing_fast_@.rpt]] \
  route_violations [most_route_violations {*}$route_logs] \
  idd_cal_ua [largest_sum_ua $typ_library $cal_runs] \
  {*}$cal_currents \
  idd_sleep_always_on_ua [supply_current_ua [file join $run power_sleep_aon.rpt] [dict get $libraries fast]] \
  idd_sleep_always_on_hot_ua [supply_current_ua [file join $run power_sleep_hot_aon.rpt] [dict get $libraries slow]]]
foreach {name value} $figures {
  puts [format "%s = %.6g" $name $value]
}
