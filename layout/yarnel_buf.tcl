# yarnel_buf layout

set cell_width 18.0
set rail_width 0.6

# row origins, the lower left corner of the first gate
set x_follower 4.0
set y_follower 14.4
set x_sink 4.58
set y_sink 2.0

# metal2 straps between the rows, from the sinks up
set y_outn 12.6
set y_outp 13.2
set y_vdd 13.8

# finger order of each row, P side A and N side B
# The shared contacts between unlike fingers carry the common net (VDD
# for the followers, VSS for the sinks), so both sides share one
# diffusion and one centroid.
set follower_fingers {A B B A A B B A}
set sink_fingers {A B B A}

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

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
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
        load yarnel_buf_draw -silent
    }
    return $made($key)
}

# place a device with the lower left corner of its first gate at (x, y)
array set dev {}
proc place {name model w l nf x y args} {
    global dev
    set opts [dict merge {topc 1 botc 0 polycov 50} $args]
    dict set opts viagate [dict get $opts polycov]
    lassign [device_cell $model [list w $w l $l nf $nf m 1 guard 0 {*}$opts]] cell gate
    lassign $gate gx gy
    box values 0 0 0 0
    getcell $cell child $gx $gy parent [grid $x] [grid $y]
    identify $name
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

# metal1 from contact j to height y, through the via when one is asked for
proc stripe {name j y {via 0}} {
    set x [cx $name $j]
    rect metal1 [expr {$x - 0.115}] [dget $name y] [expr {$x + 0.115}] $y
    if {$via} {via1 $x $y}
}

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
    set hw [dget $name pad_hw]
    set yd [expr {$y > [dget $name y] ? [dget $name y] + [dget $name w] - 0.1 : [dget $name y] + 0.1}]
    foreach j {0 1} {
        set x [cx $name $j]
        rect metal1 [expr {$x - 0.115}] $yd [expr {$x + 0.115}] $y
    }
    rect metal1 [expr {[cx $name 0] - 0.115}] [expr {$y - 0.115}] [expr {[cx $name 1] + 0.115}] [expr {$y + 0.115}]
}

# ---------------------------------------------------------------------------

# start from an empty drawing cell
file mkdir build/layout
drc off
snap internal
cellname create yarnel_buf_draw
load yarnel_buf_draw -silent
set nfet sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt
set top [expr {$y_follower + 12.0}]

# draw the VSS rail and tap the substrate along the bottom and both sides
rect metal1 0 0 $cell_width $rail_width
rect psubdiff 0 0.715 $cell_width 1.125
rect psubdiffcont 0.4 0.835 [expr {$cell_width - 0.4}] 1.005
rect locali 0.12 0.835 [expr {$cell_width - 0.12}] 1.005
foreach x0 [list 0 [expr {$cell_width - 0.41}]] {
    rect psubdiff $x0 1.125 [expr {$x0 + 0.41}] $top
    rect psubdiffcont [expr {$x0 + 0.12}] 1.3 [expr {$x0 + 0.29}] [expr {$top - 0.2}]
    rect locali [expr {$x0 + 0.12}] 0.835 [expr {$x0 + 0.29}] [expr {$top - 0.12}]
}
# ---------------------------------------------------------------------------

# place the sinks, pads down on the VBB strap
set nsink [llength $sink_fingers]
place sink $nfet 10 2 $nsink $x_sink $y_sink topc 0 botc 1
place sink_dl $nfet 10 2 1 [expr {$x_sink - 3.18}] $y_sink topc 0 botc 1
place sink_dr $nfet 10 2 1 [expr {$x_sink + ($nsink - 1) * 2.29 + 3.18}] $y_sink topc 0 botc 1

# join the gates on local interconnect and take VBB out on metal2
set y_vbb [dget sink pad_y]
hwire locali $y_vbb [gx sink 0] [gx sink [expr {$nsink - 1}]] 0.17
via1 [gx sink 1] $y_vbb
hwire metal2 $y_vbb 0.16 [gx sink 1] 0.32

# drop the shared sources and the dummies to the rail
for {set j 1} {$j < $nsink} {incr j 2} {
    stripe sink $j 0.3
}
foreach name {sink_dl sink_dr} {
    dummy_tie $name
    stripe $name 0 0.3
    stripe $name 1 0.3
}

# raise the drains, the P side to its strap above the N side's
for {set j 0} {$j <= $nsink} {incr j 2} {
    set side [lindex $sink_fingers [expr {min($j, $nsink - 1)}]]
    set y [expr {$side eq "A" ? $y_outp : $y_outn}]
    rect metal1 [expr {[cx sink $j] - 0.115}] [expr {$y_sink + 10}] [expr {[cx sink $j] + 0.115}] $y
    via1 [cx sink $j] $y
}

