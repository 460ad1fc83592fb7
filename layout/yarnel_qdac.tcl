# yarnel_qdac layout

# unit array, rows from the top, columns left to right
# 0 to 4 are the bit units, F the fixed units, D the IQ diode units, X
# dummies and . empty slots. Every group is point-symmetric about the
# centre (bit 0), except F and D, which each hold one triple of cells
# whose offsets sum to zero, so every group has the centroid of the array.
# The top corners stay empty, because a dummy there would share its gate
# pad with a unit of the row below and sit on IQ.
set pattern {
    ".F."
    "4D3"
    "FFD"
    "24D"
    "DFF"
    "43D"
    "FDF"
    "D4F"
    "14D"
    "3DF"
    "DF4"
    "FFD"
    "D42"
    "3FD"
    "FD4"
    "FDF"
    "D0F"
    "FFD"
    "4DF"
    "DF3"
    "24D"
    "DFF"
    "4FD"
    "FD3"
    "D41"
    "F4D"
    "FDF"
    "D34"
    "FFD"
    "D42"
    "DFF"
    "3D4"
    "XFX"
}

# drain nets of the groups, and their metal2 tracks left of each drain
# contact, nearest first
array set drain_net {D IQ F VF_D 0 V0_D 1 V1_D 2 V2_D 3 V3_D 4 V4_D}
set tracks {IQ VF_D V4_D V3_D V2_D V1_D V0_D}
set track_pitch 0.55

# unit array geometry
# Rows come in pairs whose gate pads overlap, so each pair shares one
# IQ strap. A dummy row lies below and above the units, and a short
# dummy ends every row.
set x_array 4.0
set column_pitch 21.59
set y_array 19.2
set pair_pitch 2.14
set pair_offset 1.14

# slices of the code buffers and switches, with the bit each serves
set slices {4 1.0 3 5.8 2 10.6 1 23.0 0 27.8 F 32.6}

# rows and channels below the array
set y_nrow 2.75
set y_prow 4.9
set y_srow 9.2
set y_nwell 4.3
set y_tap 6.305
array set y_strap {
    low 1.45 high 2.15
    vdd 7.0 bn 7.7 bp 8.4
    vg5q 10.8 vss 11.5 drain 12.2
}
set y_bus0 12.9
set bus_pitch 0.8
set buses {V0_D V1_D V2_D V3_D V4_D VF_D IQ}
set y_vdd_strap 18.5

# vertical metal3 runs for VSS and VG5Q, and the replica quad
# The quad's NMOS rows sit in a gap of the well, with the VSS, VG5Q and QS
# straps in the channel between them.
set x_vss 37.6
set x_vg5q 38.4
set x_quad 45.0
set x_well 38.0
set y_well_quad 12.0
set y_quad_b 6.1
array set y_channel {vss 4.3 vg5q 4.9 qs 5.5}
set y_vg5qr 8.0
set y_vcm 8.6
set y_ring 9.2

set cell_width 71.4
set rail_width 0.6

# ---------------------------------------------------------------------------

# Magic's internal grid is 5 nm under snap internal.
proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.23}] [expr {$x + 0.18}] [expr {$y + 0.23}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}

# make one generator cell per parameter set and find its first gate
array set made {}
proc device_cell {model params} {
    global made
    set key "$model $params"
    if {![info exists made($key)]} {
        set name [magic::gencell_makecell sky130::$model {*}$params]
        load $name -silent
        box values -100000 -100000 100000 100000
        set channel [expr {[string match *pfet* $model] ? "pmos" : "nmos"}]
        if {[string match *lvt $model]} {append channel lvt}
        select area $channel
        set made($key) [list $name [select bbox]]
        select clear
        load yarnel_qdac_draw -silent
    }
    return $made($key)
}

