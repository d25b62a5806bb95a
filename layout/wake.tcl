# ============================================================================
# wake.tcl    Layout of the wake-up one-shot, SLEEP, ARM and FAST
# ============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Devices, as in the schematic
# ----------------------------------------------------------------------------

# Each slot holds a PMOS above an NMOS with the same gate net. An entry gives
# name, W, L and the nets of the left diffusion, the gate and the right
# diffusion, and "-" leaves the slot empty.
set pmos_row {
    {MP_EN1 2 0.25 EN_B    EN      VDD}
    {MP_EN2 1 0.25 EN_I    EN_B    VDD}
    {MP_SLP 2 0.25 SLEEP   EN_I    VDD}
    {MP_SP1 1 0.25 SPEED_B SPEED   VDD}
    {MP_SP2 1 0.25 SPEED_I SPEED_B VDD}
    {MP_DL1 1 0.25 DLY_DRV SPEED_I VDD}
    {MP_DL2 1 0.25 DLY     DLY_RC  VDD}
    {MP_DL3 1 0.25 DLY_B   DLY     VDD}
    {MP_X1  2 0.25 XP1     SPEED_B VDD}
    {MP_X2  2 0.25 XP1     DLY     KICK}
    {MP_X3  2 0.25 XP2     SPEED_I VDD}
    {MP_X4  2 0.25 XP2     DLY_B   KICK}
    {MP_F   2 0.25 FAST    DLY_B   VDD}
    -
    {MP_CHG 2 0.25 CHG     EN_B    VDD}
    {MP_S1  1 0.5  SP      RAMP    VDD}
    {MP_S2  1 0.5  SCH     RAMP    SP}
    -
    {MP_S3  1 0.5  VSS     SCH     SP}
    {MP_SB1 1 0.25 SCH_B   SCH     VDD}
    {MP_SB2 2 0.25 SETTLE  SCH_B   VDD}
    {MP_A1  3 0.25 AP1     EN_B    VDD}
    {MP_A2  3 0.25 AP1     KICK    AP2}
    {MP_A3  3 0.25 AP2     SETTLE  ARM_RAW}
    {MP_ST  1 0.25 ST_TOP  ARM_RAW VDD}
    {MP_AO  3 0.25 AO1     ARM_N   VDD}
    {MP_AE  3 0.25 AO1     EN_B    AO2}
    {MP_AL  3 0.25 AO2     LOW     ARM}
    {MP_LO  1 0.25 LOW     GOOD    VDD}
    {MP_DS  3 0.25 GOOD    DET     VDD}
    -
    -
    -
    -
    -
}

set nmos_row {
    {MN_EN1  1    0.15 EN_B    EN      VSS}
    {MN_EN2  0.5  0.15 EN_I    EN_B    VSS}
    {MN_SLP  1    0.15 SLEEP   EN_I    VSS}
    {MN_SP1  0.5  0.15 SPEED_B SPEED   VSS}
    {MN_SP2  0.5  0.15 SPEED_I SPEED_B VSS}
    {MN_DL1  0.5  0.15 DLY_DRV SPEED_I VSS}
    {MN_DL2  0.5  0.15 DLY     DLY_RC  VSS}
    {MN_DL3  0.5  0.15 DLY_B   DLY     VSS}
    {MN_X3   1    0.15 XN2     SPEED_B KICK}
    {MN_X2   1    0.15 XN1     DLY     VSS}
    {MN_X1   1    0.15 XN1     SPEED_I KICK}
    {MN_X4   1    0.15 XN2     DLY_B   VSS}
    {MN_F    1    0.15 FAST    DLY_B   VSS}
    {MN_KICK 4    0.15 RAMP    KICK    VSS}
    {MN_CLR  2    0.15 VSS     EN_B    RAMP}
    {MN_S1   0.42 1    VSS     RAMP    SN}
    {MN_S2   0.42 1    SCH     RAMP    SN}
    -
    {MN_S3   0.42 1    VDD     SCH     SN}
    {MN_SB1  0.5  0.15 SCH_B   SCH     VSS}
    {MN_SB2  1    0.15 SETTLE  SCH_B   VSS}
    {MN_A1   1    0.15 VSS     EN_B    ARM_RAW}
    {MN_A2   1    0.15 VSS     KICK    ARM_RAW}
    {MN_A3   1    0.15 VSS     SETTLE  ARM_RAW}
    {MN_ST   1    0.15 VSS     ARM_RAW ARM_N}
    {MN_AO   1    0.15 VSS     ARM_N   ARM}
    {MN_AE   1    0.15 VSS     EN_B    ARM}
    {MN_AL   1    0.15 VSS     LOW     ARM}
    {MN_LO   0.5  0.15 LOW     GOOD    VSS}
    {MN_DM   0.42 1    GOOD    DET     VSS}
    {MN_DD1  3    0.5  DSRC    DET     DET}
    {MN_DD2  3    0.5  DET     DET     DSRC}
    {MN_DEN  1    0.15 DSRC    EN_I    VSS}
    {MN_DH   0.42 1    VSS     DET     HYS}
    {MN_DHS  0.42 0.15 HYS     LOW     GOOD}
}

