# yarnel_bias layout

set port_order {F0_5 F0_4 F0_3 F0_2 F0_1 F0_0 VCM VG5 VG5R IQ VBB VDD VSS}

# f0 DAC array: three column devices of two unit stacks a row
# Each row of a column device holds a left and a right unit, each two gates
# of W 0.5 L 20 with the drain at the outer contact and VDD in the middle.
# Rows 0 and 40 are dummies, and the units sit in rows 1 to 39. The array
# is drawn as two halves (rows 0 to 19 and 20 to 40), each with one more
# dummy row against the tap row between them.
set dac_rows 41
set dac_columns 3
set unit_w 0.5
set unit_l 20
set row_pitch 1.14
set column_gap 1.6
set track_pitch 1.2

# drain buses in the gap above row k of the array, and the x of the drop
# from each bus to its switch, clear of the drain tracks and bit trunks
set dac_buses {UF_D 0 U5_D 1 U4_D 2 U3_D 3 U2_D 4 U1_D 5 U0_D 6}
set dac_drops {UF_D 173.465 U5_D 181.0 U4_D 199.0 U3_D 204.5 U2_D 224.0 U1_D 228.8 U0_D 244.4}

# unit drains by row from the bottom (rows 1 to 39), units left to right
# D marks a diode unit, F a fixed unit and a digit a unit of that bit. Row r
# is the mirror image of row 40 - r, so every bit has its centroid on the
# array centre, and the LSB and one diode unit sit beside the centre.
set dac_nets {D PD F UF_D 5 U5_D 4 U4_D 3 U3_D 2 U2_D 1 U1_D 0 U0_D}
set dac_units {D 77 F 94 5 32 4 16 3 8 2 4 1 2 0 1}
set pattern {
    {F D 5 F D F}
    {F D 5 F D 4}
    {3 F D F D 5}
    {F D 4 F D F}
    {5 F D 2 F D}
    {F D F 5 D F}
    {4 D F 5 F D}
    {D 5 F D F 3}
    {F 4 D F F D}
    {D 1 F D F 5}
    {F 5 D F 4 F}
    {D F 5 D F D}
    {F 3 D F 5 F}
    {5 F D F 4 D}
    {D F D F 2 D}
    {F 4 D F 5 F}
    {D F 5 D F 3}
    {F 5 D F F D}
    {D 4 F D F 5}
    {F D 0 D D F}
    {5 F D F 4 D}
    {D F F D 5 F}
    {3 F D 5 F D}
    {F 5 F D 4 F}
    {D 2 F D F D}
    {D 4 F D F 5}
    {F 5 F D 3 F}
    {D F D 5 F D}
    {F 4 F D 5 F}
    {5 F D F 1 D}
    {D F F D 4 F}
    {3 F D F 5 D}
    {D F 5 F D 4}
    {F D 5 F D F}
    {D F 2 D F 5}
    {F D F 4 D F}
    {5 D F D F 3}
    {4 D F 5 D F}
    {F D F 5 D F}
}