# place a device with the lower left corner of its first gate at (x, y)
array set dev {}
proc place {name model w l nf x y args} {
    global dev
    set opts [dict merge {topc 1 botc 0 polycov 50 empty 0} $args]
    set empty [dict get $opts empty]
    dict unset opts empty
    dict set opts viagate [dict get $opts polycov]
    if {!$empty} {
        lassign [device_cell $model [list w $w l $l nf $nf m 1 guard 0 {*}$opts]] cell gate
        lassign $gate gx gy
        box values 0 0 0 0
        getcell $cell child $gx $gy parent [grid $x] [grid $y]
        identify $name
    }
    set gpc [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set pad_y [expr {[dict get $opts topc] ? $y + $w + $gpc : $y - $gpc}]
    set cut [expr {max(($l - 0.16) * [dict get $opts polycov] / 100.0, 0.17)}]
    set dev($name) [dict create x $x y $y w $w l $l pitch [expr {$l + 0.29}] \
        pad_y $pad_y pad_hw [expr {$cut / 2.0 + 0.06}]]
}

proc dget {name key} {
    global dev
    return [dict get $dev($name) $key]
}

# contact j and gate i, counted from the left
proc cx {name j} {
    return [expr {[dget $name x] - 0.145 + $j * [dget $name pitch]}]
}
proc gx {name i} {
    return [expr {[dget $name x] + $i * [dget $name pitch] + [dget $name l] / 2.0}]
}
proc ytop {name} {
    return [expr {[dget $name y] + [dget $name w]}]
}
proc ymid {name} {
    return [expr {[dget $name y] + [dget $name w] / 2.0}]
}

# metal1 from contact j to height y, ending on a via1
proc stripe {name j y} {
    set x [cx $name $j]
    set edge [expr {$y > [dget $name y] ? [dget $name y] : [ytop $name]}]
    rect metal1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $y
}
proc stripe_via {name j y} {
    stripe $name $j $y
    via1 [cx $name $j] $y
}

# metal1 from the pad of gate i to height y
proc padtab {name i y} {
    set x [gx $name $i]
    rect metal1 [expr {$x - 0.2}] [dget $name pad_y] [expr {$x + 0.2}] $y
}

proc padjoin {name i1 i2} {
    set y [dget $name pad_y]
    set hw [dget $name pad_hw]
    rect metal1 [expr {[gx $name $i1] - $hw}] [expr {$y - 0.115}] [expr {[gx $name $i2] + $hw}] [expr {$y + 0.115}]
}

# tie a one-finger dummy's gate and both contacts together
proc dummy_tie {name} {
    set y [dget $name pad_y]
    set yd [expr {$y > [dget $name y] ? [ytop $name] - 0.1 : [dget $name y] + 0.1}]
    foreach j {0 1} {
        set x [cx $name $j]
        rect metal1 [expr {$x - 0.115}] $yd [expr {$x + 0.115}] $y
    }
    hwire metal1 $y [cx $name 0] [cx $name 1] 0.23
}

# ---------------------------------------------------------------------------

# start from an empty drawing cell
file mkdir build/layout
drc off
snap internal
cellname create yarnel_qdac_draw
load yarnel_qdac_draw -silent
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__pfet_01v8_lvt

set rows [expr {[llength $pattern] + 2}]
set columns [string length [lindex $pattern 0]]
proc row_y {r} {
    global y_array pair_pitch pair_offset
    return [expr {$y_array + ($r / 2) * $pair_pitch + ($r % 2) * $pair_offset}]
}
set y_top [expr {[row_y [expr {$rows - 1}]] + 1.6}]

# draw the VSS rail and tap the substrate along it
rect metal1 0 0 $cell_width $rail_width
rect psubdiff 0 0.715 $cell_width 1.125
rect psubdiffcont 0.4 0.835 [expr {$cell_width - 0.4}] 1.005
rect locali 0.12 0.835 [expr {$cell_width - 0.12}] 1.005
set rail_drops {}

# draw the well over everything above the NMOS row, clear of the quad
rect nwell 0 $y_nwell $x_well $y_top
rect nwell $x_well $y_well_quad $cell_width $y_top

# ---------------------------------------------------------------------------

# place the unit array, short dummies at both ends of every row
# Even rows carry their pads on top and odd rows below, so the pads of
# each pair meet. The bottom row holds dummies only under dummies,
# because a dummy under a unit would share its pad and sit on IQ.
for {set r 0} {$r < $rows} {incr r} {
    set y [row_y $r]
    set pads [expr {$r % 2 ? {topc 0 botc 1} : {topc 1 botc 0}}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$x_array + $c * $column_pitch}]
        if {$r == 0 || $r == $rows - 1} {
            set kind X
        } else {
            set kind [string index [lindex $pattern [expr {$rows - 2 - $r}]] $c]
        }
        set cell_kind($r.$c) $kind
        if {$r == 0 && [string index [lindex $pattern end] $c] ne "X"} {
            set kind .
            set cell_kind($r.$c) $kind
        }
        place u$r.$c $lvt 0.5 20 1 $x $y polycov 80 {*}$pads empty [expr {$kind eq "."}]
    }
    place ul$r $lvt 0.5 1 1 [expr {$x_array - 2.59}] $y polycov 80 {*}$pads
    place ur$r $lvt 0.5 1 1 [expr {$x_array + $columns * $column_pitch}] $y polycov 80 {*}$pads
}

