namespace eval model {}

# NUMBERS
proc model::number {word what} {
    if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
        error "$what: '$word' is not a number"
    }
    return [expr {double($word)}]
}

# PARAMETER FILE
# One "name value" pair a line, in SI units.
proc model::read_parameters {path} {
    if {![file readable $path]} {
        error "no parameter file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set table [dict create]
    set row 0
    foreach line [split $text "\n"] {
        incr row
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            error "$path line $row is not a name and a value: '$line'"
        }
        lassign $words name value
        if {[dict exists $table $name]} {
            error "$path gives $name twice"
        }
        dict set table $name [number $value "$path line $row ($name)"]
    }
    if {[dict size $table] == 0} {
        error "$path holds no parameter"
    }
    return $table
}

proc model::write_parameters {path table} {
    set handle [open $path w]
    dict for {name value} $table {
        puts $handle [format "%s %.9e" $name $value]
    }
    close $handle
}

# PHYSICAL RANGES
# Each parameter with the span that a working channel can give, by the name's
# pattern. A signed parameter is held by its magnitude.
variable model::ranges {
    vdd            {0.9     1.5      positive}
    a1             {2       60       positive}
    a2             {2       60       positive}
    gm1            {1e-6    1e-3     positive}
    tau1           {1e-10   1e-6     positive}
    tau2           {1e-10   1e-6     positive}
    limit1         {0.01    1.5      positive}
    limit2         {0.01    1.5      positive}
    vos_chain      {0       0.05     signed}
    vos_cmp        {0       0.05     signed}
    ks             {0       0.1      signed}
    kc             {0       0.5      signed}
    noise_density  {1e-9    1e-6     positive}
    w_*            {1e-10   2e-5     positive}
}

proc model::expected_names {} {
    set names {vdd a1 a2 gm1 tau1 tau2 limit1 limit2 vos_chain vos_cmp ks kc noise_density}
    for {set i 0} {$i < 15} {incr i} { lappend names w_msb$i }
    for {set i 0} {$i < 15} {incr i} { lappend names w_mid$i }
    foreach name {w_lsb2_0 w_lsb2_1 w_lsb2_2 w_lsb2_3 w_lsb1_0 w_lsb1_1 w_lsb0_0} { lappend names $name }
    return $names
}

# Fails naming the block and the parameter. An exact zero fails even for a
# signed parameter, because a run that gives nothing leaves zeros behind.
proc model::check_parameter {block name value} {
    variable ranges
    set span {}
    dict for {pattern limits} $ranges {
        if {[string match $pattern $name]} {
            set span $limits
            break
        }
    }
    if {$span eq ""} {
        error "block $block: no range known for parameter $name"
    }
    set value [number $value "block $block, parameter $name"]
    lassign $span low high kind
    if {$value == 0} {
        error "block $block: parameter $name is zero"
    }
    if {$kind eq "positive"} {
        if {$value < $low || $value > $high} {
            error "block $block: parameter $name = $value is outside $low to $high"
        }
    } elseif {abs($value) > $high} {
        error "block $block: parameter $name = $value is beyond +-$high"
    }
    return $value
}

# Every name that the model reads must be present and in range.
proc model::check_table {table blocks} {
    foreach name [expected_names] {
        set block [expr {[dict exists $blocks $name] ? [dict get $blocks $name] : "unknown"}]
        if {![dict exists $table $name]} {
            error "block $block: no parameter $name"
        }
        check_parameter $block $name [dict get $table $name]
    }
}

# MODEL RUN RECORDS
# A bench line is "vos_v repeat code ovr lock_us settled_v", or "nolock vos_v repeat".
proc model::read_runs {path} {
    if {![file readable $path]} {
        error "no model run file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set runs {}
    set row 0
    foreach line [split $text "\n"] {
        incr row
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "nolock"} {
            error "$path line $row: no lock at input offset [lindex $words 1] V, repeat [lindex $words 2]"
        }
        if {[llength $words] != 6} {
            error "$path line $row has [llength $words] fields, not 6: '$line'"
        }
        set record {}
        foreach field {vos repeat code ovr lock_us settled} word $words {
            dict set record $field [number $word "$path line $row ($field)"]
        }
        set code [dict get $record code]
        if {$code != int($code) || $code < 0 || $code > 2047} {
            error "$path line $row: code $code is not an 11-bit code"
        }
        lappend runs $record
    }
    if {[llength $runs] == 0} {
        error "$path holds no calibration"
    }
    return $runs
}

# FIGURES
# Distance between the model's final code and the transistor run's, in LSB.
proc model::code_error {model_code transistor_code} {
    foreach code [list $model_code $transistor_code] what {model transistor} {
        set code [number $code "$what code"]
        if {$code != int($code) || $code < 0 || $code > 2047} {
            error "$what code $code is not an 11-bit code"
        }
    }
    return [expr {abs(int($model_code) - int($transistor_code))}]
}

# Worst magnitude of the settled output at the locked code, in mV.
proc model::worst_residual {runs} {
    if {[llength $runs] == 0} {
        error "no calibration to take a residual from"
    }
    set worst -1
    foreach run $runs {
        set residual [expr {abs([dict get $run settled]) * 1e3}]
        if {$residual > $worst} {
            set worst $residual
        }
    }
    return $worst
}

# Spread of the locked codes referred to the output, as the settled output at
# each code, in mV. Needs two calibrations at least.
proc model::spread {runs} {
    if {[llength $runs] < 2} {
        error "a spread needs two calibrations or more, not [llength $runs]"
    }
    set values {}
    foreach run $runs {
        lappend values [dict get $run settled]
    }
    set values [lsort -real $values]
    return [expr {([lindex $values end] - [lindex $values 0]) * 1e3}]
}

# Figure lines "name = number" of a log, the last one of each name.
proc model::read_figures {path} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
        dict set figures $name $value
    }
    return $figures
}
