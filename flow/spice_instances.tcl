# CELL LIBRARY
# Pin order of every .subckt in a SPICE library, as a dict of cell to pins.
proc read_subckt_pins {path} {
  if {![file readable $path]} {
    error "missing cell library $path"
  }
  set in [open $path r]
  set text [read $in]
  close $in
  regsub -all {\n\+} $text { } text

  set cells [dict create]
  foreach line [split $text \n] {
    if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> cell rest]} {
      continue
    }
    set pins {}
    foreach word $rest {
      if {[string first = $word] >= 0} {
        break
      }
      lappend pins $word
    }
    dict set cells $cell $pins
  }
  if {[dict size $cells] == 0} {
    error "no .subckt in $path"
  }
  return $cells
}

# TOKENS
# Escaped identifiers run to the next white space and keep their backslash.
proc verilog_tokens {path} {
  if {![file readable $path]} {
    error "missing netlist $path"
  }
  set in [open $path r]
  set text [read $in]
  close $in
  regsub -all {/\*.*?\*/} $text { } text
  regsub -all {//[^\n]*} $text { } text

  set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|[0-9]+|[()\[\],;.:={}]|\S}
  return [regexp -all -inline -- $pattern $text]
}

proc is_identifier {token} {
  return [regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} $token]
}

