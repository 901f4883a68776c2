set top kunoff_comparator
set out [file normalize build/layout]

proc stop {message} {
    puts stderr "kunoff_comparator.tcl: $message"
    exit 1
}

# KIT
if {![info exists env(PDK_ROOT)]} {stop "PDK_ROOT is not set"}
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic
foreach file {ihp-sg13g2.tech ihp-sg13g2.tcl ihp-sg13g2-fet.tcl ihp-sg13g2-res.tcl} {
    if {![file exists $kit/$file]} {stop "missing kit file $kit/$file"}
}
if {[tech name] ne "ihp-sg13g2"} {stop "technology ihp-sg13g2 is not loaded (run with its magicrc)"}

# Generated cells of an earlier run would be read back in place of new ones.
file delete -force $out
file mkdir $out
cd $out
drc off
units microns
load $top

# GEOMETRY
# Every wire is straight: Metal2 runs vertically from a terminal to its net's
# track, Metal3 tracks run horizontally in the channel below a row (sources and
# drains) or above it (gates), and Metal4 spines join the tracks of one net.
set gap 0.8        ;# between devices in a row
set pitch 0.5      ;# of tracks and spines
set clear 0.6      ;# from a row to its first track
set rise 0.35      ;# from a row to its gate vias
set margin 3.0     ;# around the mirrored centre of a row