# device rows below the DAC, top to bottom
# Each row lists its devices as name, model, W, L, fingers, gate nets and
# contact nets, placed left to right. "-" marks a contact left open, and "="
# a gate tied over the device to the contact on its left.
# An "at" line moves the next device to the given x, and a "tap" line starts
# a new tap and well segment for the net it names. Gates rise to the channel
# above the row, sources and drains drop to the channel below it. The bit
# switches and buffers alternate between n and p segments at the right end
# of the logic row, so the nets of each bit stay short.
set rows {
    logic n {
        -      at 21.68 0 0 {} {}
        MBOOST nfet 1 0.5 1 {VCM} {VDD VG5}
        -      at 28.65 0 0 {} {}
        MBB    nfet 2 2 1 {VBB} {VBB VSS}
        DR1    nfet 1 1 1 {VSS} {VSS VSS}
        R1A0   nfet 1 1 2 {VCM VCM} {SR VCM SR}
        R1A1   nfet 1 1 2 {VCM VCM} {SR VCM SR}
        Q1A    nfet 1 1 2 {VCM VCM} {SQ IQ SQ}
        R1A2   nfet 1 1 2 {VCM VCM} {SR VCM SR}
        DR2    nfet 1 1 1 {VSS} {VSS VSS}
        DR3    nfet 0.6 2 1 {VSS} {VSS VSS}
        R5A0   nfet 0.6 2 2 {VG5R VG5R} {VSS - SR}
        R5A1   nfet 0.6 2 2 {VG5R VG5R} {VSS - SR}
        Q5A    nfet 0.6 2 2 {VG5 VG5} {VSS - SQ}
        R5A2   nfet 0.6 2 2 {VG5R VG5R} {VSS - SR}
        DR4    nfet 0.6 2 1 {VSS} {VSS VSS}
        MA3    nfet 4 20 1 {OA} {OA VSS}
        MA5    nfet 4 20 1 {OA} {VG5 VSS}
        MA6    nfet 4 20 1 {OB} {OC VSS}
        MA4    nfet 4 20 1 {OB} {OB VSS}
        MSTART4 nfet 1 1 1 {SU} {PB NB}
        MNC    nfet 1 1 1 {SU} {PD VSS}
        -      tap VDD 0 0 {} {}
        MSUF   plvt 1 0.5 1 {VSS} {VCM UF_D}
        SW5    plvt 1 0.5 2 {BN5 BP5} {VCM U5_D VSS}
        BUF5P  pfet 0.84 0.15 1 {F0_5} {BN5 VDD}
        BUF5Q  pfet 0.84 0.15 1 {BN5} {VDD BP5}
        -      tap VSS 0 0 {} {}
        BUF5N  nfet 0.42 0.15 1 {F0_5} {BN5 VSS}
        BUF5O  nfet 0.42 0.15 1 {BN5} {VSS BP5}
        BUF4N  nfet 0.42 0.15 1 {F0_4} {BN4 VSS}
        BUF4O  nfet 0.42 0.15 1 {BN4} {VSS BP4}
        -      tap VDD 0 0 {} {}
        SW4    plvt 1 0.5 2 {BN4 BP4} {VCM U4_D VSS}
        BUF4P  pfet 0.84 0.15 1 {F0_4} {BN4 VDD}
        BUF4Q  pfet 0.84 0.15 1 {BN4} {VDD BP4}
        SW3    plvt 1 0.5 2 {BN3 BP3} {VCM U3_D VSS}
        BUF3P  pfet 0.84 0.15 1 {F0_3} {BN3 VDD}
        BUF3Q  pfet 0.84 0.15 1 {BN3} {VDD BP3}
        -      tap VSS 0 0 {} {}
        BUF3N  nfet 0.42 0.15 1 {F0_3} {BN3 VSS}
        BUF3O  nfet 0.42 0.15 1 {BN3} {VSS BP3}
        BUF2N  nfet 0.42 0.15 1 {F0_2} {BN2 VSS}
        BUF2O  nfet 0.42 0.15 1 {BN2} {VSS BP2}
        -      tap VDD 0 0 {} {}
        SW2    plvt 1 0.5 2 {BN2 BP2} {VCM U2_D VSS}
        BUF2P  pfet 0.84 0.15 1 {F0_2} {BN2 VDD}
        BUF2Q  pfet 0.84 0.15 1 {BN2} {VDD BP2}
        SW1    plvt 1 0.5 2 {BN1 BP1} {VCM U1_D VSS}
        BUF1P  pfet 0.84 0.15 1 {F0_1} {BN1 VDD}
        BUF1Q  pfet 0.84 0.15 1 {BN1} {VDD BP1}
        -      tap VSS 0 0 {} {}
        BUF1N  nfet 0.42 0.15 1 {F0_1} {BN1 VSS}
        BUF1O  nfet 0.42 0.15 1 {BN1} {VSS BP1}
        BUF0N  nfet 0.42 0.15 1 {F0_0} {BN0 VSS}
        BUF0O  nfet 0.42 0.15 1 {BN0} {VSS BP0}
        -      tap VDD 0 0 {} {}
        SW0    plvt 1 0.5 2 {BN0 BP0} {VCM U0_D VSS}
        BUF0P  pfet 0.84 0.15 1 {F0_0} {BN0 VDD}
        BUF0Q  pfet 0.84 0.15 1 {BN0} {VDD BP0}
    }
    mirror p {
        DP1    plvt 3 10 1 {VDD} {VDD VDD}
        MPB    plvt 3 10 1 {PB} {VBB VDD}
        MP2    plvt 4 20 1 {PB} {NB VDD}
        MP1    plvt 4 20 1 {PB} {VDD PB}
        MPR    plvt 4 20 1 {PB} {VDD VR}
        MPT    plvt 4 10 1 {PB} {VDD TAIL}
        DP2    plvt 4 10 1 {VDD} {VDD VDD}
        QUAD   well TAIL 0 0 {} {}
        MA1A   pfet 3.75 3 8 {SR SR SR SR SR SR SR SR} {OA TAIL OA TAIL OA TAIL OA TAIL OA}
        MA2A   pfet 3.75 3 8 {VR VR VR VR VR VR VR VR} {OB TAIL OB TAIL OB TAIL OB TAIL OB}
    }
    servo p {
        MA7    pfet 4 10 1 {OC} {OC VDD}
        MA8    pfet 4 10 1 {OC} {VDD VG5}
        MSTART pfet 0.5 20 2 {VSS VSS} {VDD - SU}
        QUAD   well TAIL 0 0 {} {}
        MA2B   pfet 3.75 3 8 {VR VR VR VR VR VR VR VR} {OB TAIL OB TAIL OB TAIL OB TAIL OB}
        MA1B   pfet 3.75 3 8 {SR SR SR SR SR SR SR SR} {OA TAIL OA TAIL OA TAIL OA TAIL OA}
    }
    core n {
        DN1    nfet 8 16 1 {=} {VSS VSS}
        MND1   nfet 8 16 1 {NB} {PD VSS}
        MN2A   nfet 8 16 1 {NB} {NR PB}
        MND2   nfet 8 16 1 {NB} {PD VSS}
        MN2B   nfet 8 16 1 {NB} {NR PB}
        MN1    nfet 8 16 1 {NB} {NB VSS}
        MN2C   nfet 8 16 1 {NB} {PB NR}
        MND3   nfet 8 16 1 {NB} {VSS PD}
        MN2D   nfet 8 16 1 {NB} {PB NR}
        MND4   nfet 8 16 1 {NB} {VSS PD}
        DN2    nfet 8 16 1 {=} {VSS VSS}
        MSTART3 nfet 2 0.5 4 {NB NB NB NB} {SU VSS SU VSS SU}
    }
}

