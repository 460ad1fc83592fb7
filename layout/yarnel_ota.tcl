# yarnel_ota layout

# interface shared with the core
set cell_width 44.0
set cell_height 32.0
set rail_width 0.6
set pin_width 0.4

# metal4 pins, P side left and N side right of VG5
# Each sense pin lies beside its own output at minimum spacing, and every
# other pair is at least 3.5 um apart, so that the core trunks above them
# couple little to each other or to the other side of a node.
array set pin_x {
    INP  6.0
    VCM  10.0
    SENP 14.2
    OUTP 14.9
    VG5  19.55
    OUTN 24.2
    SENN 24.9
    INN  28.97
}
set port_order {INP INN OUTP OUTN SENP SENN VCM VG5 VDD VSS}

# gate bottoms of the rows
set y_mf 1.75
set y_m5 3.5
set y_a1 7.4
set y_a2 9.9
set y_t4 13.6
set y_t3 15.2
set y_t2 16.7
set y_t1 18.3
set y_cm 21.45
set y_p 23.8

# channel track centres
set y_sn1 4.45
set y_sp1 4.95
set y_outp_n 5.45
set y_sp 5.95
set y_sn 6.45
set y_outn_n 6.95
set y_inp 9.15
set y_inn 10.5
set y_inn_gate 8.3
set y_a_low 12.35
set y_fp2 12.85
set y_tn_jog 18.0
set y_tp_jog 19.6
set y_senn 20.2
set y_vcm 20.7
set y_c5 22.9
set y_outn_p 26.25
set y_xn 26.75
set y_xp 27.25
set y_outp_p 28.6

# supply straps
set trunk_left 0.6
set trunk_right 43.4
set nwell_bottom 23.0
set rail_via_y 0.85
set vdd_via_y 31.15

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

