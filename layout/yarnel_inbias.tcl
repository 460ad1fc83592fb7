# yarnel_inbias layout

set port_order {INP INN VCMI VCM VG5 VDD VSS}

# timer, driver and start-up sizes (W, L), as in the schematic
set sizes {
    MTS {4 4}     MTN {0.42 8}  MTP {0.42 8}  MTL {0.42 4}
    MBN {0.5 20}  MBP {0.42 4}  MDN {0.5 20}  MDP {0.42 4}
    MSU {0.5 20}  MFH {0.5 20}
}
proc size {name} {
    global sizes
    return [dict get $sizes $name]
}

# mirror pairs of fingers, one row of each pattern
# Each pair is two gates of W 12 L 8 about a shared drain, and every device
# has two pairs in each row placed mirror-wise, so MPV1 (A), MPV2 (B) and
# MPV3 (C) share the array centre. Fingers of 12 um keep every pdiff within
# 15 um of the tap below its row (LU.3).
set mirror_patterns {{A B C C B A} {B C A A C B} {C A B B A C}}
set mirror_drains {A PV B VF C FX}

# device rows, top to bottom
# Each row lists its devices as name, model, W, L, fingers, gate nets and
# contact nets, placed left to right. "-" marks a contact left open, and "="
# a gate tied over the device to the contact on its left. An "at" line moves
# the next device to the given x, and a "tap" line starts a new tap and well
# segment for the net it names. Gates rise to the channel above the row,
# sources and drains drop to the channel below it. The pin switches start at
# x = 125, so that the resistors above them clear the follower row.
proc mirror_row {pattern} {
    global mirror_drains
    set list {DL plvt 12 8 1 {=} {VDD VDD}}
    set index 0
    foreach key $pattern {
        set drain [dict get $mirror_drains $key]
        lappend list P$key$index plvt 12 8 2 {PV PV} [list VDD $drain VDD]
        incr index
    }
    lappend list DR plvt 12 8 1 {=} {VDD VDD}
    return $list
}
set rows [list \
    mirror1 p [mirror_row [lindex $mirror_patterns 0]] \
    mirror2 p [mirror_row [lindex $mirror_patterns 1]] \
    mirror3 p [mirror_row [lindex $mirror_patterns 2]] \
    start p [list \
        MSU  pfet {*}[size MSU] 1 {VF} {VDD VF} \
        MFH  pfet {*}[size MFH] 1 {VF} {VDD FX} \
        MTI  plvt 1.25 20 1 {PV} {VDD TM} \
        MTL  pfet {*}[size MTL] 1 {RUN} {RS TM}] \
    follower n {
        DFL  nlvt 12.8 4 1 {=} {VSS VSS}
        MCC  nlvt 12.8 4 5 {VF VF VF VF VF} {DC PV DC PV DC PV}
        MFR  nlvt 12.8 4 5 {VF VF VF VF VF} {VF SZ VF SZ VF SZ}
        MF   nlvt 12.8 4 5 {VF VF VF VF VF} {FX VCMI FX VCMI FX VCMI}
        DFR  nlvt 12.8 4 1 {=} {VSS VSS}
        R1C  nfet 1 1 2 {VCM VCM} {DC SC DC}
        R5C  nfet 0.6 2 2 {VG5 VG5} {SC - VSS}
        R1Z  nfet 1 1 2 {SZ SZ} {SZ SZS SZ}
        R5Z  nfet 0.6 2 2 {VG5 VG5} {SZS - VSS}
        R1K  nfet 1 1 4 {SZ SZ SZ SZ} {VCMI SK VCMI SK VCMI}
        R5K0 nfet 0.6 2 2 {VG5 VG5} {SK - VSS}
        R5K1 nfet 0.6 2 2 {VG5 VG5} {SK - VSS}
    } \
    timer n [list \
        MTN  nfet {*}[size MTN] 1 {TM} {RUN VSS} \
        MBN  nfet {*}[size MBN] 1 {RUN} {BOOSTB VSS} \
        MDN  nfet {*}[size MDN] 1 {BOOSTB} {BOOST VSS} \
        -    tap VDD 0 0 {} {} \
        MTP  pfet {*}[size MTP] 1 {TM} {RUN RS} \
        MBP  pfet {*}[size MBP] 1 {RUN} {BOOSTB RS} \
        MDP  pfet {*}[size MDP] 1 {BOOSTB} {BOOST RS}] \
    switch n [list \
        MTC  nfet 10 10 4 {TM TM TM TM} {VSS VSS VSS VSS VSS} \
        -    tap VDD 0 0 {} {} \
        MFS  plvt 10 1 16 [lrepeat 16 FX] [concat {*}[lrepeat 8 {VDD VCMI}] VDD] \
        MTS  plvt {*}[size MTS] 1 {PV} {VDD RS} \
        -     at 125.0 0 0 {} {} \
        -     tap VDD 0 0 {} {} \
        MSPP0 pfet 10 0.15 1 {BOOSTB} {VCMI INP} \
        MSPP1 pfet 10 0.15 1 {BOOSTB} {INP VCMI} \
        -     tap VSS 0 0 {} {} \
        MSPN0 nlvt 10 0.15 1 {BOOST} {VCMI INP} \
        MSPN1 nlvt 10 0.15 1 {BOOST} {INP VCMI} \
        MSNN0 nlvt 10 0.15 1 {BOOST} {VCMI INN} \
        MSNN1 nlvt 10 0.15 1 {BOOST} {INN VCMI} \
        -     tap VDD 0 0 {} {} \
        MSNP0 pfet 10 0.15 1 {BOOSTB} {VCMI INN} \
        MSNP1 pfet 10 0.15 1 {BOOSTB} {INN VCMI}]]

