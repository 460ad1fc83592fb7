# yarnel_core layout

# unit placement, columns of stacked units and the top row
# Rows 0 to 2 hold G1 and G2 only. Each pin of a column runs up a metal4
# trunk through every unit of the column into the bus channel above the top
# row, so the buses cross no unit.
set row_gap 2.0
set columns {
    1 {xg1_0 xg1_1 xg1_2}
    2 {xg1_4 xg1_5 xg1_6}
    3 {xg2_0 xg2_1 xg2_2}
    4 {xg2_4 xg2_5 xg2_6}
}

# top row, with the core nets on INP INN OUTP OUTN SENP SENN VCM VG5
# The second G1 column and the second G2 column are crossed at input,
# output and sense, as in the netlist, so each side of BP and LP takes the
# P pins of one column and the N pins of the other.
set pins {INP INN OUTP OUTN SENP SENN VCM VG5}
set top_row {
    0 xgin  {INP  INN  BPP  BPN  SBPP SBPN VCM VG5}
    1 xg1_3 {BPP  BPN  LPP  LPN  SLPP SLPN VCM VG5}
    2 xg1_7 {BPN  BPP  LPN  LPP  SLPN SLPP VCM VG5}
    3 xg2_3 {LPP  LPN  BPN  BPP  SBPN SBPP VCM VG5}
    4 xg2_7 {LPN  LPP  BPP  BPN  SBPP SBPN VCM VG5}
    5 xgq   {BPP  BPN  BPN  BPP  SBPN SBPP VCM VG5Q}
}

# metal3 buses in the channel, in groups from the array side down
# A sense bus runs beside its own node at minimum spacing, where their
# coupling costs nothing because the macro ties them. VCM and VG5 separate
# the two sides of each node, which would otherwise couple twice over in
# the differential mode. The array's VSS plates face SBPP across one group
# gap, so VSS shields face SBPN and SLPP across the same gap. Each side of
# BP and LP then sees VSS on its outer edge and a bias bus on its inner
# edge, whatever the other node does.
set tracks {
    {SBPP BPP}
    {VCM}
    {BPN SBPN}
    {SHIELD_BP}
    {SLPN LPN}
    {VG5}
    {LPP SLPP}
    {SHIELD_LP}
    {INP}
    {INN}
}
set shields {SHIELD_BP SHIELD_LP}
set bus_width 0.4
set pair_space 0.3
set group_space 2.0

# capacitor array, top plates by row from the bottom
# Column c is the mirror image of column 7 - c with P and N exchanged, so
# both sides of a node share centroid, corners and neighbours.
set pattern {
    {BPP LPP LPN BPN BPP LPP LPN BPN}
    {BPN LPN LPP BPP BPN LPN LPP BPP}
}
set cap_size 22.2
# Magic counts met4 over met3 as wiring capacitance even across the MIM
# plate, about 40 fF per unit with the full top contact, so the top plate
# is contacted along one edge only.
set contact_cover +5
set cap_gap 1.0
set pair_gap 1.0
set trunk_width 0.4
set trunk_space 2.0
set channel_margin 1.5
# The array sits 6.7 um right of centre, where every capacitor trunk keeps
# trunk_clearance from the unit trunks that rise past its bus.
set array_shift 6.7
set trunk_clearance 0.5

# supply straps beside the rows
set strap_width 1.0
set strap_space 1.0

# ---------------------------------------------------------------------------

# Magic's internal grid is 5 nm under snap internal.
proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc place_label {name layer x1 y1 x2 y2 index} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}