# via1 with its metal enclosures stretched along dir (h or v)
proc via1 {x y {dir v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$dir eq "v"} {
        set dx 0.13
        set dy 0.16
    } else {
        set dx 0.16
        set dy 0.13
    }
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

# join a metal1 wire to the metal4 pin above it and note the height
proc pin_via {pin y {dir v}} {
    global pin_x pin_y
    set x $pin_x($pin)
    lappend pin_y($pin) $y
    via1 $x $y $dir
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.23}] [expr {$x + 0.18}] [expr {$y + 0.23}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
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

# ---------------------------------------------------------------------------

# make one generator cell per parameter set and find its first gate
array set made {}
proc device_cell {model params} {
    global made
    set key "$model $params"
    if {![info exists made($key)]} {
        set name [magic::gencell_makecell sky130::$model {*}$params]
        load $name -silent
        box values -100000 -100000 100000 100000
        select area [expr {[string match *pfet* $model] ? "pmos" : "nmos"}]
        set made($key) [list $name [select bbox]]
        select clear
        load yarnel_ota -silent
    }
    return $made($key)
}

# Place a device with the lower left corner of its first gate at (x, y).
# Gate pads sit on top unless the options say botc 1, and polycov shortens
# them so that drain and source straps can pass.
array set dev {}
proc place {name model w l nf x y args} {
    global dev
    set opts [dict merge {topc 1 botc 0 polycov 100} $args]
    dict set opts viagate [dict get $opts polycov]
    set params [list w $w l $l nf $nf m 1 guard 0 {*}$opts]
    lassign [device_cell $model $params] cell gate
    lassign $gate gx gy
    box values 0 0 0 0
    getcell $cell child $gx $gy parent [grid $x] [grid $y]
    identify $name
    set top [dict get $opts topc]
    set gpc [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set pad_y [expr {$top ? $y + $w + $gpc : $y - $gpc}]
    set cut [expr {max(($l - 0.16) * [dict get $opts polycov] / 100.0, 0.17)}]
    set dev($name) [dict create x $x y $y w $w l $l nf $nf \
        pitch [expr {$l + 0.29}] pad_y $pad_y pad_hw [expr {$cut / 2.0 + 0.06}]]
}

proc dget {name key} {
    global dev
    return [dict get $dev($name) $key]
}

# find source or drain contact j, counted from the left
proc cx {name j} {
    return [expr {[dget $name x] - 0.145 + $j * [dget $name pitch]}]
}

# find the centre of gate i
proc gx {name i} {
    return [expr {[dget $name x] + $i * [dget $name pitch] + [dget $name l] / 2.0}]
}

proc ytop {name} {
    return [expr {[dget $name y] + [dget $name w]}]
}

# stretch the metal1 over contact j to height y
proc stripe {name j y} {
    set x [cx $name $j]
    rect metal1 [expr {$x - 0.115}] [dget $name y] [expr {$x + 0.115}] $y
    rect metal1 [expr {$x - 0.115}] [ytop $name] [expr {$x + 0.115}] $y
}

# stretch the local interconnect over contact j to height y
proc listripe {name j y} {
    set x [cx $name $j]
    rect locali [expr {$x - 0.085}] [dget $name y] [expr {$x + 0.085}] $y
    rect locali [expr {$x - 0.085}] [ytop $name] [expr {$x + 0.085}] $y
}

# metal1 tab from the pad of gate i to height y
proc padtab {name i y} {
    set x [gx $name $i]
    rect metal1 [expr {$x - 0.2}] [dget $name pad_y] [expr {$x + 0.2}] $y
}

# local interconnect tab from the gate contact of gate i to height y
proc pad_litab {name i y} {
    set x [gx $name $i]
    rect locali [expr {$x - 0.085}] [dget $name pad_y] [expr {$x + 0.085}] $y
}

# join the pads of gates i1 to i2
proc padjoin {name i1 i2} {
    set y [dget $name pad_y]
    set hw [dget $name pad_hw]
    rect metal1 [expr {[gx $name $i1] - $hw}] [expr {$y - 0.115}] [expr {[gx $name $i2] + $hw}] [expr {$y + 0.115}]
}

# tie the gate of a one-finger dummy to its contact j
proc dummy_gate {name j} {
    set x [cx $name $j]
    set y [dget $name pad_y]
    set edge [expr {$j == 0 ? [gx $name 0] - [dget $name pad_hw] + 0.1 : [gx $name 0] + [dget $name pad_hw] - 0.1}]
    set yd [expr {$y > [dget $name y] ? [ytop $name] - 0.1 : [dget $name y] + 0.1}]
    set far [expr {$j == 0 ? $x - 0.115 : $x + 0.115}]
    rect metal1 $far [expr {$y - 0.115}] $edge [expr {$y + 0.115}]
    rect metal1 [expr {$x - 0.115}] $yd [expr {$x + 0.115}] $y
}

# ---------------------------------------------------------------------------

# start from an empty cell
file mkdir build/layout
drc off
snap internal
cellname create yarnel_ota
load yarnel_ota -silent
property FIXED_BBOX "0 0 [grid $cell_width] [grid $cell_height]"
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# draw the supply rails
rect metal1 0 0 $cell_width $rail_width
rect metal1 0 [expr {$cell_height - $rail_width}] $cell_width $cell_height

# tap the substrate along the bottom and both sides
rect psubdiff 0 0.715 $cell_width 1.125
rect psubdiffcont 0.4 0.835 [expr {$cell_width - 0.4}] 1.005
rect locali 0.3 0.835 [expr {$cell_width - 0.3}] 1.005
foreach {x0 l1 l2} {0 0.12 0.3 43.59 43.7 43.88} {
    rect psubdiff $x0 1.125 [expr {$x0 + 0.41}] 22.4
    rect psubdiffcont [expr {$x0 + 0.12}] 1.3 [expr {$x0 + 0.29}] 22.2
    rect locali $l1 0.835 $l2 22.28
}
foreach {x0 xv} [list 0.205 $trunk_left 43.795 $trunk_right] {
    foreach y {3.0 7.0 12.0 20.0} {
        mcon $x0 $y
        hwire metal1 $y $x0 $xv
        via1 $xv $y
    }
}

# draw the well and its taps under the VDD rail
rect nwell 0 $nwell_bottom $cell_width $cell_height
rect nsubdiff 0.32 30.55 [expr {$cell_width - 0.32}] 30.96
rect nsubdiffcont 0.5 30.67 [expr {$cell_width - 0.5}] 30.84
rect locali 0.42 30.67 [expr {$cell_width - 0.42}] 30.84

# run VSS trunks up both sides
foreach x [list $trunk_left $trunk_right] {
    vwire metal2 $x $rail_via_y 22.9 0.4
    via1 $x $rail_via_y
    rect metal1 [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] $rail_via_y
}

# drop from metal2 onto the VSS rail
set rail_drops [list $trunk_left $trunk_right]
proc to_rail {x y} {
    global rail_via_y rail_drops
    lappend rail_drops $x
    via1 $x $y
    vwire metal2 $x $rail_via_y $y
    via1 $x $rail_via_y
    rect metal1 [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] $rail_via_y
}

# ---------------------------------------------------------------------------

# place the CMFF M5 copies, P strips at both ends and the N strip between

place mf_dl $nfet 0.6 1 1 1.915 $y_mf
place mf_p78 $nfet 0.6 4 2 4.095 $y_mf
place mf_n $nfet 0.6 4 4 13.565 $y_mf
place mf_p56 $nfet 0.6 4 2 31.615 $y_mf
place mf_dr $nfet 0.6 1 1 41.085 $y_mf

# tie the sources and dummies to the rail
foreach {name j} {mf_p78 0 mf_n 0 mf_dl 0 mf_dl 1 mf_dr 0 mf_dr 1} {
    stripe $name $j 0.3
}
dummy_gate mf_dl 0
dummy_gate mf_dr 1

# join FP6 under the N strip
listripe mf_p78 2 1.35
listripe mf_p56 0 1.35
hwire locali 1.35 [cx mf_p78 2] [cx mf_p56 0] 0.3

# run the VG5 bus over the pads
set y_vg5 [dget mf_n pad_y]
rect metal1 4.1 [expr {$y_vg5 - 0.115}] 39.9 [expr {$y_vg5 + 0.115}]
pin_via VG5 $y_vg5 h

# ---------------------------------------------------------------------------

# place the M5 pieces as PA NA NB PB, pads down on the VG5 bus

place m5_dl $nfet 0.6 2 1 10.35 $y_m5 topc 0 botc 1
place m5_pa $nfet 0.6 2 1 13.53 $y_m5 topc 0 botc 1
place m5_na $nfet 0.6 2 1 16.71 $y_m5 topc 0 botc 1
place m5_nb $nfet 0.6 2 1 25.29 $y_m5 topc 0 botc 1
place m5_pb $nfet 0.6 2 1 28.47 $y_m5 topc 0 botc 1
place m5_dr $nfet 0.6 2 1 31.65 $y_m5 topc 0 botc 1
foreach name {m5_pa m5_na m5_nb m5_pb} {
    padtab $name 0 [expr {$y_vg5 + 0.1}]
}

# drop the dummies to the rail
foreach {name j} {m5_dl 0 m5_dr 1} {
    dummy_gate $name $j
    stripe $name 0 [expr {$y_sn1 - 0.2}]
    stripe $name 1 [expr {$y_sn1 - 0.2}]
    hwire metal1 [expr {$y_sn1 - 0.2}] [cx $name 0] [cx $name 1] 0.23
    to_rail [cx $name $j] [expr {$y_m5 + 0.3}]
}

# join the two pieces of each side
# The second pieces face the other way, so each side has one piece of each
# orientation.
stripe m5_pa 0 $y_sp1
stripe m5_pb 0 $y_sp1
hwire metal1 $y_sp1 [cx m5_pa 0] [cx m5_pb 0]
stripe m5_na 1 $y_sn1
stripe m5_nb 1 $y_sn1
hwire metal1 $y_sn1 [cx m5_na 1] [cx m5_nb 1]

# drop the second pieces to the rail, PB through the right dummy
to_rail [cx m5_nb 0] [expr {$y_m5 + 0.3}]
stripe m5_pb 1 [expr {$y_sn1 - 0.2}]
hwire metal1 [expr {$y_sn1 - 0.2}] [cx m5_pb 1] [cx m5_dr 0] 0.23

# ---------------------------------------------------------------------------

# place the input pieces as PA NA NB PB

place a1_dl $nfet 1 1 1 12.35 $y_a1
place m1_pa $nfet 1 1 1 14.53 $y_a1
place m1_na $nfet 1 1 1 16.71 $y_a1
place m1_nb $nfet 1 1 1 26.29 $y_a1
place m1_pb $nfet 1 1 1 28.47 $y_a1
place a1_dr $nfet 1 1 1 30.65 $y_a1

# drop the dummies to the rail
foreach {name j} {a1_dl 0 a1_dr 1} {
    dummy_gate $name $j
    stripe $name 0 7.1
    stripe $name 1 7.1
    hwire metal1 7.1 [cx $name 0] [cx $name 1] 0.23
}
to_rail [cx a1_dl 0] [expr {$y_a1 + 0.5}]
to_rail [cx a1_dr 1] [expr {$y_a1 + 0.5}]

# nest the drain and source tracks, widest span lowest
foreach {net y pairs} [list \
        OUTP $y_outp_n {m1_pa 0 m1_pb 1} \
        SP $y_sp {m1_pa 1 m1_pb 0} \
        SN $y_sn {m1_na 0 m1_nb 1} \
        OUTN $y_outn_n {m1_na 1 m1_nb 0}] {
    foreach {name j} $pairs {
        stripe $name $j $y
    }
    hwire metal1 $y [cx [lindex $pairs 0] [lindex $pairs 1]] [cx [lindex $pairs 2] [lindex $pairs 3]]
}
pin_via OUTP $y_outp_n
pin_via OUTN $y_outn_n

# raise SP and SN from the M5 pieces to the input pieces right above
foreach {m5 j} {m5_pa 1 m5_na 0} {
    set x [cx $m5 $j]
    via1 $x [expr {$y_m5 + 0.3}]
    vwire metal2 $x [expr {$y_m5 + 0.3}] [expr {$y_a1 + 0.5}]
    via1 $x [expr {$y_a1 + 0.5}]
}

# ---------------------------------------------------------------------------

# place the CMFF M1 copies, P strips at both ends and the N strip between

place a2_dl $nfet 2 1 1 1.915 $y_a2 topc 0 botc 1
place mf_p12 $nfet 2 1 2 4.095 $y_a2 topc 0 botc 1
place mf_n14 $nfet 2 1 4 19.565 $y_a2 polycov 60
place mf_p34 $nfet 2 1 2 37.615 $y_a2 topc 0 botc 1
place a2_dr $nfet 2 1 1 41.085 $y_a2 topc 0 botc 1

# tie the dummies to the trunks
foreach {name j xt} [list a2_dl 0 $trunk_left a2_dr 1 $trunk_right] {
    dummy_gate $name $j
    stripe $name 0 12.1
    stripe $name 1 12.1
    hwire metal1 12.1 [cx $name 0] [cx $name 1] 0.23
    hwire metal1 11.0 [cx $name $j] $xt
    via1 $xt 11.0
}

# connect INP to the P copies and the N input pieces
set y_pad [dget mf_p12 pad_y]
foreach name {mf_p12 mf_p34} {
    padjoin $name 0 1
    padtab $name 0 $y_inp
    padtab $name 1 $y_inp
}
padtab m1_na 0 $y_inp
padtab m1_nb 0 $y_inp
hwire metal1 $y_inp [gx mf_p12 0] [gx mf_p34 1]
pin_via INP $y_inp

# connect INN to the N copies and the P input pieces on metal2
# The N copies take their pads on top and INN runs on metal2 above the INP
# track, so that no INN wire lies within 1 um of INP. The P input pieces
# reach it through short drops that cross the track.
padjoin mf_n14 0 3
set x_inn_drop [gx mf_n14 2]
via1 $x_inn_drop [dget mf_n14 pad_y]
vwire metal2 $x_inn_drop $y_inn [dget mf_n14 pad_y]
hwire metal2 $y_inn [gx m1_pa 0] $pin_x(INN)
pin_via INN $y_inn
foreach name {m1_pa m1_pb} {
    set x [gx $name 0]
    rect metal1 [expr {$x - 0.2}] $y_inn_gate [expr {$x + 0.2}] [dget $name pad_y]
}
via1 [gx m1_pa 0] $y_inn_gate
vwire metal2 [gx m1_pa 0] $y_inn_gate $y_inn
pin_via INN $y_inn_gate

# join A from both strips
stripe mf_p12 0 $y_a_low
stripe mf_n14 0 $y_a_low
hwire metal1 $y_a_low [cx mf_p12 0] [cx mf_n14 0]

# join FP2, hopping over the A track
stripe mf_p34 0 $y_fp2
via1 [cx mf_p12 2] [expr {$y_a2 + 1.5}]
vwire metal2 [cx mf_p12 2] [expr {$y_a2 + 1.5}] $y_fp2
via1 [cx mf_p12 2] $y_fp2
hwire metal1 $y_fp2 [cx mf_p12 2] [cx mf_p34 0]

# drop FN and FP to the M5 copies
stripe mf_n14 4 $y_a_low
hwire metal1 $y_a_low [cx mf_n14 4] [cx mf_n 4]
via1 [cx mf_n 4] $y_a_low
vwire metal2 [cx mf_n 4] [expr {$y_mf + 0.3}] $y_a_low
via1 [cx mf_n 4] [expr {$y_mf + 0.3}]
via1 [cx mf_p34 2] [expr {$y_a2 + 1.0}]
vwire metal2 [cx mf_p34 2] [expr {$y_mf + 0.3}] [expr {$y_a2 + 1.0}]
via1 [cx mf_p56 2] [expr {$y_mf + 0.3}]

# ---------------------------------------------------------------------------

# place the tails as rows P12, N12, N34 and P34 from the top
foreach {row y} [list t4 $y_t4 t3 $y_t3 t2 $y_t2 t1 $y_t1] {
    place ${row}_dl $nfet 0.6 2 1 3.675 $y
    place $row $nfet 0.6 15 2 6.855 $y polycov 80
    place ${row}_dr $nfet 0.6 2 1 38.325 $y
    set yp [dget $row pad_y]
    padjoin $row 0 1
    pin_via VG5 $yp h

    # tie the dummies to the trunks through their pads
    foreach {name j xt} [list ${row}_dl 0 $trunk_left ${row}_dr 1 $trunk_right] {
        dummy_gate $name 0
        dummy_gate $name 1
        hwire metal1 $yp [cx $name $j] $xt 0.23
        via1 $xt $yp
    }
}

# tie the P34 and N34 sources to the left dummy
stripe t3 0 $y_t4
stripe t4 0 [expr {$y_t4 - 0.3}]
stripe t4_dl 1 [expr {$y_t4 - 0.3}]
hwire metal1 [expr {$y_t4 - 0.3}] [cx t4_dl 1] [cx t4 0] 0.23

# join TN2 at the right end, and TP2 over it on metal2
stripe t2 2 $y_t3
foreach row {t1 t4} {
    via1 [cx $row 2] [expr {[dget $row y] + 0.3}]
}
vwire metal2 [cx t1 2] [expr {$y_t4 + 0.3}] [expr {$y_t1 + 0.3}]

# bring TN and TP up to their jogs
stripe t2 0 $y_tn_jog
stripe t1 0 $y_tp_jog

# ---------------------------------------------------------------------------

# place the CMFB pieces as SP RP RN SN SN RN RP SP, pads down

place cm_dl $nfet 1 1 1 2.29 $y_cm topc 0 botc 1
place cm $nfet 1 1 8 4.47 $y_cm topc 0 botc 1
place cm_dr $nfet 1 1 1 15.68 $y_cm topc 0 botc 1

# drop TP from contacts 1 and 7 and TN from 3 and 5 to the tails
hwire metal1 $y_tn_jog [cx t2 0] [cx cm 5]
hwire metal1 $y_tp_jog [cx cm 1] [cx cm 7]
foreach {j y} [list 1 $y_tp_jog 7 $y_tp_jog 3 $y_tn_jog 5 $y_tn_jog] {
    set x [cx cm $j]
    via1 $x [expr {$y_cm + 0.5}]
    vwire metal2 $x $y [expr {$y_cm + 0.5}]
    via1 $x $y
}

# connect VCM to the gate pairs 1-2 and 5-6
padjoin cm 1 2
padjoin cm 5 6
padtab cm 1 $y_vcm
padtab cm 6 $y_vcm
hwire metal1 $y_vcm [gx cm 1] [gx cm 6]
pin_via VCM $y_vcm

# connect SENN to the middle pair through a metal2 hop
padjoin cm 3 4
set x [cx cm 4]
via1 $x [dget cm pad_y] h
vwire metal2 $x $y_senn [dget cm pad_y]
via1 $x $y_senn
hwire metal1 $y_senn $x $pin_x(SENN)
pin_via SENN $y_senn

# connect SENP to the end gates on local interconnect
pad_litab cm 0 $y_tp_jog
pad_litab cm 7 $y_tp_jog
hwire locali $y_tp_jog [gx cm 0] $pin_x(SENP) 0.17
mcon $pin_x(SENP) $y_tp_jog
pin_via SENP $y_tp_jog

# tie the dummies to the left trunk and the cascode gate VSS
dummy_gate cm_dl 0
stripe cm_dl 0 $y_c5
stripe cm_dl 1 $y_c5
hwire metal1 $y_c5 $trunk_left [cx cm_dl 1] 0.23
via1 $trunk_left $y_c5
dummy_gate cm_dr 1
listripe cm_dr 0 $y_c5
listripe cm_dr 1 $y_c5

# lead B up on local interconnect and A on metal1
foreach j {0 4 8} {
    listripe cm $j $y_c5
}
hwire locali $y_c5 [cx cm 0] [cx cm 8] 0.17
foreach j {2 6} {
    stripe cm $j $y_c5
}

# ---------------------------------------------------------------------------

# place MB and MPU, the loads and cascodes, and MD, pads down

set pads_down {topc 0 botc 1}
place p_d1 $pfet 2 2 1 2.29 $y_p {*}$pads_down
place p_bu $pfet 2 2 2 5.47 $y_p {*}$pads_down polycov 50
place p_d2 $pfet 2 2 1 10.94 $y_p {*}$pads_down
place p_l $pfet 2 2 8 14.12 $y_p {*}$pads_down
place p_d3 $pfet 2 2 1 33.33 $y_p {*}$pads_down
place p_md $pfet 2 2 1 36.51 $y_p {*}$pads_down polycov 50
place p_d4 $pfet 2 2 1 39.69 $y_p {*}$pads_down

# join A over the CMFB, the load gates, MD and MPU, and raise it from the CMFF
hwire metal1 $y_c5 [cx cm 2] [gx p_md 0]
foreach {name i} {p_l 1 p_l 2 p_l 5 p_l 6 p_md 0} {
    padtab $name $i $y_c5
}
stripe p_bu 2 $y_c5
stripe p_md 0 $y_c5
set x_a 16.8
via1 $x_a $y_a_low
vwire metal2 $x_a $y_a_low $y_c5
via1 $x_a $y_c5

# join B at the MB drain and the MB and MPU gates
stripe p_bu 0 $y_c5
mcon [cx p_bu 0] $y_c5
pad_litab p_bu 0 $y_c5
pad_litab p_bu 1 $y_c5

# tie the cascode gates and the right CMFB dummy to the right trunk
foreach i {0 3 4 7} {
    pad_litab p_l $i $y_c5
}
hwire locali $y_c5 15.05 43.0 0.17
mcon 42.9 $y_c5
hwire metal1 $y_c5 42.9 $trunk_right
via1 $trunk_right $y_c5

# lead the drains up to OUTN, XN, XP and OUTP
stripe p_l 4 $y_outn_p
hwire metal1 $y_outn_p $pin_x(OUTN) [cx p_l 4]
pin_via OUTN $y_outn_p
foreach {y j1 j2} [list $y_xn 3 5 $y_xp 1 7 $y_outp_p 0 8] {
    stripe p_l $j1 $y
    stripe p_l $j2 $y
    hwire metal1 $y [cx p_l $j1] [cx p_l $j2]
}
pin_via OUTP $y_outp_p

# tie the sources and dummies to the VDD rail
foreach j {2 6} {
    set x [cx p_l $j]
    via1 $x [expr {$y_p + 1.0}]
    vwire metal2 $x [expr {$y_p + 1.0}] $vdd_via_y
    via1 $x $vdd_via_y
    rect metal1 [expr {$x - 0.13}] $vdd_via_y [expr {$x + 0.13}] 31.7
}
foreach {name j} {p_bu 1 p_md 1 p_d1 0 p_d1 1 p_d2 0 p_d2 1 p_d3 0 p_d3 1 p_d4 0 p_d4 1} {
    stripe $name $j 31.7
}
foreach {name j} {p_d1 0 p_d2 0 p_d3 1 p_d4 1} {
    dummy_gate $name $j
}

# tap the substrate beside the CMFB pairs
# The tails and the right CMFB dummy are otherwise over 15 um from a tap.
rect psubdiff 18.0 21.55 42.0 21.96
rect psubdiffcont 18.2 21.67 41.8 21.84
rect locali 18.1 21.67 41.9 21.84
foreach x {19.0 26.0 33.0 40.0} {
    rect locali [expr {$x - 0.085}] 21.84 [expr {$x + 0.085}] $y_c5
}

# contact the rail taps clear of the straps that land there
proc clear_of {x drops} {
    foreach d $drops {
        if {abs($x - $d) < 0.5} {return 0}
    }
    return 1
}
foreach {name j} {mf_p78 0 mf_n 0 mf_dl 0 mf_dl 1 mf_dr 0 mf_dr 1} {
    lappend rail_drops [cx $name $j]
}
for {set x 1.0} {$x < $cell_width} {set x [expr {$x + 2.0}]} {
    if {[clear_of $x $rail_drops]} {
        mcon $x 0.92
        rect metal1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] 0.92
    }
}
set vdd_drops [list [cx p_l 2] [cx p_l 6]]
foreach {name j} {p_bu 1 p_md 1 p_d1 0 p_d1 1 p_d2 0 p_d2 1 p_d3 0 p_d3 1 p_d4 0 p_d4 1} {
    lappend vdd_drops [cx $name $j]
}
for {set x 1.0} {$x < $cell_width} {set x [expr {$x + 2.0}]} {
    if {[clear_of $x $vdd_drops]} {
        mcon $x 30.755
        rect metal1 [expr {$x - 0.115}] 30.755 [expr {$x + 0.115}] 31.6
    }
}

# ---------------------------------------------------------------------------

# flatten the generated devices into the cell
select top cell
flatten -nolabels yarnel_ota_flat
load yarnel_ota_flat -silent
cellname delete yarnel_ota
cellname rename yarnel_ota_flat yarnel_ota
load yarnel_ota -silent
property FIXED_BBOX "0 0 [grid $cell_width] [grid $cell_height]"

# draw each pin over the heights where it is joined and label the ports
# The core runs the metal4 trunks between units, so a pin needs to cover
# no more than its own vias.
set index 1
foreach pin $port_order {
    if {$pin eq "VSS"} {
        port_label VSS metal1 0 0 $cell_width $rail_width $index
    } elseif {$pin eq "VDD"} {
        port_label VDD metal1 0 [expr {$cell_height - $rail_width}] $cell_width $cell_height $index
    } else {
        set x1 [expr {$pin_x($pin) - $pin_width / 2}]
        set x2 [expr {$pin_x($pin) + $pin_width / 2}]
        set y1 [expr {[tcl::mathfunc::min {*}$pin_y($pin)] - 0.4}]
        set y2 [expr {[tcl::mathfunc::max {*}$pin_y($pin)] + 0.4}]
        rect metal4 $x1 $y1 $x2 $y2
        port_label $pin metal4 $x1 $y1 $x2 $y2 $index
    }
    incr index
}

# write the GDS first, because save renames the cell after its path
gds write build/layout/yarnel_ota.gds
save build/layout/yarnel_ota.mag
quit -noprompt