# Empty slot that ties the VDD and VSS tracks to the rails
set rail_slot      17

# Resistors as series strips of res_high_po_0p35, and MIM capacitors (um)
set res_width      0.35
set r_st_strips    2
set r_st_length    10
set r_set_strips   16
set r_set_length   10
set r_dly_strips   4
set r_dly_length   12.5
set r_det_strips   32
set r_det_length   13.75
set c_set_side     16
set c_dly_side     7
set c_st_side      7

# ----------------------------------------------------------------------------
# Channel tracks on metal3, from the top down
# ----------------------------------------------------------------------------

# Nets on one track never overlap. Nets of the PMOS row alone sit above those
# of both rows and nets of the NMOS row alone below them, because a PMOS and an
# NMOS pin in one column reach the channel from opposite sides.
set tracks {
    {XP1 XP2 CHG}
    {SP AP1 AP2 ST_TOP}
    {VSS AO1 AO2 DET}
    {EN_B}
    {EN SPEED_B FAST RAMP}
    {EN_I}
    {SLEEP SPEED SPEED_I SCH SETTLE ARM_N}
    {DLY_DRV}
    {DLY SCH_B ARM_RAW ARM HYS}
    {DLY_RC}
    {DLY_B LOW}
    {KICK GOOD}
    {XN2 SN DSRC}
    {XN1 VDD}
}

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

set slot_x0        2.5
set slot_pitch     2.3
set pin_offset     0.85
set nmos_y         3.6
set channel_y      6.3
set track_pitch    0.65
set nring_y1       15.65
set pmos_y         18.25
set vdd_y1         20.45
set vdd_y2         21.25
set vss_y2         0.8
set nring_x1       0.8
set res_offset     3.7
set res_y          1.2
set res_gap        1.6
set via_gap        1.0
set cap_gap        2.0
set c_set_y        10.8
set c_dly_y        16.6
set c_st_y         5.0
set route_top      19.6
set route_bottom   2.0

# Geometry of the generated devices, from their centers
set strip_gap      0.145
set strip_half     0.115
set pmos_pad       0.32
set nmos_pad       0.275
set pad_half       0.115
set strip_pitch    0.83
set head_length    2.16
set head_half      0.125
set plate_x        0.93
set plate_y        0.2
set top_plate_x    0.535

# Wires
set column_half    0.15
set gate_half      0.145
set track_half     0.17
set track_end      0.4
set route_half     0.2
set jog_half       0.16
set tap_width      0.17
set tap_corner     0.48
set well_margin    0.18
set ring_gap       0.55

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc track_y {net} {
    set index 0
    foreach track $::tracks {
        if {$net in $track} {
            return [expr {$::channel_y + ([llength $::tracks] - $index - 0.5) * $::track_pitch}]
        }
        incr index
    }
    error "no track for $net"
}

# Metal2 column from y1 down or up to the track of net, with its via2 there
proc column {net x y1} {
    set y [track_y $net]
    set reach [expr {$y > $y1 ? 0.2 : -0.2}]
    rect metal2 [expr {$x - $::column_half}] [expr {$y1 - $reach}] [expr {$x + $::column_half}] [expr {$y + $reach}]
    cut via2 $x $y 0.14 {}
    dict lappend ::track_x $net $x
}

proc pin_via {x y} {
    cut via1 $x $y 0.13 {}
    rect metal1 [expr {$x - 0.13}] [expr {$y - $::jog_half}] [expr {$x + 0.13}] [expr {$y + $::jog_half}]
}

# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------

