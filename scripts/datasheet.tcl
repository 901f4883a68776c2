#!/usr/bin/env tclsh

package require csv
package require cmdline

proc fail {message} {
  puts stderr "datasheet: $message"
  exit 1
}

# LIMITS
# The [[spec]] rows of the configuration files, read line by line. Only the keys
# that the datasheet prints are taken.
proc read_rows {paths} {
  set rows {}
  foreach path $paths {
    if {![file readable $path]} { fail "no limits file $path" }
    set handle [open $path]
    set block ""
    foreach line [split [read $handle] \n] {
      set line [string trim $line]
      if {[string match {\[*} $line]} {
        if {$block ne ""} { lappend rows $block }
        set block [expr {$line eq {[[spec]]} ? [dict create stretch 0 file $path] : ""}]
        continue
      }
      if {$block eq ""} continue
      if {[regexp {^(name|figure|unit|about) = "(.*)"$} $line -> key value]} {
        dict set block $key $value
      } elseif {[regexp {^(min|max) = ([-0-9.eE+]+)$} $line -> key value]} {
        dict set block $key $value
      } elseif {[regexp {^stretch = true$} $line]} {
        dict set block stretch 1
      } elseif {[regexp {^samples = [0-9]+$} $line]} {
        dict set block samples 1
      } elseif {[regexp {^corners = \[(.*)\]$} $line -> list]} {
        dict set block corners [string map {\" "" , " "} $list]
      }
    }
    if {$block ne ""} { lappend rows $block }
    close $handle
  }
  # A row with samples and no corners of its own runs at typ alone.
  set complete {}
  foreach row $rows {
    if {![dict exists $row corners]} {
      dict set row corners [expr {[dict exists $row samples] ? "typ" : "typ slow fast"}]
    }
    lappend complete $row
  }
  set rows $complete
  foreach row $rows {
    foreach key {name figure about} {
      if {![dict exists $row $key]} { fail "a \[\[spec\]\] row in [dict get $row file] has no $key" }
    }
  }
  return $rows
}

# VALUES
# Each line of values.csv is row, where, value, unit, netlist, and where starts
# with the corner and ends with "sample N" for a mismatch sample.
proc read_values {path} {
  if {$path eq ""} { fail "a values.csv was not given" }
  if {![file readable $path]} { fail "no values file $path" }
  set handle [open $path]
  set lines [split [string trim [read $handle]] \n]
  close $handle
  if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "$path does not start with the values header" }
  set values {}
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    set fields [csv::split $line]
    if {[llength $fields] != 5} { fail "$path line $number: not five fields" }
    lassign $fields row where value unit netlist
    if {![string is double -strict $value]} { fail "$path line $number: value '$value' of $row is not a number" }
    set corner [lindex $where 0]
    set sample [regexp {sample ([0-9]+)$} $where]
    lappend values [dict create row $row where $where corner $corner value $value sample $sample]
  }
  return $values
}

proc select {values args} {
  set picked {}
  foreach entry $values {
    set keep 1
    foreach {key wanted} $args {
      if {[dict get $entry $key] ne $wanted} { set keep 0; break }
    }
    if {$keep} { lappend picked $entry }
  }
  return $picked
}

# WORST
# The value with the least margin to the row's limits: the largest under a max,
# the smallest over a min, and the nearer to either end for a range.
proc margin {row value} {
  set margins {}
  if {[dict exists $row max]} { lappend margins [expr {[dict get $row max] - $value}] }
  if {[dict exists $row min]} { lappend margins [expr {$value - [dict get $row min]}] }
  if {$margins eq ""} { fail "row [dict get $row name] has no limit" }
  return [tcl::mathfunc::min {*}$margins]
}

proc worst {row entries} {
  set best ""
  foreach entry $entries {
    set value [dict get $entry value]
    if {$best eq "" || [margin $row $value] < [margin $row [dict get $best value]]} {
      set best $entry
    }
  }
  return $best
}

proc mean {numbers} {
  return [expr {[tcl::mathop::+ {*}$numbers] / double([llength $numbers])}]
}

proc sigma {numbers} {
  set count [llength $numbers]
  if {$count < 2} { return "" }
  set average [mean $numbers]
  set sum 0.0
  foreach number $numbers { set sum [expr {$sum + ($number - $average) ** 2}] }
  return [expr {sqrt($sum / ($count - 1))}]
}

proc figure {value} {
  if {$value eq ""} { return "" }
  return [format %.4g $value]
}

proc limit_text {row} {
  set parts {}
  if {[dict exists $row min]} { lappend parts "at least [dict get $row min]" }
  if {[dict exists $row max]} { lappend parts "at most [dict get $row max]" }
  return [join $parts ", "]
}

# SOURCES
proc source_of {row} {
  set bench [lindex [split [dict get $row figure] .] 0]
  switch -- $bench {
    cal - wake - wake_supply - drift - drift_grid - wake_drift - ac - sleep - startup - noise { return "schematics, extracted comparator" }
    model  { return "model against the transistors" }
    sweep - ripple { return "model" }
    logic  { return "RTL around the model" }
    reset  { return "RTL and gates, Icarus" }
    flow   { return "routed layout, OpenSTA" }
    comparator { return "extracted comparator" }
    header { return "header schematic" }
    default { fail "no source known for the figure [dict get $row figure]" }
  }
}

# TABLES
proc corner_table {rows values corners} {
  set lines {}
  lappend lines "| Figure | Limit | [join $corners { | }] | Mismatch worst | Mismatch sigma | Unit | From |"
  lappend lines "|---|---|[string repeat ---| [llength $corners]]---|---|---|---|"
  foreach row $rows {
    set name [dict get $row name]
    set entries [select $values row $name]
    if {$entries eq ""} { fail "row $name has no figure in the run" }
    set cells {}
    foreach corner $corners {
      if {$corner ni [dict get $row corners]} {
        lappend cells "not run"
        continue
      }
      set here [select $entries corner $corner]
      if {$here eq ""} { fail "row $name has no figure at $corner" }
      lappend cells [figure [dict get [worst $row $here] value]]
    }
    set samples [select $entries sample 1]
    if {$samples eq ""} {
      lappend cells "" ""
    } else {
      set numbers {}
      foreach entry $samples { lappend numbers [dict get $entry value] }
      lappend cells [figure [dict get [worst $row $samples] value]] [figure [sigma $numbers]]
    }
    set about [dict get $row about]
    if {[dict get $row stretch]} { append about " (stretch)" }
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    lappend lines "| $about | [limit_text $row] | [join $cells { | }] | $unit | [source_of $row] |"
  }
  return [join $lines \n]
}

proc crossing_table {rows values} {
  set lines {}
  lappend lines "| Figure | Limit | Worst | Where | Least | Greatest | Unit |"
  lappend lines "|---|---|---|---|---|---|---|"
  foreach row $rows {
    set name [dict get $row name]
    set entries [select $values row $name]
    if {$entries eq ""} { fail "crossing row $name has no figure in the run" }
    set numbers {}
    foreach entry $entries { lappend numbers [dict get $entry value] }
    set bad [worst $row $entries]
    set about [dict get $row about]
    if {[dict get $row stretch]} { append about " (stretch)" }
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    lappend lines "| $about | [limit_text $row] | [figure [dict get $bad value]] | [dict get $bad where] | [figure [tcl::mathfunc::min {*}$numbers]] | [figure [tcl::mathfunc::max {*}$numbers]] | $unit |"
  }
  return [join $lines \n]
}

proc mismatch_table {values corners} {
  set lines {}
  lappend lines "| Corner | Runs | Worst (mV) | Where | Mean (mV) | Sigma (mV) |"
  lappend lines "|---|---|---|---|---|---|"
  foreach corner $corners {
    set here [select [select $values row cal_residual corner $corner] sample 1]
    if {$here eq ""} { fail "the mismatch run has no sample at $corner" }
    set numbers {}
    set top ""
    foreach entry $here {
      lappend numbers [dict get $entry value]
      if {$top eq "" || [dict get $entry value] > [dict get $top value]} { set top $entry }
    }
    lappend lines "| $corner | [llength $numbers] | [figure [dict get $top value]] | [dict get $top where] | [figure [mean $numbers]] | [figure [sigma $numbers]] |"
  }
  return [join $lines \n]
}

proc value_at {values row corner} {
  set here [select $values row $row corner $corner]
  if {$here eq ""} { fail "row $row has no figure at $corner" }
  set numbers {}
  foreach entry $here { lappend numbers [dict get $entry value] }
  return [figure [tcl::mathfunc::max {*}$numbers]]
}

# MAIN
if {[catch {array set option [cmdline::getoptions argv {
  {run.arg        "" "the run that made the figures"}
  {channel.arg    "" "values.csv of signoff/kunoff.toml"}
  {comparator.arg "" "values.csv of signoff/kunoff_comparator.toml"}
  {crossings.arg  "" "values.csv of signoff/crossings.toml"}
  {mismatch.arg   "" "values.csv of make cal-mismatch"}
  {limits.arg     "signoff/kunoff.limits.toml signoff/kunoff.toml" "files with the channel's rows"}
  {comparator_limits.arg "signoff/kunoff_comparator.limits.toml" "file with the comparator's row"}
  {crossing_limits.arg   "signoff/crossings.toml" "file with the crossings' rows"}
  {out.arg        "" "the datasheet to write"}
}]} message]} {
  fail $message
}
if {$option(run) eq ""} { fail "the run was not named (-run)" }
if {$option(out) eq ""} { fail "no output file (-out)" }

set corners {typ slow fast}
set channel_rows [read_rows $option(limits)]
set channel [read_values $option(channel)]
set comparator_rows [read_rows $option(comparator_limits)]
set comparator [read_values $option(comparator)]
set crossing_rows [read_rows $option(crossing_limits)]
set crossings [read_values $option(crossings)]

set lock {}
set wake {}
set relock {}
foreach corner $corners {
  lappend lock   [value_at $channel cal_lock_time $corner]
  lappend wake   [value_at $channel wake_time $corner]
  lappend relock [value_at $channel wake_relock $corner]
}

# WHOLE IP
# Calibrating, the cal bench leaves out the search block, whose current comes
# from the flow's power analysis of its routed parts. Asleep, the sleep bench
# holds the whole IP at transistor level. Each is taken at its worst corner.
proc worst_of {values row} {
  set numbers {}
  foreach entry [select $values row $row] { lappend numbers [dict get $entry value] }
  if {$numbers eq ""} { fail "row $row has no figure in the run" }
  return [tcl::mathfunc::max {*}$numbers]
}

set transistors [worst_of $channel supply_calibrating]
set search [worst_of $channel flow_idd_cal]
set asleep [worst_of $channel supply_asleep]
set supply [list \
  "| Calibrating | [figure [expr {$transistors + $search}]] | cal bench, channel at transistor level ([figure $transistors]), and the flow's power analysis of the search block's routed parts ([figure $search]) | at most 260 |" \
  "| Asleep, CLK running | [figure $asleep] | sleep bench, the channel, the search block's always-on cells and its header with the rail clamped and left to the circuit, at transistor level | at most 3 |"]

if {$option(mismatch) ne ""} {
  set mismatch_text "The cal bench was also run with 30 samples of another draw at each corner, at +8 mV and -8 mV (\`make cal-mismatch\`, extracted comparator and the schematics of the rest). The residual over those 60 runs a corner:\n\n[mismatch_table [read_values $option(mismatch)] $corners]"
} else {
  set mismatch_text "The 30-sample run (\`make cal-mismatch\`) was not given to this run of the script, so its table is left out."
}

set template [file join [file dirname [info script]] datasheet.md.in]
if {![file readable $template]} { fail "no template $template" }
set handle [open $template]
set text [read $handle]
close $handle

set text [string map [list \
  @RUN@ $option(run) \
  @CHANNEL_TABLE@ [corner_table $channel_rows $channel $corners] \
  @COMPARATOR_TABLE@ [corner_table $comparator_rows $comparator $corners] \
  @CROSSING_TABLE@ [crossing_table $crossing_rows $crossings] \
  @MISMATCH@ $mismatch_text \
  @SUPPLY@ [join $supply \n] \
  @LOCK@ [join $lock " | "] \
  @WAKE@ [join $wake " | "] \
  @RELOCK@ [join $relock " | "] \
] $text]
if {[regexp {@[A-Z_]+@} $text field]} { fail "template field $field was left unfilled" }

set handle [open $option(out) w]
puts -nonewline $handle $text
close $handle