# tap the well between columns and along both edges
set tap_xs [list 0.405 [expr {$cell_width - 0.405}]]
for {set c 0} {$c <= $columns} {incr c} {
    lappend tap_xs [expr {$x_array + $c * $column_pitch - 0.795}]
}
foreach x $tap_xs {
    rect nsubdiff [expr {$x - 0.205}] $y_array [expr {$x + 0.205}] [expr {$y_top - 0.6}]
    rect nsubdiffcont [expr {$x - 0.085}] [expr {$y_array + 0.2}] [expr {$x + 0.085}] [expr {$y_top - 0.8}]
    rect locali [expr {$x - 0.085}] [expr {$y_array + 0.1}] [expr {$x + 0.085}] [expr {$y_top - 0.7}]
}

# run VDD up both edges and join them under the array
set x_left [lindex $tap_xs 0]
set x_right [lindex $tap_xs 1]
vwire metal1 $x_left $y_strap(vdd) [expr {$y_top - 0.7}] 0.23
vwire metal1 $x_right $y_vdd_strap [expr {$y_top - 0.7}] 0.23
hwire metal1 $y_vdd_strap $x_left $x_right 0.32
for {set y [expr {$y_array + 0.6}]} {$y < $y_top - 0.8} {set y [expr {$y + 1.07}]} {
    mcon $x_left $y
    mcon $x_right $y
}

# tie the short dummies to the edges and their pads to their outer contact
for {set r 0} {$r < $rows} {incr r} {
    foreach {name j x_edge} [list ul$r 0 $x_left ur$r 1 $x_right] {
        hwire metal1 [ymid $name] [cx $name 0] [cx $name 1] 0.23
        hwire metal1 [ymid $name] [cx $name $j] $x_edge 0.23
        set y [dget $name pad_y]
        vwire metal1 [cx $name $j] [ymid $name] $y 0.23
        hwire metal1 $y [cx $name $j] [gx $name 0] 0.23
    }
}

# find the net of each pair's pads, column by column
# A column whose pads belong to dummies alone goes to VDD at the edges.
for {set r 0} {$r < $rows} {incr r 2} {
    for {set c 0} {$c < $columns} {incr c} {
        set net VDD
        foreach row [list $r [expr {$r + 1}]] {
            if {[info exists cell_kind($row.$c)] && [string first $cell_kind($row.$c) "X."] < 0} {
                set net IQ
            }
        }
        set pad_net($r.$c) $net
    }
}

# draw the pad straps of each pair, IQ to its track and VDD to the edge
for {set r 0} {$r < $rows} {incr r 2} {
    set y [dget u$r.0 pad_y]
    for {set c 0} {$c < $columns} {incr c} {
        set x1 [expr {$c == 0 && $pad_net($r.$c) eq "VDD" ? $x_left : [gx u$r.$c 0] - 7.9}]
        set x2 [expr {[gx u$r.$c 0] + 7.9}]
        if {$c + 1 < $columns && $pad_net($r.[expr {$c + 1}]) eq $pad_net($r.$c)} {
            set x2 [expr {[gx u$r.[expr {$c + 1}] 0] - 7.9}]
        } elseif {$c + 1 == $columns && $pad_net($r.$c) eq "VDD"} {
            set x2 $x_right
        } elseif {$pad_net($r.$c) eq "IQ"} {
            set x2 [expr {[cx u$r.$c 1] - 0.7}]
        }
        hwire metal1 $y $x1 $x2 0.23
    }
}