# Each diffusion jogs out on metal1 to a pin column beside the device. A rail
# net runs on metal1 to its rail, and any other net drops on metal2 to its
# track. Gates run on metal1 from the pad that faces the channel.
proc draw_device {entry x y rail rail_y pad_side pad_offset} {
    lassign $entry name w l left gate right
    set device [expr {$rail eq "VDD" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
    place $name $x $y $device w $w l $l nf 1 guard 0

    set strip [expr {$l / 2.0 + $::strip_gap}]
    foreach side {-1 1} net [list $left $right] {
        set pin_x [expr {$x + $side * $::pin_offset}]
        rect metal1 [expr {$x + $side * ($strip - $::strip_half)}] [expr {$y - $::jog_half}] \
            [expr {$pin_x + $side * $::jog_half}] [expr {$y + $::jog_half}]
        if {$net eq $rail} {
            rect metal1 [expr {$pin_x - $::column_half}] $y [expr {$pin_x + $::column_half}] $rail_y
        } else {
            pin_via $pin_x $y
            column $net $pin_x $y
        }
    }

    # The pad on the rail side is left unused, widened to the least metal1 area
    set pad_y [expr {$y - $pad_side * ($w / 2.0 + $pad_offset)}]
    rect metal1 [expr {$x - 0.19}] [expr {$pad_y - $::pad_half}] [expr {$x + 0.19}] [expr {$pad_y + $::pad_half}]

    set pad_y [expr {$y + $pad_side * ($w / 2.0 + $pad_offset)}]
    set track [track_y $gate]
    set reach [expr {$track > $pad_y ? 0.2 : -0.2}]
    rect metal1 [expr {$x - $::gate_half}] $pad_y [expr {$x + $::gate_half}] [expr {$track + $reach}]
    cut via1 $x $track 0.13 {}
    rect metal2 [expr {$x - $::column_half}] [expr {$track - 0.2}] [expr {$x + $::column_half}] [expr {$track + 0.2}]
    cut via2 $x $track 0.14 {}
    dict lappend ::track_x $gate $x
}

units microns
snap internal
drc off
load wake

set track_x [dict create]

set slot 0
foreach pmos $pmos_row nmos $nmos_row {
    set x [expr {$slot_x0 + $slot * $slot_pitch}]
    if {$pmos ne "-"} {
        draw_device $pmos $x $pmos_y VDD [expr {($vdd_y1 + $vdd_y2) / 2.0}] -1 $pmos_pad
    }
    if {$nmos ne "-"} {
        draw_device $nmos $x $nmos_y VSS [expr {$vss_y2 / 2.0}] 1 $nmos_pad
    }
    incr slot
}

# VSS and VDD tracks to their rails
set x [expr {$slot_x0 + $rail_slot * $slot_pitch}]
set vss_x [expr {$x - $pin_offset}]
set vdd_x [expr {$x + $pin_offset}]
pin_via $vss_x [expr {$vss_y2 / 2.0}]
column VSS $vss_x [expr {$vss_y2 / 2.0}]
pin_via $vdd_x [expr {($vdd_y1 + $vdd_y2) / 2.0}]
column VDD $vdd_x [expr {($vdd_y1 + $vdd_y2) / 2.0}]

# ----------------------------------------------------------------------------
# N-well with its n+ ring under the VDD rail
# ----------------------------------------------------------------------------

set last_x     [expr {$slot_x0 + ([llength $pmos_row] - 1) * $slot_pitch}]
set nring_x2   [expr {$last_x + $slot_x0 - $nring_x1}]
set nring_y2   [expr {($vdd_y1 + $vdd_y2) / 2.0 + $tap_width / 2.0}]

ring nsd nsc $nring_x1 $nring_y1 $nring_x2 $nring_y2 {top} 0.06
rect nwell [expr {$nring_x1 - $well_margin}] [expr {$nring_y1 - $well_margin}] \
    [expr {$nring_x2 + $well_margin}] [expr {$nring_y2 + $well_margin}]
rect metal1 $nring_x1 $vdd_y1 $nring_x2 $vdd_y2

# ----------------------------------------------------------------------------
# Resistors, series strips with both ends at the bottom
# ----------------------------------------------------------------------------

proc draw_resistor {name x strips length first last} {
    set y [expr {$::res_y + $length / 2.0 + $::head_length}]
    set center [expr {$x + ($strips - 1) * $::strip_pitch / 2.0}]
    place $name $center $y sky130_fd_pr__res_high_po_0p35 w $::res_width l $length nx $strips guard 0

    set head [expr {$length / 2.0 + $::head_length / 2.0}]
    for {set j 0} {$j < $strips - 1} {incr j} {
        set x1 [expr {$x + $j * $::strip_pitch - $::head_half}]
        set x2 [expr {$x + ($j + 1) * $::strip_pitch + $::head_half}]
        set end [expr {$j % 2 == 0 ? $y + $head : $y - $head}]
        rect metal1 $x1 [expr {$end - 0.2}] $x2 [expr {$end + 0.2}]
    }
    set bottom [expr {$y - $head}]
    foreach net [list $first $last] strip_x [list $x [expr {$x + ($strips - 1) * $::strip_pitch}]] {
        pin_via $strip_x $bottom
        column $net $strip_x $bottom
    }
    return [expr {$x + ($strips - 1) * $::strip_pitch}]
}

set x [expr {$last_x + $res_offset}]
set x [expr {[draw_resistor xr_det $x $r_det_strips $r_det_length DET     VDD]    + $res_gap}]
set x [expr {[draw_resistor xr_st  $x $r_st_strips  $r_st_length  ST_TOP  ARM_N]  + $res_gap}]
set x [expr {[draw_resistor xr_set $x $r_set_strips $r_set_length CHG     RAMP]   + $res_gap}]
set x [expr {[draw_resistor xr_dly $x $r_dly_strips $r_dly_length DLY_DRV DLY_RC] + $res_gap}]

# ----------------------------------------------------------------------------
# Capacitors, C_SET beside the resistors and C_DLY above C_ST
# ----------------------------------------------------------------------------

# Top plates reach their tracks on metal4, round C_SET for the outer column
set dly_x      $x
set st_x       [expr {$x + $via_gap}]
set ramp_x     [expr {$x + 2 * $via_gap}]
set c_set_x    [expr {$ramp_x + $cap_gap + $c_set_side / 2.0 + $plate_x}]
set outer_x    [expr {$c_set_x + $c_set_side / 2.0 + $cap_gap + $c_dly_side / 2.0 + 2 * $plate_x}]

place xc_set $c_set_x $c_set_y sky130_fd_pr__cap_mim_m3_1 w $c_set_side l $c_set_side
place xc_dly $outer_x $c_dly_y sky130_fd_pr__cap_mim_m3_1 w $c_dly_side l $c_dly_side
place xc_st  $outer_x $c_st_y  sky130_fd_pr__cap_mim_m3_1 w $c_st_side  l $c_st_side

proc top_plate {net x side cap_x route_y} {
    set y [track_y $net]
    set h $::route_half
    set plate [expr {$cap_x - $side / 2.0 - $::top_plate_x + 1.0}]
    rect metal4 [expr {$x - $h}] [expr {$route_y - $h}] $plate [expr {$route_y + $h}]
    rect metal4 [expr {$x - $h}] [expr {min($y, $route_y) - $h}] [expr {$x + $h}] [expr {max($y, $route_y) + $h}]
    cut via3 $x $y 0.16 {}
    dict lappend ::track_x $net $x
}

top_plate RAMP   $ramp_x $c_set_side $c_set_x [track_y RAMP]
top_plate DLY_RC $dly_x  $c_dly_side $outer_x $route_top
top_plate ARM_N  $st_x   $c_st_side  $outer_x $route_bottom

# Bottom plates joined on metal3 and taken down to the VSS rail
set st_top     [expr {$c_st_y + $c_st_side / 2.0 + $plate_y}]
set dly_bottom [expr {$c_dly_y - $c_dly_side / 2.0 - $plate_y}]
set set_bottom [expr {$c_set_y - $c_set_side / 2.0 - $plate_y}]
rect metal3 [expr {$outer_x - 2.0}] [expr {$st_top - 0.5}] [expr {$outer_x + 2.0}] [expr {$dly_bottom + 0.5}]
rect metal3 $c_set_x 0.1 $outer_x [expr {$set_bottom + 0.5}]
rect metal2 $c_set_x 0.1 $outer_x [expr {$vss_y2 - 0.1}]
rect via2   $c_set_x 0.2 $outer_x [expr {$vss_y2 - 0.2}]
rect via1   $c_set_x 0.2 $outer_x [expr {$vss_y2 - 0.2}]

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

dict for {net xs} $track_x {
    set y [track_y $net]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - $track_end}] [expr {$y - $track_half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $track_end}] [expr {$y + $track_half}]
}

# ----------------------------------------------------------------------------
# Substrate ring round the block, with the VSS rail on its bottom side
# ----------------------------------------------------------------------------

set block_x2   [expr {$outer_x + $c_dly_side / 2.0 + $plate_x + 0.8}]
set block_y2   [expr {$nring_y2 + $well_margin + $ring_gap + $tap_width}]

ring psd psc 0 0 $block_x2 $block_y2 {left right top} 0.06
rect metal1 0 -0.06 $block_x2 $vss_y2
rect viali [expr {$tap_corner}] 0 [expr {$block_x2 - $tap_corner}] $tap_width

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin VDD metal1 $nring_x1 $vdd_y1 [expr {$nring_x1 + 1.0}] $vdd_y2
pin VSS metal1 0 0 1.0 $vss_y2
foreach net {EN SPEED SLEEP ARM FAST} {
    set x [tcl::mathfunc::min {*}[dict get $track_x $net]]
    set y [track_y $net]
    pin $net metal3 [expr {$x - 0.25}] [expr {$y - $track_half}] [expr {$x + 0.25}] [expr {$y + $track_half}]
}

gds write build/layout/wake.gds