# metal2 tracks of each channel, from its row outward
set channels {
    mirror1.gates {{PV}}
    mirror1.contacts {{VDD} {PV} {VF} {FX}}
    mirror2.gates {{PV}}
    mirror2.contacts {{VDD} {PV} {VF} {FX}}
    mirror3.gates {{PV}}
    mirror3.contacts {{VDD} {PV} {VF} {FX}}
    start.gates {{VF} {PV} {RUN}}
    start.contacts {{VDD RS} {VF} {FX} {TM}}
    follower.gates {{VF} {VCM} {SZ} {VG5}}
    follower.contacts {{VSS} {DC SZS} {PV SK} {SZ} {VF SC} {VCMI} {FX}}
    timer.gates {{TM} {RUN} {BOOSTB}}
    timer.contacts {{VSS RS} {VDD} {RUN} {BOOSTB} {BOOST}}
    switch.gates {{TM} {FX} {PV} {BOOSTB} {BOOST}}
    switch.contacts {{VSS} {VDD} {RS} {VCMI} {INP} {INN}}
}

# metal3 trunks, each through every bus of its net, ports on to the lower edge
# RS has no port, so its trunk stands beside MTS and its buses stay short enough
# to share a track with VDD or VSS.
set trunks {
    VDD 0.6   VSS 1.4   PV 2.2    VF 3.0     FX 3.8     VCMI 4.6   VCM 5.4
    VG5 6.2   SZ 7.0    TM 7.8    RUN 8.6    BOOSTB 9.4  BOOST 10.2
    INP 11.0  INN 11.8  RS 80.0
}
set bus_width 0.4
set bus_pitch 0.54
set trunk_width 0.4
set row_lift -0.05

# pin resistors, left to right, with a dummy at each end
# Each resistor is two segments of half its length, INP (A) outside and INN
# (B) inside, so both have their centroid on the middle of the row. The row
# stands above the pin switches on their axis, right of the timer and
# follower rows.
set resistor_pattern {D A B B A D}
set resistor_l 17.5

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

proc hwire {layer y x1 x2 {width 0.23}} {
    set h [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.23}} {
    set h [expr {$width / 2.0}]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square via1 $x $y 0.13
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
}

proc via2 {x y} {
    square via2 $x $y 0.14
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
}