# lay the drain tracks and VDD over each column
for {set c 0} {$c < $columns} {incr c} {
    set x_drain [cx u0.$c 1]
    foreach net $tracks {
        set track_x($net.$c) [expr {$x_drain - 0.7 - [lsearch $tracks $net] * $track_pitch}]
    }
    set x_source [cx u0.$c 0]
    vwire metal2 $x_source $y_vdd_strap [ymid u[expr {$rows - 1}].$c]
    via1 $x_source $y_vdd_strap
    for {set r 0} {$r < $rows} {incr r 2} {
        if {$pad_net($r.$c) eq "IQ"} {
            via1 $track_x(IQ.$c) [dget u$r.0 pad_y]
        }
    }
}

# connect every unit: source to VDD, drain to its track or, for a dummy,
# across the channel to the next source
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set name u$r.$c
        set y [ymid $name]
        set kind $cell_kind($r.$c)
        if {$kind eq "."} {
            continue
        }
        via1 [cx $name 0] $y
        if {$kind eq "X"} {
            set next [expr {$c + 1 < $columns ? [cx u$r.[expr {$c + 1}] 0] : [cx ur$r 0]}]
            hwire metal1 $y [cx $name 1] $next 0.23
            via1 $next $y
        } else {
            set x $track_x($drain_net($kind).$c)
            hwire metal1 $y [cx $name 1] $x 0.23
            via1 $x $y
        }
    }
}

# tie each channel tap to the next source between row pairs
for {set c 0} {$c < $columns} {incr c} {
    set x_source [cx u0.$c 0]
    set x_tap [expr {$x_source - 0.65}]
    for {set r 1} {$r < $rows - 1} {incr r 2} {
        set y1 [ytop u$r.$c]
        set y2 [dget u[expr {$r + 1}].$c y]
        set y [expr {($y1 + $y2) / 2.0}]
        vwire metal1 $x_source $y1 $y2 0.23
        hwire metal1 $y $x_tap $x_source 0.23
        mcon $x_tap $y
    }
}

# ---------------------------------------------------------------------------

# take each track down to its bus, and join the buses across the array
set bus_x0 $x_left
foreach net $buses {
    set y_bus($net) [expr {$y_bus0 + [lsearch $buses $net] * $bus_pitch}]
    set bus_span($net) {}
}
for {set c 0} {$c < $columns} {incr c} {
    foreach net $tracks {
        set x $track_x($net.$c)
        vwire metal2 $x $y_bus($net) [ymid u[expr {$rows - 1}].$c]
        via2 $x $y_bus($net)
        lappend bus_span($net) $x
    }
}

# ---------------------------------------------------------------------------

