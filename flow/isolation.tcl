source [file join [file dirname [file normalize [info script]]] spice_instances.tcl]

# ISOLATION OF THE LINES FROM THE SWITCHED PART
# Every input port whose name matches pattern is a line from the switched
# part. Each of its loads must be an input of an AND2 or NAND2 whose other
# input is the control net, directly or through buffers. A line with no load,
# a load of any other cell, a pin of the gate other than A or B, or an assign
# of the line is a miss. Returns the misses and the number of lines.
proc isolation_misses {path module pattern control} {
  set netlist [read_netlist $path $module]

  set lines {}
  dict for {port direction} [dict get $netlist ports] {
    if {$direction eq "input" && [string match $pattern $port]} {
      lappend lines $port
    }
  }
  if {[llength $lines] == 0} {
    error "no input of $module in $path matches $pattern"
  }

  # Loads of every net, and the buffer or assign that drives a net
  set loads [dict create]
  set buffered [dict create]
  foreach instance [dict get $netlist instances] {
    lassign $instance cell name pins
    dict for {pin net} $pins {
      dict lappend loads $net [list $cell $name $pin]
    }
    if {[regexp {^sg13g2_buf_[0-9]+$} $cell] && [dict exists $pins X] && [dict exists $pins A]} {
      dict set buffered [dict get $pins X] [dict get $pins A]
    }
  }
  foreach assign [dict get $netlist assigns] {
    lassign $assign target source
    dict set buffered $target $source
  }

  set misses {}
  foreach line $lines {
    foreach assign [dict get $netlist assigns] {
      if {[lindex $assign 1] eq $line} {
        lappend misses "$line is assigned to [lindex $assign 0]"
      }
    }
    if {![dict exists $loads $line]} {
      lappend misses "$line reaches no cell"
      continue
    }
    foreach load [dict get $loads $line] {
      lassign $load cell name pin
      if {![regexp {^sg13g2_n?and2_[0-9]+$} $cell] || $pin ni {A B}} {
        lappend misses "$line reaches $cell $name.$pin"
        continue
      }
      set other [dict get {A B B A} $pin]
      set pins [lindex [lsearch -inline -index 1 -exact [dict get $netlist instances] $name] 2]
      set net [expr {[dict exists $pins $other] ? [dict get $pins $other] : ""}]
      set steps 0
      while {$net ne $control && [dict exists $buffered $net] && $steps < 100} {
        set net [dict get $buffered $net]
        incr steps
      }
      if {$net ne $control} {
        lappend misses "$line reaches $cell $name, whose $other is not $control"
      }
    }
  }
  return [list $misses [llength $lines]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[llength $argv] != 4} {
    puts stderr "usage: tclsh flow/isolation.tcl NETLIST MODULE PATTERN CONTROL"
    exit 2
  }
  if {[catch {isolation_misses {*}$argv} result]} {
    puts stderr "isolation: $result"
    exit 1
  }
  lassign $result misses count
  foreach miss $misses {
    puts "isolation miss: $miss"
  }
  if {[llength $misses] > 0} {
    puts stderr "isolation: [llength $misses] misses over $count lines of [lindex $argv 0]"
    exit 1
  }
  puts "isolation: each of $count lines meets its isolation first in [lindex $argv 0]"
}