# read the pins and rails from the unit's own file
proc read_unit {path} {
    set scale 0.01
    set layer ""
    set labels {}
    set metal4 {}
    set metal1 {}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer eq "metal4" || $layer eq "metal1"} {
                lappend $layer [list $x1 $y1 $x2 $y2]
            }
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)} $line -> lay x1 y1 x2 y2 text]} {
            lappend labels [list $text $lay $x1 $y1 $x2 $y2]
        } elseif {[regexp {^flabel (\S+) \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> lay x1 y1 x2 y2 text]} {
            lappend labels [list $text $lay $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return [list $scale $labels $metal1 $metal4]
}

# ---------------------------------------------------------------------------

# start from an empty top cell
# The old GDS goes too, so that a run that stops early leaves none behind.
file mkdir build/layout
foreach old [glob -nocomplain build/layout/yarnel_core.mag build/layout/yarnel_core.gds \
        build/layout/sky130_fd_pr__cap_mim_m3_1_*.mag] {
    file delete $old
}
addpath build/layout
drc off
snap internal

# measure the unit
load yarnel_ota -silent
select top cell
set bbox [box values]
set unit_width [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}]
set unit_height [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]
lassign [read_unit build/layout/yarnel_ota.mag] scale labels metal1 metal4
foreach item $labels {
    lassign $item text lay x1 y1 x2 y2
    if {$lay ne "metal4" || [lsearch $pins $text] < 0} continue
    set pin_box($text) [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
        [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
}
foreach pin $pins {
    if {![info exists pin_box($pin)]} {
        puts "error: no metal4 pin found for unit pin $pin"
        quit -noprompt
    }
}
set vss_top 0.0
set vdd_bottom $unit_height
foreach r $metal1 {
    lassign $r x1 y1 x2 y2
    if {$x1 > 0 || $x2 * $scale < $unit_width - 0.001} continue
    if {$y1 <= 0} {set vss_top [expr {$y2 * $scale}]}
    if {$y2 * $scale >= $unit_height - 0.001} {set vdd_bottom [expr {$y1 * $scale}]}
}
puts [format "yarnel_ota: %.2f x %.2f um, rails up to %.2f and from %.2f um" \
    $unit_width $unit_height $vss_top $vdd_bottom]

load yarnel_core -silent
snap internal
set row_pitch [expr {$unit_height + $row_gap}]
set top_y [expr {3 * $row_pitch}]

# place the unit rows
proc place_unit {name column row} {
    global unit_width row_pitch
    set x [grid [expr {$column * $unit_width}]]
    set y [grid [expr {$row * $row_pitch}]]
    box values $x $y $x $y
    getcell yarnel_ota
    identify $name
}
foreach {column names} $columns {
    set row 0
    foreach name $names {
        place_unit $name $column $row
        incr row
    }
}
foreach {column name net_list} $top_row {
    place_unit $name $column 3
}

# set the bus heights in the channel, from the array side down
set half [expr {$bus_width / 2.0}]
set bus_bottom [expr {$top_y + $unit_height}]
set y [expr {$bus_bottom + $group_space}]
foreach group [lreverse $tracks] {
    foreach net [lreverse $group] {
        set bus_y($net) [expr {$y + $half}]
        set y [expr {$y + $bus_width + $pair_space}]
    }
    set y [expr {$y - $pair_space + $group_space}]
}
set bus_top [expr {$y - $group_space}]

# VG5Q shares the INP track, INP at the left end for xgin and VG5Q at the
# right end for xgq.
set bus_y(VG5Q) $bus_y(INP)

# collect the trunks, one for each pin of each column
# A trunk runs from the pin of the lowest unit in its column to its bus.
foreach {column name net_list} $top_row {
    set x0 [expr {$column * $unit_width}]
    set y0 [expr {[dict exists $columns $column] ? 0.0 : $top_y}]
    foreach pin $pins net $net_list {
        lassign $pin_box($pin) px1 py1 px2 py2
        lappend trunks [list $net [expr {$x0 + $px1}] [expr {$y0 + $py1}] [expr {$x0 + $px2}]]
        lappend drops($net) [expr {$x0 + ($px1 + $px2) / 2.0}]
    }
}

# ---------------------------------------------------------------------------

# capacitor array geometry, from the generated cell
set cap_width 24.06
set cap_height 22.6
set contact_centre 0.945
set channel [expr {2 * ($channel_margin + $trunk_width) + $trunk_space}]
set array_width [expr {8 * $cap_width + 4 * $channel + 3 * $pair_gap}]
set core_width [expr {6 * $unit_width}]
set array_x [expr {($core_width - $array_width) / 2.0 + $array_shift}]
set array_y [expr {$bus_top + $group_space}]
set cap_pitch [expr {$cap_height + $cap_gap}]
set array_top [expr {$array_y + $cap_pitch + $cap_height}]

# place the columns in pairs around a trunk channel
# The even column of each pair is mirrored, so both top contacts face the
# channel and the bottom contacts face the next pair.
for {set column 0} {$column < 8} {incr column} {
    set cap_x($column) [expr {$array_x + $column * $cap_width \
        + (($column + 1) / 2) * $channel + ($column / 2) * $pair_gap}]
    if {$column % 2 == 0} {
        set contact_x($column) [expr {$cap_x($column) + $cap_width - $contact_centre}]
        set trunk_x($column) [expr {$cap_x($column) + $cap_width + $channel_margin + $trunk_width / 2.0}]
    } else {
        set contact_x($column) [expr {$cap_x($column) + $contact_centre}]
        set trunk_x($column) [expr {$cap_x($column) - $channel_margin - $trunk_width / 2.0}]
    }
}

# draw the sixteen units with the kit's generator
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < 8} {incr column} {
        set net [lindex $pattern $row $column]
        if {![info exists serial($net)]} {set serial($net) 0}
        set name "xc[string tolower $net]_$serial($net)"
        incr serial($net)
        set y [expr {$array_y + $row * $cap_pitch}]
        box values [grid $cap_x($column)] [grid $y] [grid $cap_x($column)] [grid $y]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $cap_size l $cap_size ccov $contact_cover
        if {$column % 2 == 0} {
            select cell $name
            sideways
        }
    }
}

# run each top contact down to its bus
# The lower row drops straight from its contact, the upper row steps into
# the channel first and passes beside the lower unit.
set half [expr {$trunk_width / 2.0}]
for {set column 0} {$column < 8} {incr column} {
    set net [lindex $pattern 0 $column]
    set x $contact_x($column)
    rect metal4 [expr {$x - $half}] [expr {$bus_y($net) - $half}] [expr {$x + $half}] [expr {$array_y + 1.2}]
    lappend taps($net) $x

    set net [lindex $pattern 1 $column]
    set x $trunk_x($column)
    set stub_y [expr {$array_y + $cap_pitch + 1.0}]
    rect metal4 [expr {min($x, $contact_x($column)) - $half}] [expr {$stub_y - $half}] \
        [expr {max($x, $contact_x($column)) + $half}] [expr {$stub_y + $half}]
    rect metal4 [expr {$x - $half}] [expr {$bus_y($net) - $half}] [expr {$x + $half}] [expr {$stub_y + $half}]
    lappend taps($net) $x
}

# check that no capacitor trunk meets a unit trunk of another net
# A capacitor trunk that lands beside a unit trunk of its own net is joined
# to it on the bus, to leave no notch.
foreach net [array names taps] {
    foreach x $taps($net) {
        foreach item $trunks {
            lassign $item other tx1 ty1 tx2
            if {$bus_y($other) < $bus_y($net)} continue
            if {$x + $half + $trunk_clearance <= $tx1 || $x - $half - $trunk_clearance >= $tx2} continue
            if {$other ne $net} {
                puts [format "error: %s capacitor trunk at %.2f um meets a %s trunk" $net $x $other]
                quit -noprompt
            }
            rect metal4 [expr {min($x - $half, $tx1)}] [expr {$bus_y($net) - $half}] \
                [expr {max($x + $half, $tx2)}] [expr {$bus_y($net) + $half}]
        }
    }
}

# join the bottom plates and tie the array to VSS
for {set column 0} {$column < 8} {incr column} {
    rect metal3 $cap_x($column) [expr {$array_y + $cap_height}] \
        [expr {$cap_x($column) + $cap_width}] [expr {$array_y + $cap_pitch}]
}
for {set column 1} {$column < 7} {incr column 2} {
    rect metal3 [expr {$cap_x($column) + $cap_width}] $array_y $cap_x([expr {$column + 1}]) $array_top
}
set strap_outer [expr {2 * ($strap_width + $strap_space)}]
set left_vss [expr {-$strap_outer}]
set left_vdd [expr {-$strap_space - $strap_width}]
set right_vdd [expr {$core_width + $strap_space}]
set right_vss [expr {$core_width + $strap_space + $strap_width + $strap_space}]
set frame_bottom $array_top
set frame_top [expr {$array_top + 2.0}]
rect metal3 $left_vss $frame_bottom [expr {$right_vss + $strap_width}] $frame_top

# ---------------------------------------------------------------------------

# draw the unit trunks, the buses and the vias between them
foreach item $trunks {
    lassign $item net tx1 ty1 tx2
    rect metal4 $tx1 $ty1 $tx2 [expr {$bus_y($net) + $bus_width / 2.0}]
}
set net_order {INP INN BPP BPN LPP LPN SBPP SBPN SLPP SLPN VCM VG5 VG5Q}
foreach net $net_order {
    set points $drops($net)
    if {[info exists taps($net)]} {lappend points {*}$taps($net)}
    set low($net) [expr {[tcl::mathfunc::min {*}$points] - 0.6}]
    set high($net) [expr {[tcl::mathfunc::max {*}$points] + 0.6}]
}
foreach {p n} {BPP BPN LPP LPN SBPP SBPN SLPP SLPN INP INN} {
    set low($p) [set low($n) [expr {min($low($p), $low($n))}]]
    set high($p) [set high($n) [expr {max($high($p), $high($n))}]]
}
set half [expr {$bus_width / 2.0}]
foreach net $net_order {
    set y $bus_y($net)
    rect metal3 $low($net) [expr {$y - $half}] $high($net) [expr {$y + $half}]
    set points $drops($net)
    if {[info exists taps($net)]} {lappend points {*}$taps($net)}
    foreach x $points {
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

# extend the rails to the straps and stitch them
set rail_x1 [expr {$left_vss - 0.2}]
set rail_x2 [expr {$right_vss + $strap_width + 0.2}]
for {set row 0} {$row < 4} {incr row} {
    set y0 [expr {$row * $row_pitch}]
    set rails($row,VSS) [list $y0 [expr {$y0 + $vss_top}]]
    set rails($row,VDD) [list [expr {$y0 + $vdd_bottom}] [expr {$y0 + $unit_height}]]
    foreach supply {VSS VDD} {
        lassign $rails($row,$supply) y1 y2
        rect metal1 $rail_x1 $y1 $rail_x2 $y2
    }
}
set strap_top(VSS) $frame_top
set strap_top(VDD) [expr {$top_y + $unit_height}]
foreach {supply x} [list VSS $left_vss VDD $left_vdd VDD $right_vdd VSS $right_vss] {
    rect metal2 $x 0 [expr {$x + $strap_width}] $strap_top($supply)
    for {set row 0} {$row < 4} {incr row} {
        lassign $rails($row,$supply) y1 y2
        rect via1 [expr {$x + 0.1}] [expr {$y1 + 0.06}] [expr {$x + $strap_width - 0.1}] [expr {$y2 - 0.06}]
    }
}
foreach x [list $left_vss $right_vss] {
    rect via2 [expr {$x + 0.1}] [expr {$frame_bottom + 0.2}] \
        [expr {$x + $strap_width - 0.1}] [expr {$frame_top - 0.2}]
}

# draw the VSS shields across the channel to both VSS straps
foreach shield $shields {
    set y $bus_y($shield)
    rect metal3 $left_vss [expr {$y - $half}] [expr {$right_vss + $strap_width}] [expr {$y + $half}]
    foreach x [list $left_vss $right_vss] {
        rect metal3 $x [expr {$y - 0.35}] [expr {$x + $strap_width}] [expr {$y + 0.35}]
        rect via2 [expr {$x + 0.1}] [expr {$y - 0.2}] [expr {$x + $strap_width - 0.1}] [expr {$y + 0.2}]
    }
}

# label the ports in the netlist order
set index 1
foreach net $net_order {
    set y $bus_y($net)
    place_label $net metal3 $low($net) [expr {$y - $half}] [expr {$low($net) + $bus_width}] [expr {$y + $half}] $index
    incr index
}
place_label VDD metal2 $left_vdd 0 [expr {$left_vdd + $strap_width}] $strap_width $index
incr index
place_label VSS metal2 $left_vss 0 [expr {$left_vss + $strap_width}] $strap_width $index

# ---------------------------------------------------------------------------

# check, then write the cell, its capacitor cell and the GDS
select top cell
drc on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts [format "yarnel_core: %.2f x %.2f um, %d DRC errors" \
    [expr {[box width] * 0.005}] [expr {[box height] * 0.005}] $errors]
foreach child [cellname list children yarnel_core] {
    if {[string match sky130_fd_pr__cap_mim_m3_1_* $child]} {
        cellname filepath $child build/layout
        writeall force $child
    }
}
cellname filepath yarnel_core build/layout
writeall force yarnel_core
gds write build/layout/yarnel_core.gds
puts "wrote build/layout/yarnel_core.gds"
quit -noprompt