# metal2 tracks of each channel, from its row outward
# The resistors hang 1 um below the VSS, VR and NR buses of logic.contacts,
# so every track of that channel that runs right of x = 199 must lie above
# those three.
set channels {
    logic.gates {
        {VBB VSS F0_5 F0_4 F0_3 F0_2 F0_1 F0_0}
        {VCM VG5R OA OB BN5 BN4 BN3 BN2 BN1 BN0}
        {VG5 SU BP5 BP4 BP3 BP2 BP1 BP0}
    }
    logic.contacts {
        {VDD}
        {VCM}
        {VG5 PD UF_D U5_D U4_D U3_D U2_D U1_D U0_D}
        {PB BN5 BN4 BN3 BN2 BN1 BN0}
        {IQ OC OB BP5 BP4 BP3 BP2 BP1 BP0}
        {SQ OA NR}
        {VBB SR VR}
        {VSS}
        {NB}
    }
    mirror.gates {
        {VDD}
        {PB VR}
        {SR}
    }
    mirror.contacts {
        {VDD OA}
        {VBB NB OB}
        {PB VR TAIL}
    }
    servo.gates {
        {OC SR}
        {VSS VR}
    }
    servo.contacts {
        {VDD SU OA}
        {OC TAIL}
        {VG5 OB}
    }
    core.gates {
        {NB}
    }
    core.contacts {
        {VSS}
        {PD}
        {NR}
        {PB}
        {NB SU}
    }
}