# place each slice: two inverters and the bit's steering pair
# The NMOS pads face the PMOS pads, so each gate is one metal1 line. The
# first inverter drives BN, which turns the bit onto VG5Q, and the second
# drives BP, which dumps it to VSS.
foreach {bit xs} $slices {
    set drain [expr {$bit eq "F" ? "VF_D" : "V${bit}_D"}]
    if {$bit eq "F"} {
        place sw$bit $lvt 1 0.5 1 [expr {$xs + 2.9}] $y_srow topc 0 botc 1
    } else {
        set a [expr {$xs + 0.5}]
        set b [expr {$xs + 2.0}]
        place nin$bit $nfet 0.42 0.15 1 $a $y_nrow
        place non$bit $nfet 0.42 0.15 1 $b $y_nrow
        place pin$bit $pfet 0.84 0.15 1 $a $y_prow topc 0 botc 1
        place pon$bit $pfet 0.84 0.15 1 $b $y_prow topc 0 botc 1
        place sw$bit $lvt 1 0.5 2 [expr {$xs + 2.9}] $y_srow topc 0 botc 1

        # sources to the rails, drains to the local BN and BP straps
        foreach name [list nin$bit non$bit] {
            stripe $name 0 0.3
            lappend rail_drops [cx $name 0]
        }
        stripe_via nin$bit 1 $y_strap(low)
        stripe_via non$bit 1 $y_strap(high)
        stripe_via pin$bit 0 $y_strap(vdd)
        stripe_via pon$bit 0 $y_strap(vdd)
        foreach name [list pin$bit pon$bit] {
            mcon [cx $name 0] $y_tap
        }
        stripe_via pin$bit 1 $y_strap(bn)
        stripe_via pon$bit 1 $y_strap(bp)

        # gate lines from the NMOS pads to the PMOS pads
        foreach row {in on} {
            set x [gx n$row$bit 0]
            rect metal1 [expr {$x - 0.2}] [dget n$row$bit pad_y] [expr {$x + 0.2}] [dget p$row$bit pad_y]
        }
        set y_gate [expr {([dget nin$bit pad_y] + [dget pin$bit pad_y]) / 2.0}]
        set x_bn [gx non$bit 0]
        set x_bp [expr {$xs + 3.0}]
        set x_q [gx nin$bit 0]
        via1 $x_q $y_gate
        set q_pin($bit) [list $x_q $y_gate]
        via1 $x_bn $y_gate
        via2 $x_bn $y_gate

        # BN and BP up through every channel on metal3
        hwire metal2 $y_strap(low) [cx nin$bit 1] $x_bn 0.32
        hwire metal2 $y_strap(high) [cx non$bit 1] $x_bp 0.32
        hwire metal2 $y_strap(bn) [cx pin$bit 1] [gx sw$bit 0] 0.32
        hwire metal2 $y_strap(bp) [cx pon$bit 1] [gx sw$bit 1] 0.32
        foreach {x y1 y2} [list $x_bn $y_strap(low) $y_strap(bn) $x_bp $y_strap(high) $y_strap(bp)] {
            vwire metal3 $x $y1 $y2 0.4
            via2 $x $y1
            via2 $x $y2
        }

        # switch gates down to the straps, dump drain to VSS
        padtab sw$bit 0 $y_strap(bn)
        via1 [gx sw$bit 0] $y_strap(bn)
        padtab sw$bit 1 $y_strap(bp)
        via1 [gx sw$bit 1] $y_strap(bp)
        stripe_via sw$bit 2 $y_strap(vss)
    }

    # steered drain to VG5Q, unit drains up to the bus
    stripe_via sw$bit 0 $y_strap(vg5q)
    stripe_via sw$bit 1 $y_strap(drain)
    set x [cx sw$bit 1]
    vwire metal2 $x $y_strap(drain) $y_bus($drain)
    via2 $x $y_bus($drain)
    lappend bus_span($drain) $x
}

# hold the fixed units' switch on from VSS
set y_gate_f $y_strap(bp)
padtab swF 0 $y_gate_f
hwire metal1 $y_gate_f [gx swF 0] $x_vss 0.23
via1 $x_vss $y_gate_f
via2 $x_vss $y_gate_f

# tap the well of the slices under the VDD strap
set x_end [expr {[lindex $slices end] + 2.0}]
rect nsubdiff 0.8 [expr {$y_tap - 0.205}] $x_end [expr {$y_tap + 0.205}]
rect nsubdiffcont 1.0 [expr {$y_tap - 0.085}] [expr {$x_end - 0.2}] [expr {$y_tap + 0.085}]
rect locali 0.9 [expr {$y_tap - 0.085}] [expr {$x_end - 0.1}] [expr {$y_tap + 0.085}]

# global straps of the slices
hwire metal2 $y_strap(vdd) $x_left [cx pon1 0] 0.32
via1 $x_left $y_strap(vdd)
hwire metal2 $y_strap(vg5q) [cx sw4 0] $x_vg5q 0.32
hwire metal2 $y_strap(vss) [cx sw4 2] $x_vss 0.32
foreach net $buses {
    hwire metal3 $y_bus($net) [tcl::mathfunc::min {*}$bus_span($net)] [tcl::mathfunc::max {*}$bus_span($net)] 0.4
}

