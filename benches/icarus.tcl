source [file join [file dirname [info script]] icarus_cells.tcl]

proc kit_cells {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
    set paths [dict create \
        cells   [file join $folder verilog sg13g2_stdcell.v] \
        udp     [file join $folder verilog sg13g2_udp.v] \
        liberty [file join $folder lib sg13g2_stdcell_typ_1p20V_25C.lib]]
    dict for {key path} $paths {
        if {![file readable $path]} {
            error "the kit has no $path"
        }
    }
    return $paths
}

proc run_folder {} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    file mkdir $env(SIGNOFF_DIR)
    return [file normalize $env(SIGNOFF_DIR)]
}

proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set tail [lrange [split [string trim [read_file $log]] "\n"] end-4 end]
        error "[lindex $args 0] failed, see $log\n[join $tail \n]"
    }
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The kit's cell models, with the specify blocks that Icarus refuses taken out
proc icarus_cell_models {folder} {
    set kit [kit_cells]
    set target [file join $folder sg13g2_stdcell_icarus.v]
    icarus_cells [dict get $kit cells] $target
    return [list [dict get $kit udp] $target]
}

# Gate-level netlist of kunoff_search on sg13g2_stdcell at the typical Liberty
# corner. SYNTHESIS keeps the simulation model of the switched rail out.
proc synthesise {rtl folder} {
    set liberty [dict get [kit_cells] liberty]
    set netlist [file join $folder kunoff_search_netlist.v]
    set script [join [list \
        "read_liberty -lib $liberty" \
        "read_slang -D SYNTHESIS [join $rtl { }] --top kunoff_search" \
        "hierarchy -check -top kunoff_search" \
        "synth -top kunoff_search -flatten" \
        "dfflibmap -liberty $liberty" \
        "abc -liberty $liberty" \
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO" \
        "opt_clean" \
        "check -assert" \
        "write_verilog -noattr -noexpr $netlist"] "; "]
    run_logged [file join $folder yosys.log] yosys -q -p $script
    if {![regexp {\mmodule kunoff_search\M} [read_file $netlist]]} {
        error "yosys wrote no kunoff_search into $netlist"
    }
    return $netlist
}

proc icarus_compile {folder name sources} {
    set binary [file join $folder $name.vvp]
    run_logged [file join $folder ${name}_compile.log] iverilog -g2012 -o $binary {*}$sources
    return $binary
}

proc icarus_run {folder name binary plusargs} {
    set log [file join $folder $name.log]
    run_logged $log vvp -n $binary {*}$plusargs
    return $log
}