# ---------------------------------------------------------------------------

# place the followers, pads up
set nfollower [llength $follower_fingers]
place follower $lvt 10 1 $nfollower $x_follower $y_follower
place follower_dl $lvt 10 1 1 [expr {$x_follower - 2.18}] $y_follower
place follower_dr $lvt 10 1 1 [expr {$x_follower + ($nfollower - 1) * 1.29 + 2.18}] $y_follower

# tie the dummies to the side taps
foreach {name j x_tap} [list follower_dl 0 0.205 follower_dr 1 [expr {$cell_width - 0.205}]] {
    dummy_tie $name
    set y [expr {$y_follower + 5.0}]
    hwire metal1 $y [cx $name 0] [cx $name 1] 0.23
    hwire metal1 $y [cx $name $j] $x_tap 0.23
    mcon $x_tap $y
}

# join INP on a metal1 strap above the pads and INN on a metal2 strap over them
set y_pad [dget follower pad_y]
set y_inp [expr {$y_pad + 0.8}]
for {set i 0} {$i < $nfollower - 1} {incr i} {
    if {[lindex $follower_fingers $i] eq [lindex $follower_fingers [expr {$i + 1}]]} {
        padjoin follower $i [expr {$i + 1}]
    }
}
set inn {}
for {set i 0} {$i < $nfollower} {incr i} {
    if {[lindex $follower_fingers $i] eq "A"} {
        padtab follower $i $y_inp
    } else {
        via1 [gx follower $i] $y_pad
        lappend inn [gx follower $i]
    }
}
hwire metal1 $y_inp 0.16 [gx follower [expr {$nfollower - 1}]] 0.32
hwire metal2 $y_pad 0.16 [lindex $inn end] 0.32

# drop the contacts to VDD, OUTP and OUTN
# Every second contact is a drain. Of the sources, those between two A
# fingers or at the ends are OUTP, those between two B fingers OUTN.
for {set j 0} {$j <= $nfollower} {incr j} {
    if {$j % 2} {
        set y $y_vdd
    } else {
        set side [lindex $follower_fingers [expr {min($j, $nfollower - 1)}]]
        set y [expr {$side eq "A" ? $y_outp : $y_outn}]
    }
    rect metal1 [expr {[cx follower $j] - 0.115}] $y [expr {[cx follower $j] + 0.115}] $y_follower
    via1 [cx follower $j] $y
}

# run the straps out to the right edge
foreach y [list $y_outn $y_outp $y_vdd] {
    hwire metal2 $y [cx follower 0] [expr {$cell_width - 0.16}] 0.32
}

# contact the rail tap clear of the stripes that land there
set drops {}
foreach {name last} [list sink $nsink sink_dl 1 sink_dr 1] {
    for {set j 0} {$j <= $last} {incr j} {
        lappend drops [cx $name $j]
    }
}
for {set x 1.0} {$x < $cell_width} {set x [expr {$x + 1.0}]} {
    set clear 1
    foreach drop $drops {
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
# deleting them here crashed the DRC run below.
select top cell
flatten -nolabels yarnel_buf
load yarnel_buf -silent

# label the ports in the order of the schematic
set index 1
foreach {name layer x1 y1 x2 y2} [list \
        INP metal1 0 [expr {$y_inp - 0.16}] 0.6 [expr {$y_inp + 0.16}] \
        INN metal2 0 [expr {$y_pad - 0.16}] 0.6 [expr {$y_pad + 0.16}] \
        OUTP metal2 [expr {$cell_width - 0.6}] [expr {$y_outp - 0.16}] $cell_width [expr {$y_outp + 0.16}] \
        OUTN metal2 [expr {$cell_width - 0.6}] [expr {$y_outn - 0.16}] $cell_width [expr {$y_outn + 0.16}] \
        VBB metal2 0 [expr {$y_vbb - 0.16}] 0.6 [expr {$y_vbb + 0.16}] \
        VDD metal2 [expr {$cell_width - 0.6}] [expr {$y_vdd - 0.16}] $cell_width [expr {$y_vdd + 0.16}] \
        VSS metal1 0 0 $cell_width $rail_width] {
    port_label $name $layer $x1 $y1 $x2 $y2 $index
    incr index
}

# check and write the cell
select top cell
drc on
drc style drc(full)
drc check
drc catchup
puts [format "yarnel_buf: %.2f x %.2f um, %d DRC errors" \
    [expr {[box width] * 0.005}] [expr {[box height] * 0.005}] [drc list count total]]
gds write build/layout/yarnel_buf.gds
save build/layout/yarnel_buf.mag
quit -noprompt