# VSS and VG5Q down to the rail and to the replicas
vwire metal3 $x_vss 0.3 $y_strap(vss) 0.4
via2 $x_vss $y_strap(vss)
via2 $x_vss 0.3
via1 $x_vss 0.3
lappend rail_drops $x_vss
vwire metal3 $x_vg5q $y_channel(vg5q) $y_strap(vg5q) 0.4
via2 $x_vg5q $y_strap(vg5q)
via2 $x_vg5q $y_channel(vg5q)

# ---------------------------------------------------------------------------

# place the replicas as a cross-quad, M1 on one diagonal and the two M5
# stacks on the other, so that both share one centroid
# Each M5 stack runs QS, M, VSS through its own middle contact. Row A has
# its pads below and row B on top, so every source and drain reaches the
# channel between the rows.
set x $x_quad
set y_a $y_nrow
set y_b $y_quad_b
set pads_a {topc 0 botc 1}
place qa_dl $nfet 1 1 1 [expr {$x - 2.18}] $y_a {*}$pads_a
place qa_m1 $nfet 1 1 2 $x $y_a {*}$pads_a
place qa_m5 $nfet 0.6 2 2 [expr {$x + 3.58}] $y_a {*}$pads_a
place qa_dr $nfet 0.6 2 1 [expr {$x + 9.05}] $y_a {*}$pads_a
place qb_dl $nfet 0.6 2 1 [expr {$x - 4.18}] $y_b
place qb_m5 $nfet 0.6 2 2 [expr {$x - 1.0}] $y_b
place qb_m1 $nfet 1 1 2 [expr {$x + 4.58}] $y_b
place qb_dr $nfet 1 1 1 [expr {$x + 8.05}] $y_b
foreach name {qa_m1 qa_m5 qb_m1 qb_m5} {
    padjoin $name 0 1
}

# sources, drains and stack ends onto the channel straps
foreach {name j net} {
    qa_m1 0 qs  qa_m1 1 vg5q  qa_m1 2 qs
    qa_m5 0 qs  qa_m5 2 vss
    qb_m5 0 vss  qb_m5 2 qs
    qb_m1 0 qs  qb_m1 1 vg5q  qb_m1 2 qs
    qb_dl 0 vss  qb_dl 1 vss  qb_dr 0 vss  qb_dr 1 vss
} {
    stripe_via $name $j $y_channel($net)
    lappend channel_xs($net) [cx $name $j]
}
hwire metal2 $y_channel(vss) $x_vss [tcl::mathfunc::max {*}$channel_xs(vss)] 0.32
via2 $x_vss $y_channel(vss)
hwire metal2 $y_channel(vg5q) $x_vg5q [tcl::mathfunc::max {*}$channel_xs(vg5q)] 0.32
hwire metal2 $y_channel(qs) [tcl::mathfunc::min {*}$channel_xs(qs)] [tcl::mathfunc::max {*}$channel_xs(qs)] 0.32

# dummies of row A to the rail, those of row B through the VSS strap
foreach name {qa_dl qa_dr qb_dl qb_dr} {
    dummy_tie $name
}
foreach name {qa_dl qa_dr} {
    foreach j {0 1} {
        stripe $name $j 0.3
        lappend rail_drops [cx $name $j]
    }
}

# VCM across the diagonal on metal3
set x_vcm_a [gx qa_m1 0]
set x_vcm_b [gx qb_m1 1]
foreach {x y} [list $x_vcm_a [dget qa_m1 pad_y] $x_vcm_b [dget qb_m1 pad_y]] {
    via1 $x $y
    via2 $x $y
    vwire metal3 $x $y $y_vcm 0.4
}
hwire metal3 $y_vcm $x_vcm_a $x_vcm_b 0.4