proc snap {value} {return [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# The horizontal metal of a via extends east and west and the vertical one north
# and south. Cuts are painted last, over the finished wires.
proc via {cut x y} {
    global cuts
    set metals {via1 {m1 m2} via2 {m3 m2} via3 {m3 m4}}
    lassign [dict get $metals $cut] across along
    # Metal1 must enclose a via by 0.01 um, the others by 0.005 um, which a
    # 0.2 um track already does; a wider pad would leave notches in the track.
    set half [expr {$across eq "m1" ? 0.105 : 0.1}]
    rect $across [expr {$x - 0.15}] [expr {$y - $half}] [expr {$x + 0.15}] [expr {$y + $half}]
    rect $along [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    lappend cuts [list $cut $x $y]
}

# The middle metals of a stack are lengthened to their minimum area.
proc stack {x y} {
    foreach cut {via1 via2 via3} {via $cut $x $y}
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    rect m3 [expr {$x - 0.4}] [expr {$y - 0.1}] [expr {$x + 0.4}] [expr {$y + 0.1}]
}

# DEVICES
# A device is {name kind w l nf {contact nets, left to right} gate}, where w is
# one finger's width. Each finger group is its own generated device.
proc generate {name kind w l nf} {
    global devices cells
    set generator [dict get {n sg13_lv_nmos p sg13_lv_pmos r rppd} $kind]
    if {[info commands sg13g2::${generator}_draw] eq ""} {stop "unknown device sg13g2::$generator"}
    # Magic refuses a copy on top of its twin, so each device starts in a place
    # of its own until it is placed.
    set start [expr {-200 - 10 * [dict size $devices]}]
    box 0 $start 0 $start
    if {[dict exists $cells $kind,$w,$l,$nf]} {
        # a copy of a device generated before
        set cell [dict get $cells $kind,$w,$l,$nf]
        getcell $cell
        identify $name
    } else {
        if {$kind eq "r"} {
            magic::gencell sg13g2::$generator $name w $w l $l bar 0 guard 0 vias 0 doports 0
        } else {
            magic::gencell sg13g2::$generator $name w $w l $l nf $nf guard 0 topc 1 botc 0 \
                conn_gates 1 viagate 0 doports 0
        }
        set cell [instance list celldef $name]
        if {$cell eq ""} {stop "no cell for $name from sg13g2::$generator"}
        writeall force $cell
        dict set cells $kind,$w,$l,$nf $cell
    }
    dict set devices $name [read_cell $cell.mag]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    lassign [dict get $devices $name bbox] u1 v1 u2 v2
    if {abs(($x2 - $x1) - ($u2 - $u1)) > 0.001} {stop "bounding box of $name does not match its cell ($x1 $y1 $x2 $y2 against $u1 $v1 $u2 $v2)"}
}

# Contact columns and gate contacts of a generated cell, in its own microns
proc read_cell {file} {
    set layer ""
    set bbox {1e9 1e9 -1e9 -1e9}
    set columns {}
    set gates {}
    set channel [open $file]
    set scale 100.0
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> times per]} {set scale [expr {100.0 * $per / $times}]}
        if {[regexp {^<< (\w+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        if {$layer eq "checkpaint"} continue
        lassign [lmap value [list $x1 $y1 $x2 $y2] {expr {$value / $scale}}] x1 y1 x2 y2
        lassign $bbox a b c d
        set bbox [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        set xc [expr {($x1 + $x2) / 2}]
        set yc [expr {($y1 + $y2) / 2}]
        switch $layer {
            ndiffc - pdiffc {if {![dict exists $columns $xc]} {dict set columns $xc $yc}}
            polycont {lappend gates [list $xc $yc]}
        }
    }
    close $channel
    if {[llength $columns] == 0 && [llength $gates] == 0} {stop "no contacts in $file"}
    set columns [lsort -real -index 0 [lmap {x y} $columns {list $x $y}]]
    return [dict create bbox $bbox columns $columns gates [lsort -real -index 0 $gates]]
}

# Moves a device to x, y (lower left), flipped left to right if asked, and notes
# its terminals for the channels
proc place {device x y row {flip 0}} {
    global devices terminals gatevias flipped
    lassign $device name kind w l nf nets gate
    select cell $name
    move to [snap $x] [snap $y]
    if {$flip != [info exists flipped($name)]} {
        sideways
        if {$flip} {set flipped($name) 1} else {unset flipped($name)}
    }
    lassign [dict get $devices $name bbox] u1 v1 u2 v2
    set dy [expr {[snap $y] - $v1}]
    if {$flip} {
        set to_x [list apply {{x0 u1 u2 u} {expr {$x0 + $u2 - $u}}} [snap $x] $u1 $u2]
    } else {
        set to_x [list apply {{x0 u1 u2 u} {expr {$x0 + $u - $u1}}} [snap $x] $u1 $u2]
    }
    set columns [lsort -real -index 0 [lmap column [dict get $devices $name columns] {
        list [{*}$to_x [lindex $column 0]] [expr {[lindex $column 1] + $dy}]
    }]]
    if {[llength $columns] != [llength $nets]} {
        stop "$name has [llength $columns] contact columns and [llength $nets] nets"
    }
    foreach column $columns net $nets {
        lassign $column x_column y_column
        lappend terminals($row,sd) [list $net $x_column $y_column $w]
    }
    # The generator joins the gate contacts in Metal1, so the gate is tapped at
    # their centre.
    set gates [dict get $devices $name gates]
    set u [expr {([lindex $gates 0 0] + [lindex $gates end 0]) / 2}]
    lappend gatevias($row) [list $gate [{*}$to_x $u] [expr {[lindex $gates 0 1] + $dy}]]
}

proc width {devices} {
    global gap
    set total [expr {-$gap}]
    foreach device $devices {
        lassign [dict get $::devices [lindex $device 0] bbox] u1 v1 u2 v2
        set total [expr {$total + $u2 - $u1 + $gap}]
    }
    return $total
}

proc height {devices} {
    set most 0
    foreach device $devices {
        lassign [dict get $::devices [lindex $device 0] bbox] u1 v1 u2 v2
        set most [expr {max($most, $v2 - $v1)}]
    }
    return $most
}

# ROWS
# A row is {kind west centre east}. The centre of every row is mirrored about
# x = 0: a device on the left has its twin, with the twin nets, at the same
# distance on the right. The input pair and the fold sinks are interleaved
# instead, each half with the same centroid.
set pair_a {n 3 2 2 {tailn ftn tailn} INP}
set pair_b {n 3 2 2 {tailn ftp tailn} INN}
set pair_dummy {n 3 2 2 {VSS VSS VSS} VSS}
set rows [list \
    [list n {
        {MB4 n 0.5 4 1 {vcn VSS} vcn}
        {MB2 n 1 2 2 {VSS vbn VSS} vbn}
        {MB5 n 1 2 2 {VSS vcp VSS} vbn}
        {MD2 n 1 0.13 1 {vbn VSS} enb}
        {MD3 n 0.5 0.13 1 {vcn VSS} enb}
        {MD0N n 0.3 0.13 1 {enb VSS} EN}
    } {
        {MN3A n 1 2 6 {VSS tailn VSS tailn VSS tailn VSS} vbn}
        {MN6 n 2 0.5 1 {outp fbp} vcn}
        {MN45 n 1 2 4 {fbp VSS fbn VSS fbp} vbn}
        {MN7 n 2 0.5 1 {fbn outn} vcn}
        {MN3B n 1 2 6 {VSS tailn VSS tailn VSS tailn VSS} vbn}
    } {}] \
    [list n {} [lmap {name half} {XD1 dummy XA1 a XB1 b XB2 b XA2 a XA3 a XB3 b XB4 b XA4 a XD2 dummy} {
        concat $name [set pair_$half]
    }] {}] \
    [list p {
        {MB0 p 2 2 5 {ICMP VDD ICMP VDD ICMP VDD} ICMP}
        {MB1 p 2 2 1 {VDD vbn} ICMP}
        {MB3 p 2 2 1 {VDD vcn} ICMP}
        {MB6 p 1 4 1 {VDD vcp} vcp}
    } {
        {MP2 p 4 1 2 {tailp fbp tailp} INN}
        {MP6 p 2 0.5 2 {ftp outp ftp} vcp}
        {XD3 p 2 2 1 {VDD VDD} VDD}
        {MP45 p 2 2 14 {ftp VDD ftn VDD ftp VDD ftn VDD ftp VDD ftn VDD ftp VDD ftn} ICMP}
        {XD4 p 2 2 1 {VDD VDD} VDD}
        {MP7 p 2 0.5 2 {ftn outn ftn} vcp}
        {MP1 p 4 1 2 {tailp fbn tailp} INP}
    } {
        {MP3 p 2 2 1 {VDD tailp} ICMP}
        {MD1 p 1 0.13 1 {VDD ICMP} EN}
        {MD0P p 0.5 0.13 1 {VDD enb} EN}
    }] \
    [list p {
        {MS0P p 1 0.13 1 {VDD clkb} CLK}
        {MS1 p 1 0.13 1 {VDD strobeb} CMP_EN}
        {MS2 p 1 0.13 1 {VDD strobeb} EN}
        {MS3 p 1 0.13 1 {VDD strobeb} clkb}
    } {
        {MH3PB p 1 0.13 1 {VDD holdn} holdp}
        {MH3PA p 1 0.13 1 {holdn VDD} lab}
        {MH0P p 1 0.13 1 {VDD lab} la}
        {ML3 p 2 0.13 1 {la xa} lb}
        {ML1 p 2 0.5 2 {lt xa lt} outp}
        {ML0 p 2 0.13 2 {VDD lt VDD} strobeb}
        {ML2 p 2 0.5 2 {lt xb lt} outn}
        {ML4 p 2 0.13 1 {xb lb} la}
        {MH1P p 1 0.13 1 {lbb VDD} lb}
        {MH2PA p 1 0.13 1 {VDD holdp} lbb}
        {MH2PB p 1 0.13 1 {holdp VDD} holdn}
    } {
        {MH4P p 2 0.13 1 {VDD CMP} holdn}
    }] \
    [list n {
        {MS0N n 0.5 0.13 1 {clkb VSS} CLK}
        {MS4 n 1.5 0.13 1 {strobeb s_mid1} clkb}
        {MS5 n 1.5 0.13 1 {s_mid1 s_mid2} CMP_EN}
        {MS6 n 1.5 0.13 1 {s_mid2 VSS} EN}
    } {
        {MH3NB n 1 0.13 1 {VSS h3_mid} holdp}
        {MH3NA n 1 0.13 1 {h3_mid holdn} lab}
        {MH0N n 0.5 0.13 1 {VSS lab} la}
        {ML9 n 0.5 0.13 1 {la VSS} strobeb}
        {ML7 n 0.5 0.13 1 {xa VSS} strobeb}
        {ML5 n 1 0.13 1 {la VSS} lb}
        {ML6 n 1 0.13 1 {VSS lb} la}
        {ML8 n 0.5 0.13 1 {VSS xb} strobeb}
        {ML10 n 0.5 0.13 1 {VSS lb} strobeb}
        {MH1N n 0.5 0.13 1 {lbb VSS} lb}
        {MH2NA n 1 0.13 1 {holdp h2_mid} lbb}
        {MH2NB n 1 0.13 1 {h2_mid VSS} holdn}
    } {
        {MH4N n 1 0.13 1 {CMP VSS} holdn}
    }] \
]

# Twin nets, left one first, and the distance of their spines from the axis (0
# for none)
set twins {
    outp outn 1.0  la lb 1.5  xa xb 2.0  lab lbb 2.5  ftp ftn 3.0  fbp fbn 3.5
    INP INN 4.0  holdn holdp 4.5  h3_mid h2_mid 0
}
set spines {strobeb 0}
set twin {}
foreach {left right place} $twins {
    dict set twin $left $right
    dict set twin $right $left
    if {$place > 0} {
        dict set spines $left [expr {-$place}]
        dict set spines $right $place
    }
}
set ports {VDD VSS INP INN CLK CMP_EN EN ICMP CMP}

# GENERATE
set devices [dict create]
set cells [dict create]
set cuts {}
foreach row $rows {
    foreach group [lrange $row 1 3] {
        foreach device $group {
            lassign $device name kind w l nf
            generate $name $kind $w $l $nf
        }
    }
}
# Each load is four segments of 32.5 um in series, which LVS merges.
set segments {R1A R1B R1C R1D R2A R2B R2C R2D}
foreach name $segments {generate $name r 0.5 32.5 1}

# PLACE ACROSS
# Each row is first placed at y = 0 to find its terminals; the channels are
# sized from them, and the rows are then moved up into place.
proc place_row {index row y} {
    global gap margin terminals gatevias
    lassign $row kind west centre east
    set terminals($index,sd) {}
    set gatevias($index) {}
    # devices right of the axis are mirror images of their twins
    set x [expr {-[width $centre] / 2}]
    foreach device $centre {
        set size [width [list $device]]
        place $device $x $y $index [expr {$x + $size / 2 > 0.01}]
        set x [expr {$x + $size + $gap}]
    }
    set x [expr {$x + $margin}]
    foreach device $east {
        place $device $x $y $index
        set x [expr {$x + [width [list $device]] + $gap}]
    }
    set east_edge [expr {$x - $gap}]
    set x [expr {-[width $centre] / 2 - $margin}]
    foreach device [lreverse $west] {
        set x [expr {$x - $gap - [width [list $device]]}]
        place $device $x $y $index
    }
    return [list $x $east_edge [expr {[width $centre] / 2}]]
}

set west_edge 0
set index 0
foreach row $rows {
    incr index
    lassign [place_row $index $row 0] row_west($index) row_east($index) zone($index)
    set west_edge [expr {min($west_edge, $row_west($index))}]
}
set west_edge [expr {$west_edge - 1.5}]

# The loads stand side by side under the centre, one each side of the axis.
# A load runs from its output at the inner segment's top to ground at the top of
# the outer one, with straight jumpers at alternate ends.
set load_pitch 1.5
set load_pads {}
foreach name $segments {
    set side [expr {[string index $name 1] eq "1" ? -1 : 1}]
    set k [string first [string index $name 2] ABCD]
    set xc [expr {$side * ($k + 1) * $load_pitch}]
    select cell $name
    lassign [dict get $devices $name bbox] u1 v1 u2 v2
    move to [snap [expr {$xc - ($u2 - $u1) / 2}]] 0
    set pads [lsort -real -index 1 [dict get $devices $name gates]]
    set dy [expr {0 - $v1}]
    dict set load_pads $name [list $xc [expr {[lindex $pads 0 1] + $dy}] [expr {[lindex $pads 1 1] + $dy}]]
    set load_top [expr {$v2 - $v1}]
}

# SPINES
# A net needs a spine when it has tracks in more than one channel, or is a port.
# The supplies run west of the rows and any other spine stands at the mean place
# of its terminals, or at the nearest free place.
set channel_nets {}
set places {}
for {set index 1} {$index <= [llength $rows]} {incr index} {
    foreach {side list} [list sd $terminals($index,sd) gate $gatevias($index)] {
        foreach terminal $list {
            lassign $terminal net x
            dict set channel_nets $index,$side $net 1
            dict lappend places $net $x
        }
    }
}
set count {}
dict for {channel nets} $channel_nets {
    foreach net [dict keys $nets] {dict incr count $net}
}
dict set spines VSS $west_edge
dict set spines VDD [expr {$west_edge - $pitch}]
# No other spine may run beside the twin spines around x = 0, and each of the
# others has a mirror image on the same net, so that the two cross the tracks of
# twins alike.
set taken [lmap x [dict values $spines] {expr {round($x / $pitch)}}]
for {set slot -12} {$slot <= 12} {incr slot} {lappend taken $slot}
set mirrors {}
foreach net [lsort [dict keys $count]] {
    if {[dict get $count $net] < 2 && $net ni $ports} continue
    if {[dict exists $spines $net]} continue
    set x_list [dict get $places $net]
    set slot [expr {abs(round([tcl::mathop::+ {*}$x_list] / [llength $x_list] / $pitch))}]
    while {$slot in $taken} {incr slot}
    lappend taken $slot -$slot
    dict set spines $net [expr {$slot * $pitch}]
    dict set mirrors $net [expr {-$slot * $pitch}]
}

# TRACKS
# Twins whose terminals keep to their own sides share a track. Twins that cross
# take two tracks of one length, nested so that each sees its twin's neighbours
# (a1 a2 b2 b1), between two tracks of the supply; the inner order swaps from
# one channel to the next. Any other track that reaches the mirrored centre of
# its row covers all of it.
set swap {}
proc lay_tracks {zone supply x_of} {
    global spines mirrors twin swap
    set extent {}
    dict for {net x_list} $x_of {
        if {[dict exists $spines $net]} {lappend x_list [dict get $spines $net]}
        if {[dict exists $mirrors $net]} {lappend x_list [dict get $mirrors $net]}
        dict set extent $net [list [tcl::mathfunc::min {*}$x_list] [tcl::mathfunc::max {*}$x_list]]
    }
    set shared {}
    set inner {}
    set outer {}
    set done {}
    foreach net [lsort [dict keys $extent]] {
        if {$net in $done || ![dict exists $twin $net]} continue
        set other [dict get $twin $net]
        if {![dict exists $extent $other]} continue
        lassign [dict get $extent $net] a1 a2
        lassign [dict get $extent $other] b1 b2
        if {$a1 > $b1} {lassign [list $net $other $a1 $a2 $b1 $b2] other net b1 b2 a1 a2}
        lappend done $net $other
        if {$a2 < 0 && $b1 > 0 && $b1 - $a2 >= 0.6} {
            lappend shared [list $net $other]
            continue
        }
        set low [expr {min($a1, -$b2)}]
        set high [expr {max($a2, -$b1)}]
        dict set extent $net [list $low $high]
        dict set extent $other [list [expr {-$high}] [expr {-$low}]]
        if {[dict exists $swap $net]} {
            lassign [list $other $net] net other
            dict unset swap $other
        } else {
            dict set swap $net 1
        }
        lappend inner [list $net]
        set outer [linsert $outer 0 [list $other]]
    }
    set rows {}
    if {[llength $inner] > 0} {
        set x_list [list -$zone $zone [dict get $spines $supply]]
        if {[dict exists $extent $supply]} {lappend x_list {*}[dict get $extent $supply]}
        dict set extent $supply [list [tcl::mathfunc::min {*}$x_list] [tcl::mathfunc::max {*}$x_list]]
        lappend done $supply
        set rows [concat [list $supply] $inner $outer [list $supply]]
    }
    lappend rows {*}$shared
    foreach net [lsort [dict keys $extent]] {
        if {$net in $done} continue
        lassign [dict get $extent $net] x1 x2
        if {$x1 < $zone && $x2 > -$zone} {
            dict set extent $net [list [expr {min($x1, -$zone)}] [expr {max($x2, $zone)}]]
        }
        lappend rows [list $net]
    }
    return [list $rows $extent]
}

proc x_of {list} {
    set x_of {}
    foreach terminal $list {
        lassign $terminal net x
        dict lappend x_of $net $x
    }
    return $x_of
}

for {set index 1} {$index <= [llength $rows]} {incr index} {
    set x_of [x_of $terminals($index,sd)]
    set supply [expr {[lindex $rows $index-1 0] eq "p" ? "VDD" : "VSS"}]
    set tracks($index,sd) [lay_tracks $zone($index) $supply $x_of]
    set tracks($index,gate) [lay_tracks $zone($index) $supply [x_of $gatevias($index)]]
}

# PLACE UP
# Rows stack upwards: tap, source and drain channel, devices, gate channel.
set y [expr {$load_top + 1.5}]
set index 0
foreach row $rows {
    lassign $row kind west centre east
    incr index
    set tap_height [expr {$kind eq "p" ? 1.0 : 0.6}]
    set tap($index) [list $kind [expr {$y + $tap_height / 2}]]
    set y [expr {$y + $tap_height + $clear}]
    set count [llength [lindex $tracks($index,sd) 0]]
    set first_track($index,sd) [expr {$y + ($count - 1) * $pitch}]
    set y [expr {$y + ($count - 1) * $pitch + $clear}]
    place_row $index $row $y
    set y [expr {$y + [height [concat $west $centre $east]]}]
    set top_of($index) $y
    set y [expr {$y + $rise}]
    set gate_y($index) $y
    set y [expr {$y + $clear}]
    set first_track($index,gate) $y
    set count [llength [lindex $tracks($index,gate) 0]]
    set y [expr {$y + ($count - 1) * $pitch + $clear}]
}

# WIRES
proc spine_reach {net y} {
    global reach
    if {![info exists reach($net)]} {set reach($net) [list $y $y]}
    lassign $reach($net) low high
    set reach($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

# Draws the tracks of a channel, and returns the height of each net's track and
# the height to which its stubs run
proc draw_tracks {channel y0 step} {
    global tracks spines mirrors twin
    lassign $tracks($channel) rows extent
    set track_y {}
    set k 0
    foreach row $rows {
        set y [expr {$y0 + $k * $step}]
        foreach net $row {
            if {![dict exists $track_y $net]} {dict set track_y $net $y}
            lassign [dict get $extent $net] x1 x2
            set x1 [expr {$x1 - 0.15}]
            set x2 [expr {$x2 + 0.15}]
            # short tracks grow to the minimum Metal3 area, evenly at both ends
            set short [expr {max(0, 0.75 - ($x2 - $x1)) / 2}]
            rect m3 [expr {$x1 - $short}] [expr {$y - 0.1}] [expr {$x2 + $short}] [expr {$y + 0.1}]
            if {[dict exists $spines $net]} {
                via via3 [dict get $spines $net] $y
                spine_reach $net $y
            }
            if {[dict exists $mirrors $net]} {via via3 [dict get $mirrors $net] $y}
        }
        incr k
    }
    # Stubs of twins that cross all run to the farther of the two tracks, so
    # their lengths match.
    set stub_y $track_y
    dict for {net y} $track_y {
        if {![dict exists $twin $net]} continue
        set other [dict get $twin $net]
        if {![dict exists $track_y $other]} continue
        set y_other [dict get $track_y $other]
        dict set stub_y $net [expr {$step < 0 ? min($y, $y_other) : max($y, $y_other)}]
    }
    return [list $track_y $stub_y]
}

for {set index 1} {$index <= [llength $rows]} {incr index} {
    # sources and drains down to their tracks
    lassign [draw_tracks $index,sd $first_track($index,sd) -$pitch] track_y stub_y
    foreach terminal $terminals($index,sd) {
        lassign $terminal net x y w
        set ty [dict get $track_y $net]
        # narrow devices get Metal1 below each contact, up to its minimum area
        if {$w < 0.6} {rect m1 [expr {$x - 0.1}] [expr {$y - 0.45}] [expr {$x + 0.1}] $y}
        rect m2 [expr {$x - 0.1}] [expr {[dict get $stub_y $net] - 0.145}] [expr {$x + 0.1}] $y
        via via2 $x $ty
    }

    # gates up to theirs
    lassign [draw_tracks $index,gate $first_track($index,gate) $pitch] track_y stub_y
    foreach terminal $gatevias($index) {
        lassign $terminal net x y
        set ty [dict get $track_y $net]
        rect m1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $gate_y($index)
        via via1 $x $gate_y($index)
        rect m2 [expr {$x - 0.1}] $gate_y($index) [expr {$x + 0.1}] [expr {[dict get $stub_y $net] + 0.145}]
        via via2 $x $ty
    }

    # substrate or well tap, joined to its supply spine
    lassign $tap($index) kind yc
    set x1 [expr {$row_west($index) - 0.5}]
    set x2 [expr {$row_east($index) + 0.5}]
    if {$kind eq "p"} {
        set supply VDD
        rect nsd $x1 [expr {$yc - 0.5}] $x2 [expr {$yc + 0.5}]
        rect nsc [expr {$x1 + 0.2}] [expr {$yc - 0.08}] [expr {$x2 - 0.2}] [expr {$yc + 0.08}]
        rect nwell [expr {$x1 - 0.4}] [expr {$yc - 0.9}] [expr {$x2 + 0.4}] [expr {$top_of($index) + 0.4}]
    } else {
        set supply VSS
        rect psd $x1 [expr {$yc - 0.3}] $x2 [expr {$yc + 0.3}]
        rect psc [expr {$x1 + 0.2}] [expr {$yc - 0.08}] [expr {$x2 - 0.2}] [expr {$yc + 0.08}]
    }
    set xs [dict get $spines $supply]
    rect m1 [expr {$xs - 0.15}] [expr {$yc - 0.13}] [expr {$x2 - 0.15}] [expr {$yc + 0.13}]
    stack $xs $yc
    spine_reach $supply $yc
}

# LOADS
set tap_y [lindex $tap(1) 1]
foreach load {R1 R2} net {outp outn} {
    foreach {from to end} {A B low B C high C D low} {
        lassign [dict get $load_pads $load$from] x1 low high
        lassign [dict get $load_pads $load$to] x2
        set y [set $end]
        rect m1 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.13}]
    }
    lassign [dict get $load_pads ${load}A] x low high
    set xs [dict get $spines $net]
    rect m1 [expr {min($x, $xs) - 0.15}] [expr {$high - 0.13}] [expr {max($x, $xs) + 0.15}] [expr {$high + 0.13}]
    stack $xs $high
    spine_reach $net $high
    lassign [dict get $load_pads ${load}D] x low high
    rect m1 [expr {$x - 0.3}] [expr {$high - 0.13}] [expr {$x + 0.3}] [expr {$high + 0.13}]
    via via1 $x $high
    rect m2 [expr {$x - 0.1}] $high [expr {$x + 0.1}] $tap_y
    via via1 $x $tap_y
}

# A spine ends at its last track. Run on to the top edge, a port spine would lie
# beside the latch outputs and kick the inputs at each decision.
foreach {net x} [concat $spines $mirrors] {
    if {![info exists reach($net)]} continue
    lassign $reach($net) low high
    # twin spines run over the same height
    if {[dict exists $twin $net] && [info exists reach([dict get $twin $net])]} {
        lassign $reach([dict get $twin $net]) other_low other_high
        set low [expr {min($low, $other_low)}]
        set high [expr {max($high, $other_high)}]
    }
    rect m4 [expr {$x - 0.1}] [expr {$low - 0.145}] [expr {$x + 0.1}] [expr {$high + 0.145}]
}

foreach cut $cuts {
    lassign $cut type x y
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# PORTS
foreach net $ports {
    set x [dict get $spines $net]
    set y [lindex $reach($net) 1]
    box [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $net c m4
}

# OUTPUT
select top cell
writeall force $top
gds write $top.gds
puts "kunoff_comparator.tcl: wrote $out/$top.gds"
quit -noprompt