proc mcon {x y} {
    square mcon $x $y 0.085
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
        box values -1000000 -1000000 1000000 1000000
        set type [dict get {sky130_fd_pr__nfet_01v8 nmos sky130_fd_pr__nfet_01v8_lvt nmoslvt
            sky130_fd_pr__pfet_01v8 pmos sky130_fd_pr__pfet_01v8_lvt pmoslvt} $model]
        select area $type
        set made($key) [list $name [select bbox]]
        select clear
        load yarnel_inbias -silent
    }
    return $made($key)
}

# Place a device with the lower left corner of its first gate at (x, y),
# gate pads on top.
array set dev {}
proc place {name model w l nf x y} {
    global dev
    set params [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
    lassign [device_cell $model $params] cell gate
    lassign $gate gx gy
    box values 0 0 0 0
    getcell $cell child $gx $gy parent [grid $x] [grid $y]
    identify $name
    set gpc [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set dev($name) [dict create x $x y $y w $w l $l nf $nf \
        pitch [expr {$l + 0.29}] pad_y [expr {$y + $w + $gpc}]]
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

# ---------------------------------------------------------------------------

# start from an empty cell
file mkdir build/layout
foreach old [glob -nocomplain build/layout/yarnel_inbias.gds build/layout/yarnel_inbias.mag] {
    file delete $old
}
drc off
snap internal
cellname create yarnel_inbias
load yarnel_inbias -silent
set models [dict create nfet sky130_fd_pr__nfet_01v8 nlvt sky130_fd_pr__nfet_01v8_lvt \
    pfet sky130_fd_pr__pfet_01v8 plvt sky130_fd_pr__pfet_01v8_lvt]

# ---------------------------------------------------------------------------

# set the x of every device and the tap and well segments of each row
set device_gap 1.2
set row_start 14.0
set well_gap 3.0
foreach {row type list} $rows {
    set x $row_start
    set well($row) [list [list [expr {$type eq "p" ? "VDD" : "VSS"}] [expr {$x - 1.6}]]]
    foreach {name model w l nf gates contacts} $list {
        if {$model eq "at"} {
            set x $w
            continue
        }
        if {$model eq "tap"} {
            lset well($row) end end+1 [expr {$x - $device_gap + 0.6}]
            set x [expr {$x + $well_gap}]
            lappend well($row) [list $w [expr {$x - 1.6}]]
            continue
        }
        dict set spec $row.$name [dict create row $row model [dict get $models $model] \
            w $w l $l nf $nf gates $gates contacts $contacts x $x]
        lappend row_devices($row) $row.$name
        set x [expr {$x + $nf * ($l + 0.29) + $device_gap}]
    }
    lset well($row) end end+1 [expr {$x - $device_gap + 0.6}]
    set row_end($row) $x
    lappend row_list $row
    puts [format "row %-8s ends at x = %.2f um" $row $x]
}

# stack the rows and their channels from the bottom up
proc row_height {row} {
    global row_devices spec
    set top 0
    foreach name $row_devices($row) {
        set d [dict get $spec $name]
        set gpc [expr {[string match *pfet* [dict get $d model]] ? 0.32 : 0.275}]
        set top [expr {max($top, [dict get $d w] + $gpc + 0.2)}]
    }
    return $top
}
proc stack_channel {channel base direction} {
    global channels bus_y bus_pitch
    set tracks [dict get $channels $channel]
    set count [llength $tracks]
    for {set t 0} {$t < $count} {incr t} {
        set index [expr {$direction > 0 ? $t : $count - 1 - $t}]
        foreach net [lindex $tracks $t] {
            set bus_y($channel,$net) [expr {$base + 0.15 + $index * $bus_pitch}]
        }
    }
    return [expr {$base + $count * $bus_pitch}]
}
set y 0.1
foreach row [lreverse $row_list] {
    set y [stack_channel $row.contacts $y -1]
    set row_y($row) [expr {$y + $row_lift}]
    set y [expr {$row_y($row) + [row_height $row] + 0.1}]
    set y [stack_channel $row.gates $y 1]
}

# ---------------------------------------------------------------------------

# place the row devices
foreach name [dict keys $spec] {
    set d [dict get $spec $name]
    place $name [dict get $d model] [dict get $d w] [dict get $d l] [dict get $d nf] \
        [dict get $d x] $row_y([dict get $d row])
}

# draw the taps and wells of each row
foreach row $row_list {
    set y $row_y($row)
    set top [expr {$y + [row_height $row] + 0.1}]
    foreach segment $well($row) {
        lassign $segment net x1 x2
        set diff [expr {$net eq "VSS" ? "psubdiff" : "nsubdiff"}]
        rect $diff $x1 [expr {$y - 0.8}] $x2 [expr {$y - 0.39}]
        rect ${diff}cont [expr {$x1 + 0.12}] [expr {$y - 0.68}] [expr {$x2 - 0.12}] [expr {$y - 0.51}]
        rect locali $x1 [expr {$y - 0.68}] $x2 [expr {$y - 0.51}]
        mcon [expr {$x1 + 0.5}] [expr {$y - 0.595}]
        if {$net eq "VDD"} {
            rect nwell [expr {$x1 - 0.2}] [expr {$y - 1.0}] [expr {$x2 + 0.2}] $top
        }
    }
}

# raise the gates, drop the contacts and taps, each to its bus
proc riser {channel net x y} {
    global bus_y points
    set bus $bus_y($channel,$net)
    vwire metal1 $x $y $bus
    via1 $x $bus
    lappend points($channel,$net) $x
}
foreach name [dict keys $spec] {
    set d [dict get $spec $name]
    set row [dict get $d row]
    set i 0
    foreach net [dict get $d gates] {
        if {$net eq "="} {
            hwire metal1 [dget $name pad_y] [cx $name $i] [gx $name $i]
            vwire metal1 [cx $name $i] [expr {[dget $name y] + [dget $name w] / 2.0}] [dget $name pad_y]
        } else {
            riser $row.gates $net [gx $name $i] [dget $name pad_y]
        }
        incr i
    }
    set j 0
    foreach net [dict get $d contacts] {
        if {$net ne "-"} {
            riser $row.contacts $net [cx $name $j] [expr {[dget $name y] + [dget $name w] / 2.0}]
        }
        incr j
    }
}
foreach row $row_list {
    foreach segment $well($row) {
        lassign $segment net x1 x2
        riser $row.contacts $net [expr {$x1 + 0.5}] [expr {$row_y($row) - 0.595}]
    }
}

# land a metal3 drop on its bus
proc drop {channel net x} {
    global bus_y points
    via2 $x $bus_y($channel,$net)
    lappend points($channel,$net) $x
}

# ---------------------------------------------------------------------------

# draw the pin resistors as one row of equal segments over the switch axis
set resistor_count [llength $resistor_pattern]
set resistor_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l $resistor_l nx $resistor_count guard 0 full_metal 1]
load $resistor_cell -silent
box values -1000000 -1000000 1000000 1000000
select area xhrpoly
lassign [lmap v [select bbox] {expr {$v * 0.005}}] body_x1 body_y1 body_x2 body_y2
select area xpc
lassign [lmap v [select bbox] {expr {$v * 0.005}}] head_x1 head_y1 head_x2 head_y2
select clear
load yarnel_inbias -silent
set resistor_pitch [expr {($body_x2 - $body_x1 - 0.35) / ($resistor_count - 1)}]
set axis [expr {([cx switch.MSPN0 0] + [cx switch.MSNN1 1]) / 2.0}]
set resistor_x0 [expr {$axis - ($resistor_count - 1) * $resistor_pitch / 2.0}]
proc resistor_x {i} {
    global resistor_x0 resistor_pitch
    return [expr {$resistor_x0 + $i * $resistor_pitch}]
}
set resistor_bottom [expr {[tcl::mathfunc::max {*}[lmap key [array names bus_y switch.gates,*] {
    set bus_y($key)}]] + 0.6}]
set resistor_shift_x [expr {[resistor_x 0] - ($body_x1 + 0.175)}]
set resistor_shift_y [expr {$resistor_bottom - $head_y1}]
set resistor_left [expr {[resistor_x 0] - 1.0}]
foreach row {timer follower start} {
    if {$row_end($row) - $device_gap + 1.0 > $resistor_left} {
        puts "error: row $row runs into the pin resistors"
        quit -noprompt
    }
}
box values 0 0 0 0
getcell $resistor_cell child 0 0 parent [grid $resistor_shift_x] [grid $resistor_shift_y]
identify resistors
set head_top [expr {$resistor_shift_y + ($head_y2 + $body_y2) / 2.0}]
set head_bottom [expr {$resistor_shift_y + ($head_y1 + $body_y1) / 2.0}]
puts [format "resistors: pitch %.3f um, heads at %.3f and %.3f um" $resistor_pitch $head_bottom $head_top]

# join the inner pair below on metal1 and the outer pair below on metal2
set inner [lsearch -all $resistor_pattern B]
set outer [lsearch -all $resistor_pattern A]
hwire metal1 $head_bottom [resistor_x [lindex $inner 0]] [resistor_x [lindex $inner 1]] 0.3
hwire metal2 $head_bottom [resistor_x [lindex $outer 0]] [resistor_x [lindex $outer 1]] 0.3
foreach i $outer {
    via1 [resistor_x $i] $head_bottom
}

# short the dummies end to end
foreach i [lsearch -all $resistor_pattern D] {
    vwire metal1 [resistor_x $i] $head_bottom $head_top 0.3
}

# take the top ends up to their buses
set resistor_drops [list VSS 0 INP 1 INN 2 VCMI 3 VCMI 4 VSS 5]
foreach {net i} $resistor_drops {
    set x [resistor_x $i]
    vwire metal3 $x $bus_y(switch.contacts,$net) $head_top $trunk_width
    via1 $x $head_top
    via2 $x $head_top
    drop switch.contacts $net $x
}

# ---------------------------------------------------------------------------

# run each trunk through the buses of its net
foreach {net x} $trunks {
    set ys [expr {[lsearch $port_order $net] >= 0 ? {0.2 1.0} : {}}]
    foreach key [array names bus_y *,$net] {
        lassign [split $key ,] channel
        drop $channel $net $x
        lappend ys $bus_y($key)
    }
    vwire metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $trunk_width
}

# draw the buses, checking that the nets of a track keep apart
foreach key [array names bus_y] {
    if {![info exists points($key)] || [llength $points($key)] < 2} {
        puts "error: bus $key has fewer than two points"
        quit -noprompt
    }
    set x1 [expr {[tcl::mathfunc::min {*}$points($key)] - 0.35}]
    set x2 [expr {[tcl::mathfunc::max {*}$points($key)] + 0.35}]
    hwire metal2 $bus_y($key) $x1 $x2 $bus_width
    lassign [split $key ,] channel net
    lappend spans($channel,$bus_y($key)) [list $x1 $x2 $net]
}
foreach track [array names spans] {
    set end -1e9
    foreach span [lsort -real -index 0 $spans($track)] {
        lassign $span x1 x2 net
        if {$x1 < $end + $bus_width + 0.2} {
            puts "error: $net runs into $last on track $track"
            quit -noprompt
        }
        lassign [list $x2 $net] end last
    }
}

# ---------------------------------------------------------------------------

# flatten the generated devices into the cell
select top cell
flatten -nolabels yarnel_inbias_flat
load yarnel_inbias_flat -silent
cellname delete yarnel_inbias
cellname rename yarnel_inbias_flat yarnel_inbias
load yarnel_inbias -silent
select top cell
lassign [lmap v [select bbox] {expr {$v * 0.005}}] cell_x1 cell_y1 cell_x2 cell_y2
puts [format "area: %.2f x %.2f um, %.0f um2" [expr {$cell_x2 - $cell_x1}] [expr {$cell_y2 - $cell_y1}] \
    [expr {($cell_x2 - $cell_x1) * ($cell_y2 - $cell_y1)}]]

# label each port at the lower end of its trunk
set index 1
foreach pin $port_order {
    set x [dict get $trunks $pin]
    set half [expr {$trunk_width / 2.0}]
    port_label $pin metal3 [expr {$x - $half}] 0 [expr {$x + $half}] 0.8 $index
    incr index
}

# write the GDS first, because save renames the cell after its path
gds write build/layout/yarnel_inbias.gds
save build/layout/yarnel_inbias.mag
quit -noprompt