# metal3 trunks, each through every bus of its net, ports on to the lower edge
# The bit trunks keep clear of the drain drops and of the resistor drops at
# x = 200 to 204.
set trunks {
    VBB 21.495   VCM 24.81    IQ 43.335    VDD 55.995   VSS 60.0     OC 63.515
    VG5R 66.545  PB 80.135    VG5 86.305   SR 87.825    VR 98.0      NB 112.11
    SU 114.9     OA 116.5     TAIL 119.155 NR 120.52    PD 129.785   OB 136.05
    BP5 182.6    F0_5 184.0   BN5 185.5    F0_4 193.0   BN4 195.0    BP4 197.0
    F0_3 206.5   BN3 208.5    BP3 210.5    F0_2 218.0   BN2 220.0    BP2 222.0
    F0_1 231.0   BN1 233.0    BP1 235.0    F0_0 240.0   BN0 241.6    BP0 243.2
}
set bus_width 0.4
set bus_pitch 0.54
set trunk_width 0.4

# A row starts 0.05 um below the top of its contact channel, so its tap strip
# lies over the first two tracks. The device contacts keep 0.18 um from a via
# on the first track, but no via of another net may come within 0.5 um of the
# tap contact at the start of a segment.
set row_lift -0.05

# R_B and R_x segments, left to right, with a dummy at each end
# Both counts are odd, so the B segments are spread evenly rather than
# mirrored, and their centroid lies 0.07 of a pitch from that of the X.
set resistor_pattern {D X B X X B X X X B X X B X X B X X X B X X B X X B X X B X X X B X X B X D}
set resistor_l 17.3
set resistor_pitch 1.48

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

# ---------------------------------------------------------------------------

# make one generator cell per parameter set and find its first gate
array set made {}
proc device_cell {model params} {
    global made
    set key "$model $params"
    if {![info exists made($key)]} {
        set name [magic::gencell_makecell sky130::$model {*}$params]
        load $name -silent
        box values -1000000 -1000000 1000000 1000000
        set type [dict get {sky130_fd_pr__nfet_01v8 nmos sky130_fd_pr__pfet_01v8 pmos
            sky130_fd_pr__pfet_01v8_lvt pmoslvt} $model]
        select area $type
        set made($key) [list $name [select bbox]]
        select clear
        load yarnel_bias -silent
    }
    return $made($key)
}

# Place a device with the lower left corner of its first gate at (x, y),
# gate pads on top.
array set dev {}
proc place {name model w l nf x y args} {
    global dev
    set opts [dict merge {topc 1 botc 0 m 1} $args]
    set params [list w $w l $l nf $nf guard 0 {*}$opts]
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
foreach old [glob -nocomplain build/layout/yarnel_bias.gds build/layout/yarnel_bias.mag] {
    file delete $old
}
drc off
snap internal
cellname create yarnel_bias
load yarnel_bias -silent
set models [dict create nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8 \
    plvt sky130_fd_pr__pfet_01v8_lvt]
set pfet [dict get $models pfet]

# ---------------------------------------------------------------------------

# set the x of every device, the quad columns aligned across their two rows
set device_gap 1.2
set row_start 2.0
set well_gap 3.0
set quad_x 0
foreach {row type list} $rows {
    set x $row_start
    foreach {name model w l nf gates contacts} $list {
        if {$model eq "at"} {
            set x $w
            continue
        }
        if {$model eq "tap"} {
            set x [expr {$x + $well_gap}]
            continue
        }
        if {$model eq "well"} {
            set quad_x [expr {max($quad_x, $x + $well_gap)}]
            break
        }
        set x [expr {$x + $nf * ($l + 0.29) + $device_gap}]
    }
}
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
        if {$model eq "well"} {
            lset well($row) end end+1 [expr {$x - $device_gap + 0.6}]
            set x $quad_x
            lappend well($row) [list $w [expr {$x - 1.6}]]
            continue
        }
        dict set spec $name [dict create row $row model [dict get $models $model] \
            w $w l $l nf $nf gates $gates contacts $contacts x $x]
        lappend row_devices($row) $name
        set x [expr {$x + $nf * ($l + 0.29) + $device_gap}]
    }
    lset well($row) end end+1 [expr {$x - $device_gap + 0.6}]
    set row_end($row) $x
    lappend row_list $row
}

