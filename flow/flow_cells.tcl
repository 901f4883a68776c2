# Writes a copy of the kit's cell Verilog that Icarus can run: the specify
# blocks go, each delayed_NAME net follows NAME, and the outputs of clocked
# cells get 0.1 ns so that a zero-delay clock tree cannot race them.
proc write_sim_cells {source target} {
  set in [open $source r]
  set text [read $in]
  close $in

  set out [open $target w]
  set clocked 0
  set skip 0
  foreach line [split $text \n] {
    if {[regexp {^\s*module\s} $line]} {
      set clocked 0
    }
    if {[regexp {^\s*reg\s+notifier\s*;} $line]} {
      set clocked 1
    }
    if {[regexp {^\s*specify\y} $line]} {
      set skip 1
      continue
    }
    if {$skip} {
      if {[regexp {^\s*endspecify\y} $line]} {
        set skip 0
      }
      continue
    }
    if {$clocked && [regexp {^(\s*)buf\s*\((.*)$} $line -> indent rest]} {
      set line "${indent}buf #0.1 ($rest"
    }
    puts $out $line
    if {[regexp {^\s*wire\s+(delayed_[^;]*);} $line -> names]} {
      foreach name [split $names ,] {
        set name [string trim $name]
        puts $out "\tassign $name = [string range $name 8 end];"
      }
    }
  }
  close $out
  if {$skip} {
    error "unterminated specify block in $source"
  }
}