# One net of a pin connection or an assign: a name with an optional bit, a
# one-bit constant, or nothing. Returns the net and the index after it.
proc parse_net {tokens index statement} {
  set token [lindex $tokens $index]
  if {[regexp {^1'[bB]([01])$} $token -> bit]} {
    return [list "1'b$bit" [expr {$index + 1}]]
  }
  if {![is_identifier $token]} {
    error "unparsed net '$token' in: $statement"
  }
  set name [string trimleft $token \\]
  incr index
  if {[lindex $tokens $index] eq "\["} {
    set bit [lindex $tokens [expr {$index + 1}]]
    if {![string is digit -strict $bit] || [lindex $tokens [expr {$index + 2}]] ne "\]"} {
      error "unparsed bit select in: $statement"
    }
    append name "\[$bit\]"
    incr index 3
  }
  return [list $name $index]
}

# SPICE node names are case-insensitive and keep to letters, digits and
# underscores here, so bus bits and escaped names are flattened.
proc spice_name {name} {
  regsub -all {\[([0-9]+)\]} $name {_\1} name
  regsub -all {[^A-Za-z0-9_]} $name _ name
  return [string tolower $name]
}

# NETLIST
# Parses one module: its ports with their directions (bus bits expanded),
# its instances (cell, name, pin to net) and its assigns.
proc read_netlist {path module} {
  set tokens [verilog_tokens $path]
  set statements {}
  set current {}
  foreach token $tokens {
    if {$token eq ";"} {
      lappend statements $current
      set current {}
    } elseif {$token eq "endmodule"} {
      if {[llength $current]} {
        error "statement without ';' before endmodule in $path: [join $current]"
      }
      lappend statements [list endmodule]
    } else {
      lappend current $token
    }
  }
  if {[llength $current]} {
    error "statement without ';' at the end of $path: [join $current]"
  }

  set inside 0
  set found 0
  set ports [dict create]
  set instances {}
  set assigns {}
  foreach statement $statements {
    set text [join $statement]
    set head [lindex $statement 0]
    if {!$inside} {
      if {$head eq "module" && [string trimleft [lindex $statement 1] \\] eq $module} {
        set inside 1
        set found 1
      }
      continue
    }
    switch -- $head {
      endmodule {
        set inside 0
      }
      input - output - inout {
        set rest [lrange $statement 1 end]
        set bits {}
        if {[lindex $rest 0] eq "\["} {
          if {![regexp {^\[ ([0-9]+) : ([0-9]+) \] (.*)$} [join $rest] -> msb lsb rest]} {
            error "unparsed range in $path: $text"
          }
          set step [expr {$msb >= $lsb ? -1 : 1}]
          for {set bit $msb} {$bit != $lsb + $step} {incr bit $step} {
            lappend bits "\[$bit\]"
          }
        } else {
          set bits [list ""]
        }
        foreach name [split [join $rest] ,] {
          set name [string trim $name]
          if {![is_identifier $name]} {
            error "unparsed port declaration in $path: $text"
          }
          foreach bit $bits {
            dict set ports "[string trimleft $name \\]$bit" $head
          }
        }
      }
      wire {
      }
      assign {
        lassign [parse_net $statement 1 $text] target index
        if {[lindex $statement $index] ne "="} {
          error "unparsed assign in $path: $text"
        }
        lassign [parse_net $statement [expr {$index + 1}] $text] source index
        if {$index != [llength $statement]} {
          error "unparsed assign in $path: $text"
        }
        lappend assigns [list $target $source]
      }
      default {
        if {![is_identifier $head] || ![is_identifier [lindex $statement 1]]
            || [lindex $statement 2] ne "(" || [lindex $statement end] ne ")"} {
          error "unparsed statement in $path: $text"
        }
        set pins [dict create]
        set index 3
        set last [expr {[llength $statement] - 1}]
        while {$index < $last} {
          set pin [lindex $statement [expr {$index + 1}]]
          if {[lindex $statement $index] ne "." || ![is_identifier $pin]
              || [lindex $statement [expr {$index + 2}]] ne "("} {
            error "unparsed pin connection in $path: $text"
          }
          incr index 3
          if {[lindex $statement $index] eq ")"} {
            set net ""
          } else {
            lassign [parse_net $statement $index $text] net index
          }
          if {[lindex $statement $index] ne ")"} {
            error "unparsed pin connection in $path: $text"
          }
          incr index
          if {[dict exists $pins $pin]} {
            error "pin $pin given twice in $path: $text"
          }
          dict set pins $pin $net
          if {$index < $last} {
            if {[lindex $statement $index] ne ","} {
              error "unparsed pin connection in $path: $text"
            }
            incr index
          }
        }
        lappend instances [list $head [string trimleft [lindex $statement 1] \\] $pins]
      }
    }
  }
  if {!$found} {
    error "no module $module in $path"
  }
  if {[dict size $ports] == 0} {
    error "module $module in $path has no ports"
  }
  return [dict create ports $ports instances $instances assigns $assigns]
}

# SPICE LINES
# Port nets keep their names, so that a deck connects to them directly, and
# every other net and instance takes the prefix. Each cell's pins are taken in
# its .subckt order and its last two pins are the supplies. A pin left open in
# the netlist gets a node of its own.
proc spice_instances {netlist_path module library_path prefix supply ground} {
  set library [read_subckt_pins $library_path]
  set netlist [read_netlist $netlist_path $module]
  set ports [dict get $netlist ports]

  set nodes [dict create 1'b0 $ground 1'b1 $supply]
  set owners [dict create [string tolower $supply] supply [string tolower $ground] ground]
  set node_of {{name} {
    upvar 1 nodes nodes owners owners ports ports prefix prefix
    if {[dict exists $nodes $name]} {
      return [dict get $nodes $name]
    }
    set node [spice_name $name]
    if {![dict exists $ports $name]} {
      set node [string tolower $prefix]$node
    }
    if {[dict exists $owners $node]} {
      error "nets [dict get $owners $node] and $name both become node $node"
    }
    dict set owners $node $name
    dict set nodes $name $node
    return $node
  }}

  set lines {}
  set names [dict create]
  foreach instance [dict get $netlist instances] {
    lassign $instance cell name pins
    if {![dict exists $library $cell]} {
      error "cell $cell of instance $name is not in $library_path"
    }
    set subckt_pins [dict get $library $cell]
    if {[llength $subckt_pins] < 2 || [lrange $subckt_pins end-1 end] ne {VDD VSS}} {
      error "cell $cell in $library_path does not end with VDD VSS"
    }
    foreach pin [dict keys $pins] {
      if {$pin ni [lrange $subckt_pins 0 end-2]} {
        error "instance $name connects pin $pin, which cell $cell does not have"
      }
    }
    set element x[string tolower $prefix][spice_name $name]
    if {[dict exists $names $element]} {
      error "instances [dict get $names $element] and $name both become $element"
    }
    dict set names $element $name

    set connections {}
    foreach pin [lrange $subckt_pins 0 end-2] {
      if {![dict exists $pins $pin]} {
        error "instance $name leaves pin $pin of $cell out"
      }
      set net [dict get $pins $pin]
      if {$net eq ""} {
        set net "$name.$pin.open"
      }
      lappend connections [apply $node_of $net]
    }
    lappend lines "$element [join $connections] $supply $ground $cell"
  }

  set count 0
  foreach assign [dict get $netlist assigns] {
    lassign $assign target source
    lappend lines "v[string tolower $prefix]assign$count [apply $node_of $target] [apply $node_of $source] 0"
    incr count
  }

  if {[llength [dict get $netlist instances]] == 0} {
    error "module $module in $netlist_path has no instances"
  }

  set inputs {}
  set outputs {}
  dict for {name direction} $ports {
    if {$direction eq "input"} {
      lappend inputs [apply $node_of $name]
    } else {
      lappend outputs [apply $node_of $name]
    }
  }
  return [dict create lines $lines inputs $inputs outputs $outputs]
}

# DRIVEN INPUTS
# Every input port of the block must be named in the deck that includes it,
# since a gate left floating gives a wrong current and no error.
proc undriven_inputs {inputs deck_path} {
  if {![file readable $deck_path]} {
    error "missing deck $deck_path"
  }
  set in [open $deck_path r]
  set text [string tolower [read $in]]
  close $in
  set missing {}
  foreach node $inputs {
    if {![regexp "(^|\[^a-z0-9_\])[string tolower $node](\[^a-z0-9_\]|\$)" $text]} {
      lappend missing $node
    }
  }
  return $missing
}

proc write_spice_instances {netlist_path module library_path prefix supply ground output deck_path} {
  set result [spice_instances $netlist_path $module $library_path $prefix $supply $ground]
  set missing [undriven_inputs [dict get $result inputs] $deck_path]
  if {[llength $missing]} {
    error "$deck_path leaves inputs of $module undriven: [join $missing]"
  }
  set out [open $output w]
  puts $out "* $module from [file tail $netlist_path], against the cells of [file tail $library_path]"
  puts $out "* inputs: [join [dict get $result inputs]]"
  puts $out "* outputs: [join [dict get $result outputs]]"
  puts $out [join [dict get $result lines] \n]
  close $out
  return [llength [dict get $result lines]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[llength $argv] != 8} {
    puts stderr "usage: tclsh flow/spice_instances.tcl NETLIST MODULE LIBRARY PREFIX SUPPLY GROUND OUTPUT DECK"
    exit 2
  }
  if {[catch {write_spice_instances {*}$argv} message]} {
    puts stderr $message
    exit 1
  }
  puts "[lindex $argv 6]: $message instances"
}