# DAC geometry along x
set dac_x0 [expr {$row_start + 0.5}]
set dac_pitch [expr {4 * ($unit_l + 0.29) + $column_gap}]
for {set d 0} {$d < $dac_columns} {incr d} {
    set dac_x($d) [expr {$dac_x0 + 1.29 + $column_gap + $d * $dac_pitch}]
}
set dac_right_dummy [expr {$dac_x(2) + $dac_pitch}]
proc dac_cx {d j} {
    global dac_x unit_l
    return [expr {$dac_x($d) - 0.145 + $j * ($unit_l + 0.29)}]
}

# check the unit count and the centroid of each bit
# The LSB has a single unit, beside the centre, so the check allows half a
# unit across the rows.
set centre_row 20
foreach net [dict values $dac_nets] {
    dict set count $net 0
    dict set sum_r $net 0.0
    dict set sum_u $net 0.0
}
set r 1
foreach line $pattern {
    for {set u 0} {$u < 6} {incr u} {
        set net [dict get $dac_nets [lindex $line $u]]
        set unit($r,$u) $net
        dict incr count $net
        dict set sum_r $net [expr {[dict get $sum_r $net] + $r}]
        dict set sum_u $net [expr {[dict get $sum_u $net] + $u}]
    }
    incr r
}
foreach {key units} $dac_units {
    set net [dict get $dac_nets $key]
    set row [expr {[dict get $sum_r $net] / $units}]
    set column [expr {[dict get $sum_u $net] / $units}]
    puts [format "dac: %-5s %2d units, centroid row %.2f unit %.2f" $net [dict get $count $net] $row $column]
    if {[dict get $count $net] != $units || abs($row - $centre_row) > 1e-6 || abs($column - 2.5) > 0.5} {
        puts "error: $net is off the array centre or has the wrong unit count"
        quit -noprompt
    }
}
# A drain net has one metal3 track on each side of a column device, at a
# fixed slot beside its outer contact.
proc slot_x {d side net} {
    global track_pitch dac_nets
    set index [expr {[lsearch [dict values $dac_nets] $net]}]
    if {$side == 0} {
        return [expr {[dac_cx $d 0] + 1.5 + $index * $track_pitch}]
    }
    return [expr {[dac_cx $d 4] - 1.5 - $index * $track_pitch}]
}

# resistor row, right of the mirror, servo and core rows
set resistor_count [llength $resistor_pattern]
set resistor_x0 [expr {max($row_end(mirror), $row_end(servo), $row_end(core)) + 1.15}]
proc resistor_x {i} {
    global resistor_x0 resistor_pitch
    return [expr {$resistor_x0 + 0.5 + $i * $resistor_pitch}]
}

# CG5 over the middle DAC column, between its drain tracks
set cap_size 32
set cap_x [expr {[dac_cx 1 2] - 17.0}]

# ---------------------------------------------------------------------------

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

# The array is split at the centre by a tap row, and each half gets a dummy
# row against it, because no pdiff may lie 15 um or more from an n-tap (LU.3).
set dac_y [expr {$y + 1.15}]
set low_tap_y [expr {$dac_y - 0.95}]
set mid_tap_y [expr {$dac_y + $centre_row * $row_pitch + 0.5 + 0.85}]
set upper_y [expr {$mid_tap_y + 0.85}]
proc dac_row_y {r} {
    global dac_y upper_y row_pitch centre_row
    if {$r < $centre_row} {
        return [expr {$dac_y + $r * $row_pitch}]
    }
    return [expr {$upper_y + ($r - $centre_row + 1) * $row_pitch}]
}
set dac_top [expr {[dac_row_y [expr {$dac_rows - 1}]] + 0.5}]
set tap_y [expr {$dac_top + 0.85}]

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

# draw one well for the servo pair's four quarters
lassign [lindex $well(mirror) 1] net x1 x2
lassign [lindex $well(servo) 1] net lx1 lx2
rect nwell [expr {min($x1, $lx1) - 0.2}] [expr {$row_y(servo) - 1.0}] \
    [expr {max($x2, $lx2) + 0.2}] [expr {$row_y(mirror) + [row_height mirror] + 0.1}]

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

