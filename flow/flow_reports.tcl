proc read_lines {path} {
  if {![file readable $path]} {
    error "missing report $path"
  }
  set in [open $path r]
  set lines [split [string trimright [read $in] \n] \n]
  close $in
  return $lines
}

proc check_number {value path} {
  if {![string is double -strict $value]} {
    error "not a number in $path: $value"
  }
  # OpenSTA reports INF where no path is constrained.
  if {abs($value) >= 1e29} {
    error "no constrained path in $path"
  }
  return $value
}

# WORST SLACK
# Each report holds "worst slack max V" (setup) and "worst slack min V" (hold),
# each exactly once. The worst over every report given is returned.
proc worst_slack {args} {
  if {[llength $args] == 0} {
    error "no timing report given"
  }
  set worst ""
  foreach path $args {
    set found [dict create]
    foreach line [read_lines $path] {
      if {[string trim $line] eq ""} {
        continue
      }
      if {![regexp {^worst slack (max|min) (\S+)$} [string trim $line] -> kind value]} {
        error "unparsed line in $path: $line"
      }
      if {[dict exists $found $kind]} {
        error "worst slack $kind given twice in $path"
      }
      dict set found $kind [check_number $value $path]
    }
    foreach kind {max min} {
      if {![dict exists $found $kind]} {
        error "no worst slack $kind in $path"
      }
      set value [dict get $found $kind]
      if {$worst eq "" || $value < $worst} {
        set worst $value
      }
    }
  }
  return $worst
}

# ROUTER VIOLATIONS
# The count after the last iteration of the detailed router, from its log,
# which must also say that routing completed.
proc route_violations {path} {
  set count ""
  set complete 0
  foreach line [read_lines $path] {
    if {[string match {*Number of violations*} $line]} {
      if {![regexp {Number of violations = (\d+)\.?\s*$} $line -> count]} {
        error "unparsed violation count in $path: $line"
      }
    }
    if {[string match {*DRT-0198*Complete detail routing*} $line]} {
      set complete 1
    }
  }
  if {$count eq ""} {
    error "no violation count in $path"
  }
  if {!$complete} {
    error "detailed routing did not complete in $path"
  }
  return $count
}

# POWER
# Total power in watts, from the table of OpenSTA's report_power.
proc total_power {path} {
  set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
  set total ""
  foreach line [read_lines $path] {
    set text [string trim $line]
    if {$text eq "" || [regexp {^-+$} $text]} {
      continue
    }
    if {[regexp {^Group\s+Internal\s+Switching\s+Leakage\s+Total$} $text]
        || [regexp {^Power\s+Power\s+Power\s+Power \(Watts\)$} $text]
        || [regexp "^(\\s*$number%){3}\$" $text]} {
      continue
    }
    if {![regexp "^(\\S+)\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+$number%\$" \
            $text -> group internal switching leakage sum]} {
      error "unparsed line in $path: $line"
    }
    foreach value [list $internal $switching $leakage $sum] {
      check_number $value $path
    }
    if {$group eq "Total"} {
      if {$total ne ""} {
        error "two totals in $path"
      }
      if {abs($internal + $switching + $leakage - $sum) > 1e-3 * abs($sum) + 1e-15} {
        error "total in $path is not the sum of its parts"
      }
      set total $sum
    }
  }
  if {$total eq ""} {
    error "no total power in $path"
  }
  if {$total <= 0} {
    error "total power in $path is not positive: $total"
  }
  return $total
}

# Nominal supply of a Liberty file, from its header.
proc liberty_voltage {path} {
  foreach line [read_lines $path] {
    if {[regexp {^\s*nom_voltage\s*:\s*([0-9.]+)\s*;} $line -> volts]} {
      return [check_number $volts $path]
    }
  }
  error "no nom_voltage in $path"
}

proc supply_current_ua {power_path liberty_path} {
  return [expr {[total_power $power_path] / [liberty_voltage $liberty_path] * 1e6}]
}

# ACTIVITY
# Pins that the VCD left to the tool's default activity, from
# report_activity_annotation.
proc unannotated_pins {path} {
  set count ""
  set annotated 0
  foreach line [read_lines $path] {
    if {[string trim $line] eq ""} {
      continue
    }
    if {![regexp {^\s*(\S+)\s+(\d+)\s*$} $line -> source pins]} {
      error "unparsed line in $path: $line"
    }
    if {$source eq "unannotated"} {
      set count $pins
    } else {
      incr annotated $pins
    }
  }
  if {$count eq ""} {
    error "no unannotated count in $path"
  }
  if {$annotated == 0} {
    error "no annotated pin in $path"
  }
  return $count
}

# FREE CLOCK
# The instance pins, as instance.pin, that the net of a port reaches in a
# gate-level netlist (read_netlist of flow/spice_instances.tcl). An assign
# from the port counts as a load of its own.
proc free_clock_loads {path module port} {
  set netlist [read_netlist $path $module]
  if {![dict exists [dict get $netlist ports] $port]} {
    error "no port $port in module $module of $path"
  }
  set loads {}
  foreach instance [dict get $netlist instances] {
    lassign $instance cell name pins
    dict for {pin net} $pins {
      if {$net eq $port} {
        lappend loads $name.$pin
      }
    }
  }
  foreach assign [dict get $netlist assigns] {
    if {[lindex $assign 1] eq $port} {
      lappend loads "assign [lindex $assign 0]"
    }
  }
  return [lsort $loads]
}

# SEARCH BLOCK CURRENT
# Each run is a list of power reports, one for each part, all on the same
# Liberty corner. A run's current is the sum over its parts, and the figure
# is the largest over the runs.
proc largest_sum_ua {liberty_path runs} {
  if {[llength $runs] == 0} {
    error "no power run given"
  }
  set largest ""
  foreach reports $runs {
    if {[llength $reports] == 0} {
      error "a power run has no report"
    }
    set sum 0.0
    foreach path $reports {
      set sum [expr {$sum + [supply_current_ua $path $liberty_path]}]
    }
    if {$largest eq "" || $sum > $largest} {
      set largest $sum
    }
  }
  return $largest
}

# The worst router result over the parts.
proc most_route_violations {args} {
  if {[llength $args] == 0} {
    error "no router log given"
  }
  set most 0
  foreach path $args {
    set count [route_violations $path]
    if {$count > $most} {
      set most $count
    }
  }
  return $most
}