# VG5QR around the right side on metal2
set x_vg5qr_a [gx qa_m5 1]
set x_vg5qr_b [gx qb_m5 0]
set x_vg5qr_side [expr {[cx qa_dr 1] + 0.7}]
via1 $x_vg5qr_a [dget qa_m5 pad_y]
via1 $x_vg5qr_b [dget qb_m5 pad_y]
hwire metal2 [dget qa_m5 pad_y] $x_vg5qr_a $x_vg5qr_side 0.32
vwire metal2 $x_vg5qr_side [dget qa_m5 pad_y] $y_vg5qr 0.32
hwire metal2 $y_vg5qr $x_vg5qr_b $x_vg5qr_side 0.32
vwire metal2 $x_vg5qr_b [dget qb_m5 pad_y] $y_vg5qr 0.32

# ring the quad with substrate taps that join the rail tap
set x_ring_left [expr {[cx qb_dl 0] - 0.75}]
set x_ring_right [expr {$x_vg5qr_side + 0.75}]
foreach x [list $x_ring_left $x_ring_right] {
    rect psubdiff [expr {$x - 0.205}] 0.715 [expr {$x + 0.205}] [expr {$y_ring + 0.205}]
    rect psubdiffcont [expr {$x - 0.085}] 1.2 [expr {$x + 0.085}] [expr {$y_ring - 0.35}]
    rect locali [expr {$x - 0.085}] 0.835 [expr {$x + 0.085}] [expr {$y_ring + 0.085}]
}
rect psubdiff [expr {$x_ring_left - 0.205}] [expr {$y_ring - 0.205}] [expr {$x_ring_right + 0.205}] [expr {$y_ring + 0.205}]
rect psubdiffcont [expr {$x_ring_left + 0.35}] [expr {$y_ring - 0.085}] [expr {$x_ring_right - 0.35}] [expr {$y_ring + 0.085}]
rect locali [expr {$x_ring_left - 0.085}] [expr {$y_ring - 0.085}] [expr {$x_ring_right + 0.085}] [expr {$y_ring + 0.085}]

# contact the rail tap clear of the stripes that land there
for {set x 1.0} {$x < $cell_width - 0.5} {set x [expr {$x + 1.0}]} {
    set clear 1
    foreach drop $rail_drops {
        if {abs($x - $drop) < 0.5} {set clear 0}
    }
    if {$clear} {
        mcon $x 0.92
        rect metal1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] 0.92
    }
}

# ---------------------------------------------------------------------------

# flatten the generated devices into the cell
# The drawing cell and the generator cells stay in memory, because
# deleting them crashed the DRC run below.
select top cell
flatten -nolabels yarnel_qdac
load yarnel_qdac -silent

# label the ports in the order of the schematic
set index 1
foreach bit {4 3 2 1 0} {
    lassign $q_pin($bit) x y
    port_label Q_$bit metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] $index
    incr index
}
set x [tcl::mathfunc::min {*}$bus_span(IQ)]
port_label IQ metal3 [expr {$x - 0.2}] [expr {$y_bus(IQ) - 0.2}] [expr {$x + 0.2}] [expr {$y_bus(IQ) + 0.2}] $index
incr index
port_label VCM metal3 $x_vcm_a [expr {$y_vcm - 0.2}] $x_vcm_b [expr {$y_vcm + 0.2}] $index
incr index
port_label VG5Q metal2 [expr {$x_vg5q - 0.6}] [expr {$y_strap(vg5q) - 0.16}] $x_vg5q [expr {$y_strap(vg5q) + 0.16}] $index
incr index
port_label VG5QR metal2 [expr {$x_vg5qr_side - 0.16}] [dget qa_m5 pad_y] [expr {$x_vg5qr_side + 0.16}] $y_vg5qr $index
incr index
port_label VDD metal1 [expr {$x_left - 0.115}] $y_strap(vdd) [expr {$x_left + 0.115}] [expr {$y_strap(vdd) + 4.0}] $index
incr index
port_label VSS metal1 0 0 $cell_width $rail_width $index

# check and write the cell
select top cell
drc on
drc style drc(full)
drc check
drc catchup
puts [format "yarnel_qdac: %.2f x %.2f um, %d DRC errors" \
    [expr {[box width] * 0.005}] [expr {[box height] * 0.005}] [drc list count total]]
gds write build/layout/yarnel_qdac.gds
save build/layout/yarnel_qdac.mag
quit -noprompt