# place the two halves of the DAC columns and their dummy edge columns
set halves_y [list $dac_y $upper_y]
set half_rows [list [expr {$centre_row + 1}] [expr {$dac_rows - $centre_row + 1}]]
foreach half_y $halves_y rows $half_rows part {low high} {
    for {set d 0} {$d < $dac_columns} {incr d} {
        place dac${d}_$part $pfet $unit_w $unit_l 4 $dac_x($d) $half_y m $rows poverlap 1 viagate 0
    }
    foreach {name x} [list dac_dl $dac_x0 dac_dr $dac_right_dummy] {
        place ${name}_$part $pfet $unit_w 1 1 $x $half_y m $rows poverlap 1
    }
}
foreach x [list $dac_x0 $dac_right_dummy] {
    rect metal1 [expr {$x - 0.26}] [expr {$low_tap_y - 0.2}] [expr {$x + 1.26}] $tap_y
}

# tie every contact of the dummy rows to VDD
set dummy_rows [list $dac_y [expr {$dac_y + $centre_row * $row_pitch}] $upper_y [dac_row_y [expr {$dac_rows - 1}]]]
foreach dummy_y $dummy_rows {
    set y [expr {$dummy_y + 0.25}]
    for {set d 0} {$d < $dac_columns} {incr d} {
        hwire metal1 $y [dac_cx $d 0] [dac_cx $d 4]
    }
}

# run VDD up the middle contacts of each half to the tap above it
for {set d 0} {$d < $dac_columns} {incr d} {
    vwire metal1 [dac_cx $d 2] [expr {$dac_y + 0.25}] $mid_tap_y
    vwire metal1 [dac_cx $d 2] [expr {$upper_y + 0.25}] $tap_y
}

# draw the taps below, between and above the halves
set tap_x1 [expr {$dac_x0 - 0.5}]
set tap_x2 [expr {$dac_right_dummy + 1.8}]
foreach y [list $low_tap_y $mid_tap_y $tap_y] {
    rect nsubdiff $tap_x1 [expr {$y - 0.2}] $tap_x2 [expr {$y + 0.21}]
    rect nsubdiffcont [expr {$tap_x1 + 0.12}] [expr {$y - 0.085}] [expr {$tap_x2 - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$tap_x1 + 0.05}] [expr {$y - 0.085}] [expr {$tap_x2 - 0.05}] [expr {$y + 0.085}]
    for {set x [expr {$tap_x1 + 0.4}]} {$x < $tap_x2 - 0.3} {set x [expr {$x + 1.0}]} {
        square mcon $x $y 0.085
    }
    hwire metal1 $y $tap_x1 $tap_x2 0.4
}
rect nwell [expr {$tap_x1 - 0.2}] [expr {$low_tap_y - 0.4}] [expr {$tap_x2 + 0.2}] [expr {$tap_y + 0.4}]
set vdd_drop [expr {$dac_x0 + 0.5}]
vwire metal3 $vdd_drop $bus_y(logic.contacts,VDD) $tap_y $trunk_width
via1 $vdd_drop $tap_y
via2 $vdd_drop $tap_y
drop logic.contacts VDD $vdd_drop

# join the gates of each half along its bottom pads to PD
set bar_y [expr {$dac_y - 0.32}]
set upper_bar_y [expr {$upper_y - 0.32}]
foreach y [list $bar_y $upper_bar_y] {
    for {set d 0} {$d < $dac_columns} {incr d} {
        for {set i 0} {$i < 4} {incr i} {
            square mcon [expr {$dac_x($d) + $i * ($unit_l + 0.29) + $unit_l / 2.0}] $y 0.085
        }
    }
    hwire metal1 $y [expr {[dac_cx 0 0] + 0.5}] [expr {[dac_cx 2 4] - 0.5}] 0.29
}

