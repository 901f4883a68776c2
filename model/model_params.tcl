#!/usr/bin/env tclsh

source [file join [file dirname [info script]] model_measures.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

# CODE LINES
# Static sources for the search block's lines, with a code decoded as the RTL does.
proc line_levels {code} {
    set levels {}
    for {set i 0} {$i < 15} {incr i} {
        dict set levels msb$i [expr {($code >> 7) > $i}]
        dict set levels mid$i [expr {(($code >> 3) & 15) > $i}]
    }
    for {set i 0} {$i < 3} {incr i} {
        dict set levels lsb$i [expr {($code >> $i) & 1}]
    }
    return $levels
}

proc line_sources {code} {
    set text ""
    dict for {line high} [line_levels $code] {
        append text "v$line $line 0 dc [expr {$high ? {{vdd}} : 0}]\n"
    }
    return $text
}

# In .control, with the supply in the variable "supply".
proc line_alters {code} {
    set text ""
    dict for {line high} [line_levels $code] {
        append text "alter v$line dc = [expr {$high ? {$supply} : 0}]\n"
    }
    return $text
}

proc cell_names {} {
    set names {}
    for {set i 0} {$i < 15} {incr i} { lappend names msb$i }
    for {set i 0} {$i < 15} {incr i} { lappend names mid$i }
    return [concat $names {lsb2_0 lsb2_1 lsb2_2 lsb2_3 lsb1_0 lsb1_1 lsb0_0}]
}

# CHANNEL AROUND EVERY BLOCK
# kunoff_core as in the channel: the bias feeds every block, stage1 drives
# stage2 and the DAC cells, and stage2 drives the comparator and 1 pF a side.
proc channel {title} {
    global env root
    return "$title
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/kunoff_core.sp
.include $root/spice/kunoff_dac.sp
.option method=gear reltol=1e-4

* SUPPLY AND CONTROL
vsupply vdd 0 dc {vdd} ac 0
ven en_pad 0 {vdd}
vclock clk_pad 0 0
vcmp_en cmp_en 0 0

* INPUT
vcommon common 0 0.50
vin drive_p common dc 0 ac 1
rsource_p drive_p inp 1k
rsource_n common inn 1k

* CODE LINES
[line_sources 1024]
xdut vdd 0 inp inn outp outn clk_pad en_pad msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5
+ msb4 msb3 msb2 msb1 msb0 mid14 mid13 mid12 mid11 mid10 mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2
+ mid1 mid0 lsb2 lsb1 lsb0 cmp_en cmp kunoff_core
cload_p outp 0 1p
cload_n outn 0 1p
"
}

# Input that nulls the output at the present code, into the variable NAME: a
# coarse sweep and then a fine one around its crossing.
proc null_search {name} {
    return "dc vin -30m 30m 1m
let vdiff = v(outp) - v(outn)
meas dc coarse_$name when vdiff=0
let fine_from = coarse_$name - 1.5m
let fine_to = coarse_$name + 1.5m
dc vin \$&fine_from \$&fine_to 50u
let vdiff = v(outp) - v(outn)
meas dc $name when vdiff=0
set $name = \"\$&$name\"
"
}

# STAGES AND DAC
# Nulls at three codes give gm1 as the DAC sees it, with the cell currents
# read from the switches at the mid-scale null. The gains and poles come from
# .ac at that null, the supply term from a second .ac driven on VDD, and the
# input noise from .noise.
proc chain_deck {} {
    set text [channel "kunoff model parameters, gain stages and offset DAC in the channel"]
    append text "
.control
set num_threads=1
set supply = \"\$&@vsupply\[dc\]\"

* NULLS
[line_alters 512][null_search null_low]
[line_alters 1536][null_search null_high]
[line_alters 1024][null_search null_mid]
echo \"null_low = \$null_low\"
echo \"null_high = \$null_high\"
echo \"null_mid = \$null_mid\"

* OUTPUT LIMITS
* Far beyond the null, where stage2 and then stage1 run into their rails
dc vin -0.2 0.2 0.4
let out_swing = min(abs(v(outp)\[0\] - v(outn)\[0\]), abs(v(outp)\[1\] - v(outn)\[1\]))
let s1_swing = min(abs(v(xdut.s1p)\[0\] - v(xdut.s1n)\[0\]), abs(v(xdut.s1p)\[1\] - v(xdut.s1n)\[1\]))
echo \"limit1 = \$&s1_swing\"
echo \"limit2 = \$&out_swing\"

* CELL CURRENTS AT THE NULL
alter vin dc = \$null_mid
op
echo \"vdd = \$&v(vdd)\"
let gm1_device = (@n.xdut.xstage1.xminp.nsg13_lv_nmos\[gm\] + @n.xdut.xstage1.xminn.nsg13_lv_nmos\[gm\]) / 2
echo \"gm1_device = \$&gm1_device\"
"
    foreach cell [cell_names] {
        append text "let w_$cell = abs(@n.xdut.xdac.x$cell.xmsa.nsg13_lv_pmos\[ids\]) + abs(@n.xdut.xdac.x$cell.xmsb.nsg13_lv_pmos\[ids\])
echo \"w_$cell = \$&w_$cell\"
"
    }
    append text "
* GAINS AND POLES
ac dec 40 1k 1g
let s1 = v(xdut.s1p) - v(xdut.s1n)
let out = v(outp) - v(outn)
let stage2 = out / s1
let a1 = real(s1\[0\])
let a2 = real(stage2\[0\])
let g1 = mag(s1)
let g2 = mag(stage2)
let corner1 = abs(a1) / sqrt(2)
let corner2 = abs(a2) / sqrt(2)
meas ac f1 when g1=\$&corner1 fall=1
meas ac f2 when g2=\$&corner2 fall=1
let tau1 = 1 / (2 * pi * f1)
let tau2 = 1 / (2 * pi * f2)
echo \"a1 = \$&a1\"
echo \"a2 = \$&a2\"
echo \"tau1 = \$&tau1\"
echo \"tau2 = \$&tau2\"
let gain = a1 * a2
set gain = \"\$&gain\"

* SUPPLY TERM
* Output per volt on VDD at 1 kHz, referred to the input
alter @vin\[acmag\] = 0
alter @vsupply\[acmag\] = 1
ac lin 1 1k 1k
let ks = -real(v(outp) - v(outn)) / \$gain
echo \"ks = \$&ks\"
alter @vsupply\[acmag\] = 0
alter @vin\[acmag\] = 1

* INPUT NOISE
* Density at 1 MHz, as the cal bench sizes its noise source
noise v(outp,outn) vin dec 10 100k 10meg
setplot previous
let noise_density = inoise_spectrum\[10\]
echo \"noise_density = \$&noise_density\"
.endc
.end
"
    return $text
}

# COMPARATOR
# The preamplifier runs continuously, so its gain, offset and supply term
# are read at the channel's null through stage2, and referred to the
# comparator's input. The latch's own offset is divided by the preamplifier's
# gain and left out.
proc comparator_deck {} {
    set text [channel "kunoff model parameters, comparator in the channel"]
    append text "
.control
set num_threads=1
set supply = \"\$&@vsupply\[dc\]\"
[null_search null_mid]
echo \"null_mid = \$null_mid\"
alter vin dc = \$null_mid

* PREAMPLIFIER GAIN
ac lin 1 1k 1k
let out = v(outp) - v(outn)
let pre = v(xdut.xcomparator.outp) - v(xdut.xcomparator.outn)
let pre_gain = real(pre / out)
echo \"pre_gain = \$&pre_gain\"
set pre_gain = \"\$&pre_gain\"

* OFFSET AT THE NULL
op
let vos_cmp = (v(outp) - v(outn)) - (v(xdut.xcomparator.outp) - v(xdut.xcomparator.outn)) / \$pre_gain
echo \"vos_cmp = \$&vos_cmp\"

* SUPPLY TERM
alter @vin\[acmag\] = 0
alter @vsupply\[acmag\] = 1
ac lin 1 1k 1k
let out = v(outp) - v(outn)
let pre = v(xdut.xcomparator.outp) - v(xdut.xcomparator.outn)
let kc = real(out) - real(pre) / \$pre_gain
echo \"kc = \$&kc\"
.endc
.end
"
    return $text
}

# RUNS
# One ngspice thread a run. Any ngspice error, a missing figure or a failed
# measure fails the script with the block named.
proc run_block {block text} {
    global folder
    set deck [file join $folder $block.sp]
    set log [file join $folder $block.log]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "block $block: ngspice failed ($message), see $log"
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    foreach pattern {{(?i)^error\M.*$} {(?i)^.*failed!.*$} {(?i)^.*simulation\(s\) aborted.*$} {(?i)^.*timestep too small.*$}} {
        if {[regexp -line $pattern $output line]} {
            error "block $block: '$line', see $log"
        }
    }
    return [model::read_figures $log]
}

proc take {block figures name} {
    if {![dict exists $figures $name]} {
        error "block $block: no figure $name in its log"
    }
    return [model::number [dict get $figures $name] "block $block, $name"]
}

# Differential DAC current at a code: each cell adds its weight on the side
# that its line steers to, positive toward OUTB, where a high line sends it.
proc dac_current {weights code} {
    set levels [line_levels $code]
    set total 0.0
    foreach cell [cell_names] {
        set line [expr {[string match lsb* $cell] ? [string range $cell 0 3] : $cell}]
        set sign [expr {[dict get $levels $line] ? 1.0 : -1.0}]
        set total [expr {$total + $sign * [dict get $weights w_$cell]}]
    }
    return $total
}

proc main {output} {
    global env folder
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder [file join $env(SIGNOFF_DIR) blocks]
    file mkdir $folder

    set chain [run_block chain [chain_deck]]
    set comparator [run_block comparator [comparator_deck]]

    set table [dict create]
    set blocks [dict create]
    foreach name {vdd a1 a2 tau1 tau2 limit1 limit2 ks noise_density} {
        dict set table $name [take chain $chain $name]
        dict set blocks $name chain
    }
    set weights [dict create]
    foreach cell [cell_names] {
        dict set weights w_$cell [take chain $chain w_$cell]
        dict set blocks w_$cell chain
    }

    # gm1 from the shift of the null with the DAC current
    set low [take chain $chain null_low]
    set high [take chain $chain null_high]
    set middle [take chain $chain null_mid]
    set swing [expr {$high - $low}]
    if {$swing <= 0} {
        error "block chain: the null moves by $swing V from code 512 to 1536, so the DAC or its sign is wrong"
    }
    dict set table gm1 [expr {([dac_current $weights 1536] - [dac_current $weights 512]) / $swing}]
    dict set table vos_chain [expr {$middle - [dac_current $weights 1024] / [dict get $table gm1]}]
    dict set blocks gm1 chain
    dict set blocks vos_chain chain

    # Both decks must draw the same sample.
    set again [take comparator $comparator null_mid]
    if {abs($again - $middle) > 20e-6} {
        error "block comparator: its null $again V differs from the chain's $middle V, so the runs are not one sample"
    }
    foreach name {vos_cmp kc} {
        dict set table $name [take comparator $comparator $name]
        dict set blocks $name comparator
    }
    set table [dict merge $table $weights]

    model::check_table $table $blocks
    model::write_parameters $output $table
    puts "gm1 from the null shift [format %.4g [dict get $table gm1]] S, at the device [format %.4g [take chain $chain gm1_device]] S"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: model_params.tcl PARAMETER_FILE"
        exit 1
    }
    if {[catch {main [lindex $argv 0]} message]} {
        puts stderr "model parameters: $message"
        exit 1
    }
}