# join each unit drain to the track of its net, and each track to its bus
# PD reaches its tracks through the gate bars, the other nets through their
# buses between the lower rows of the array.
proc dac_bus_y {net} {
    global dac_buses
    return [expr {[dac_row_y [dict get $dac_buses $net]] + 0.82}]
}
for {set d 0} {$d < $dac_columns} {incr d} {
    foreach side {0 1} {
        set contact [expr {$side ? [dac_cx $d 4] : [dac_cx $d 0]}]
        set track_low [dict create PD $bar_y]
        set track_top [dict create PD $upper_bar_y]
        for {set r 1} {$r < 2 * $centre_row} {incr r} {
            set net $unit($r,[expr {2 * $d + $side}])
            set x [slot_x $d $side $net]
            set y [expr {[dac_row_y $r] + 0.25}]
            hwire metal1 $y $contact $x
            via1 $x $y
            via2 $x $y
            if {![dict exists $track_low $net]} {
                dict set track_low $net [expr {min($y, [dac_bus_y $net])}]
            }
            dict set track_top $net $y
        }
        dict set track_top PD [expr {max([dict get $track_top PD], $upper_bar_y)}]
        set x [slot_x $d $side PD]
        foreach y [list $bar_y $upper_bar_y] {
            via1 $x $y
            via2 $x $y
        }
        dict for {net top} $track_top {
            set x [slot_x $d $side $net]
            vwire metal3 $x [dict get $track_low $net] $top $trunk_width
            if {$net ne "PD"} {
                via2 $x [dac_bus_y $net]
                lappend dac_points($net) $x
            }
        }
    }
}

# draw the buses in the array and drop each beside its switch
foreach {net x} $dac_drops {
    set y [dac_bus_y $net]
    lappend dac_points($net) $x
    hwire metal2 $y [expr {[tcl::mathfunc::min {*}$dac_points($net)] - 0.35}] \
        [expr {[tcl::mathfunc::max {*}$dac_points($net)] + 0.35}] $bus_width
    via2 $x $y
    vwire metal3 $x $bus_y(logic.contacts,$net) $y $trunk_width
    drop logic.contacts $net $x
}

# tie the PD trunk to the lower gate bar
set x [dict get $trunks PD]
vwire metal3 $x $bus_y(logic.contacts,PD) $bar_y $trunk_width
via1 $x $bar_y
via2 $x $bar_y

# ---------------------------------------------------------------------------

# draw CG5 and drop its plates to their buses
set cap_y [expr {($dac_y + $dac_top - $cap_size) / 2.0}]
box values [grid $cap_x] [grid $cap_y] [grid $cap_x] [grid $cap_y]
# The generator stops at 30 um a side unless its limits are raised, and CG5 is one 32 um plate.
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcg5 w $cap_size l $cap_size wmax $cap_size lmax $cap_size
select cell xcg5
lassign [lmap v [select bbox] {expr {$v * 0.005}}] cap_x1 cap_y1 cap_x2 cap_y2
select clear
set vss_x [expr {$cap_x + 1.6}]
set vg5_x [expr {$cap_x - 2.6}]
vwire metal3 $vss_x $bus_y(logic.contacts,VSS) [expr {$cap_y1 + 1.0}] $trunk_width
drop logic.contacts VSS $vss_x

# Leave the top plate over its upper edge, because the generator's metal4
# strip along the right edge is the bottom plate.
set plate_x [expr {$cap_x2 - 6.0}]
set plate_y [expr {$cap_y2 + 1.0}]
vwire metal4 $plate_x [expr {$cap_y2 - 3.0}] $plate_y 1.0
hwire metal4 $plate_y $plate_x $vg5_x 1.0
vwire metal3 $vg5_x $bus_y(logic.contacts,VG5) $plate_y $trunk_width
square via3 $vg5_x $plate_y 0.16
square metal3 $vg5_x $plate_y 0.2
drop logic.contacts VG5 $vg5_x

# ---------------------------------------------------------------------------

# draw R_B and R_x as one row of equal segments
set resistor_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    w 1 wmax 1 l $resistor_l nx $resistor_count guard 0 full_metal 1]
load $resistor_cell -silent
box values -1000000 -1000000 1000000 1000000
select area xhrpoly
lassign [lmap v [select bbox] {expr {$v * 0.005}}] body_x1 body_y1 body_x2 body_y2
select area xpc
lassign [lmap v [select bbox] {expr {$v * 0.005}}] head_x1 head_y1 head_x2 head_y2
select clear
load yarnel_bias -silent
set resistor_drops [list VSS [resistor_x 0] VR [resistor_x 1] NR [resistor_x 2] \
    VSS [resistor_x [expr {$resistor_count - 1}]]]
set resistor_top [expr {[tcl::mathfunc::min {*}[lmap {net x} $resistor_drops {
    set bus_y(logic.contacts,$net)}]] - 1.0}]
set resistor_shift_x [expr {[resistor_x 0] - ($body_x1 + 0.5)}]
set resistor_shift_y [expr {$resistor_top - $head_y2}]
box values 0 0 0 0
getcell $resistor_cell child 0 0 parent [grid $resistor_shift_x] [grid $resistor_shift_y]
identify resistors
set head_top [expr {$resistor_shift_y + ($head_y2 + $body_y2) / 2.0}]
set head_bottom [expr {$resistor_shift_y + ($head_y1 + $body_y1) / 2.0}]

# chain each resistor from the top of its first segment, joining ends alternately
# below and above, with its own metal2 track at each end
set tracks_top {B -0.35 X 0.35}
set tracks_bottom {B -0.6 X 0.0 VSS 0.6}
foreach chain {B X} {
    set members [lsearch -all $resistor_pattern $chain]
    for {set k 0} {$k < [llength $members] - 1} {incr k} {
        set x1 [resistor_x [lindex $members $k]]
        set x2 [resistor_x [lindex $members [expr {$k + 1}]]]
        if {$k % 2 == 0} {
            set y [expr {$head_bottom + [dict get $tracks_bottom $chain]}]
        } else {
            set y [expr {$head_top + [dict get $tracks_top $chain]}]
        }
        hwire metal2 $y $x1 $x2 0.3
        via1 $x1 $y
        via1 $x2 $y
    }
    lappend vss_ends [resistor_x [lindex $members end]]
}

# tie the chain ends and both ends of the dummies to VSS
set y [expr {$head_bottom + [dict get $tracks_bottom VSS]}]
set dummies [lsearch -all $resistor_pattern D]
set xs [concat $vss_ends [lmap i $dummies {resistor_x $i}]]
hwire metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.3
foreach x $xs {
    via1 $x $y
}
foreach i $dummies {
    set x [resistor_x $i]
    vwire metal1 $x $head_bottom $head_top 0.3
}

# drop the top ends to their buses
foreach {net x} $resistor_drops {
    vwire metal3 $x $bus_y(logic.contacts,$net) $head_top $trunk_width
    via1 $x $head_top
    via2 $x $head_top
    drop logic.contacts $net $x
}

# ---------------------------------------------------------------------------

# run each trunk through the buses of its net
foreach {net x} $trunks {
    set ys [expr {[lsearch $port_order $net] >= 0 ? $trunk_width / 2.0 : {}}]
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
flatten -nolabels yarnel_bias_flat
load yarnel_bias_flat -silent
cellname delete yarnel_bias
cellname rename yarnel_bias_flat yarnel_bias
load yarnel_bias -silent
select top cell
lassign [lmap v [select bbox] {expr {$v * 0.005}}] cell_x1 cell_y1 cell_x2 cell_y2
puts [format "area: %.2f x %.2f um, %.0f um2" [expr {$cell_x2 - $cell_x1}] [expr {$cell_y2 - $cell_y1}] \
    [expr {($cell_x2 - $cell_x1) * ($cell_y2 - $cell_y1)}]]

# label each port at the lower edge, where its trunk ends
set index 1
foreach pin $port_order {
    set x [dict get $trunks $pin]
    set half [expr {$trunk_width / 2.0}]
    port_label $pin metal3 [expr {$x - $half}] 0 [expr {$x + $half}] 0.8 $index
    incr index
}

# write the GDS first, because save renames the cell after its path
gds write build/layout/yarnel_bias.gds
save build/layout/yarnel_bias.mag
quit -noprompt
