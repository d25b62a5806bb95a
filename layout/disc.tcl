# ============================================================================
# disc.tcl    Layout of the three-stage discriminator
# ============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Sizes, as in the schematic (um, W is the width of one finger)
# ----------------------------------------------------------------------------

set finger_width   4
set input_length   0.25
set input_units    ABBAABBAABBA
set tail_length    1
set switch_length  0.15
set mirror_length  0.3
set mirror_width   1
set third_width    3
set inverter_width 1
set load_width     1
set load_length    5.25
set second_width   0.35
set second_length  4.35

# Tail rows from the bottom up, each with its drain nets and their two-finger
# units, and the drain switch at the left end (instance, finger width,
# fast-mode net)
set tail_rows {
    {xmt2 {TAIL2 4 TAIL2_F 6} {xms2f 2 TAIL2_F}}
    {xmt3 {TAIL3 7 TAIL3_F 5} {xms3f 4 TAIL3_F}}
    {xmt  {TAIL 9 TAIL_F 3}   {xmsf 4 TAIL_F}}
    {xmtf {TAIL_F 12}         {}}
}

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

set block_width    39.08
set block_height   50.38
set signal_y       16.4
set row_y          23.8
set row_pitch      6.5

# Signal row, left to right
set fast_b_x       2.15
set inverter_x     2.6
set dummy_left_x   4.1
set inn_join_x     5.55
set inp_join_x     6.05
set pair_x         6.2
set stage_x        {21.6 23.65 25.75 27.8}
set nand_x         29.6
set output_x       31.6
set hitb_x         31.55
set arm_x          33.5
set out_x          32.9
set vbp_x          36.75
set switch_x       2.6
set tail_x         4.6
set fast_x         3.8

# Below the n-well, from the top, the loads and the NMOS of the third stage
# and the gate, then the load switches and the FAST line
set load_top       14.5
set load_x         5.42
set second_load_x  21.9
set mirror_x       27.2
set nand_n_x       30.15
set output_n_x     31.78
set ground_y       10.1
set short_x        8.5
set second_short_x 23.0
set short_y        1.7
set fast_n_x       2.5
set fast_n_y       11.4
set fast_line_y    1.1

# N-well ring. Its lower side carries no metal, so that the signal nets
# cross it on first metal.
set well_x1        1.28
set well_x2        37.8
set well_y1        15.8
set well_y2        49.1
set ring_width     0.5
set well_margin    0.18

# Second metal bands over the W=4 devices of the signal row, and lanes
# under it, from the row's lower edge
set band_top       3.9
set band_middle    2.5
set band_bottom    1.1
set band_half      0.16
set drain_exit     0.8
set lane_high      -0.2
set lane_low       -0.7
set lane_mirror    -1.5
set lane_half      0.1

# Third metal tracks under each tail row, from the row's lower edge
set track_base     -0.26
set track_fast     -0.9
set track_half     0.17

# ----------------------------------------------------------------------------
# Geometry of the generated devices (um)
# ----------------------------------------------------------------------------

# First diffusion column and diffusion edge from the cell's corner, gate pad
# centre from the diffusion, and half sizes of first metal
set pmos_column    0.325
set pmos_diff      0.5
set pmos_diff_open 0.31
set pmos_pad_low   0.18
set pmos_pad_high  0.32
set nmos_column    0.145
set nmos_diff      0.44
set nmos_diff_open 0.13
set nmos_pad_low   0.165
set nmos_pad_high  0.275
set column_half    0.115
set pad_half       0.115

# Load strips, painted for the 1 um width that the generator has no cell for
set contact_length 2.16
set strip_gap      0.48
set second_pitch   0.83

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# Via on an NMOS gate pad, long side along the pad
proc via12_flat {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.14}] [expr {$x + 0.16}] [expr {$y + 0.14}]
}

# Third metal from a via on second metal at x y1 down to a first metal pad
proc drop {x y1 y2} {
    via23 $x $y1
    wire metal3 0.15 $x $y1 $x $y2
    via13 $x $y2
}

# Fourth metal from a third metal track at x y1 to a second metal band
proc riser {x y1 y2} {
    via34 $x $y1 $::track_half
    wire metal4 0.2 $x $y1 $x $y2
    via34 $x $y2
    via23 $x $y2
}

# Kit device with its lower left corner at x y. Its columns, gate pads and
# diffusion edges are kept for the wiring below.
proc device {name kind x y w l nf args} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf guard 0 {*}$args
    set open [expr {[dict exists $args botc] && [dict get $args botc] == 0}]
    if {[string match pfet* $kind]} {
        set column [expr {$x + $::pmos_column}]
        set low    [expr {$y + ($open ? $::pmos_diff_open : $::pmos_diff)}]
        set pads   [list [expr {$y + $::pmos_pad_low}] [expr {$low + $w + $::pmos_pad_high}]]
    } else {
        set column [expr {$x + $::nmos_column}]
        set low    [expr {$y + ($open ? $::nmos_diff_open : $::nmos_diff)}]
        set pads   [list [expr {$y + $::nmos_pad_low}] [expr {$low + $w + $::nmos_pad_high}]]
    }
    set pitch [expr {max($l + 0.29, 0.48)}]
    set right [expr {$x + $nf * $pitch + ([string match pfet* $kind] ? 0.65 : 0.29)}]
    dict set ::devices $name [dict create column $column pitch $pitch low $low \
        high [expr {$low + $w}] pad_low [lindex $pads 0] pad_high [lindex $pads 1] \
        pad_half [expr {max(0.145, $l / 2.0 - 0.02)}] right $right]
}

proc get {name key} {
    return [dict get $::devices $name $key]
}

proc column {name k} {
    return [expr {[get $name column] + $k * [get $name pitch]}]
}

proc finger {name k} {
    return [expr {[column $name $k] + [get $name pitch] / 2.0}]
}

# First metal over the gate pad of finger k, on side low or high
proc pad {name k side} {
    set x [finger $name $k]
    set y [get $name pad_$side]
    set h [get $name pad_half]
    return [list [expr {$x - $h}] [expr {$y - $::pad_half}] [expr {$x + $h}] [expr {$y + $::pad_half}]]
}

# First metal from a column out of its diffusion to y
proc extend {name k y} {
    set x [column $name $k]
    set edge [expr {$y > [get $name high] ? [get $name high] : [get $name low]}]
    rect metal1 [expr {$x - $::column_half}] $edge [expr {$x + $::column_half}] $y
}

units microns
snap internal
drc off
load disc
set devices [dict create]

set S          $signal_y
set mid_top    [expr {$S + $band_top}]
set mid_middle [expr {$S + $band_middle}]
set mid_bottom [expr {$S + $band_bottom}]
set ring_mid   [expr {$well_y1 + $ring_width / 2.0}]
set load_via   [expr {$load_top - 0.5}]
set nmos_top   [expr {$well_y1 - $well_margin - 0.38}]
set low_via    [expr {$nmos_top - 0.3}]
set exit_y     [expr {$S + $drain_exit}]
set pad_row    [expr {$S + $pmos_pad_low}]
set high_lane  [expr {$S + $lane_high}]
set low_lane   [expr {$S + $lane_low}]
set mirror_lane [expr {$S + $lane_mirror}]

# ----------------------------------------------------------------------------
# Input pair, common centroid with a dummy device at each end
# ----------------------------------------------------------------------------

# The generator's column metal is left off the signal devices, because it
# doubled the drains' capacitance to the sources. Each column gets one contact at
# its band instead.
set bare {viasrc 0 viadrn 0}
set input_fingers [expr {2 * [string length $input_units]}]
device xm12 pfet_01v8 $pair_x $S $finger_width $input_length $input_fingers {*}$bare
device xdl  pfet_01v8 $dummy_left_x $S $finger_width $input_length 1
device xdr  pfet_01v8 [get xm12 right] $S $finger_width $input_length 1

# Dummies with gate, source and drain on VDD, down to the n-well ring
foreach name {xdl xdr} {
    lassign [pad $name 0 low] x1 y1 x2 y2
    rect metal1 [expr {[column $name 0] - $column_half}] $y1 $x2 $y2
    extend $name 0 [expr {$ring_mid - 0.15}]
    contact [column $name 0] $ring_mid 0
    lassign [pad $name 0 high] x1 y1 x2 y2
    rect metal1 $x1 $y1 [expr {[column $name 1] + $column_half}] $y2
    extend $name 1 $y2
}

# Sources to the middle band, M1 drains above it, M2 drains below
set xn_columns {}
set xp_columns {}
for {set k 0} {$k <= $input_fingers} {incr k} {
    set x [column xm12 $k]
    if {$k % 2 == 0} {
        contact $x $mid_middle
    } elseif {[string index $input_units [expr {$k / 2}]] eq "A"} {
        contact $x $mid_top
        lappend xn_columns $x
    } else {
        contact $x $mid_bottom
        lappend xp_columns $x
    }
}

# INP on first metal bars and INN on second metal bars, above and below
set inp_high [expr {$S + 5.3}]
set inn_high [expr {$S + 5.85}]
set inp_low  [expr {$S - 1.1}]
set inn_low  [expr {$S - 1.6}]
for {set k 0} {$k < $input_fingers} {incr k} {
    set side [expr {$k % 2 ? "high" : "low"}]
    lassign [pad xm12 $k $side] x1 y1 x2 y2
    set x [finger xm12 $k]
    set y [get xm12 pad_$side]
    if {[string index $input_units [expr {$k / 2}]] eq "A"} {
        rect metal1 $x1 $y $x2 [set inp_$side]
    } else {
        via12 $x $y
        wire metal2 0.14 $x $y $x [set inn_$side]
    }
}
set last_pad [expr {[finger xm12 [expr {$input_fingers - 1}]] + 0.15}]
foreach side {high low} {
    wire metal1 0.15 [expr {$inp_join_x - 0.15}] [set inp_$side] $last_pad [set inp_$side]
    wire metal2 0.15 [expr {$inn_join_x - 0.15}] [set inn_$side] $last_pad [set inn_$side]
}
wire metal1 0.15 $inp_join_x [expr {$inp_low - 0.15}] $inp_join_x [expr {$inp_high + 0.15}]
wire metal2 0.15 $inn_join_x [expr {$inn_low - 0.15}] $inn_join_x [expr {$inn_high + 0.15}]

# ----------------------------------------------------------------------------
# Second and third stages, one diffusion per device
# ----------------------------------------------------------------------------

# Each device's gate pads are joined round its left end, so its drain leaves
# downwards without crossing its own gate. The sources meet on a band.
proc half {name x w} {
    device $name pfet_01v8 $x $::S $w $::switch_length 2 {*}$::bare
    set low  [expr {[get $name pad_low] - $::pad_half}]
    set high [expr {[get $name pad_high] + $::pad_half}]
    rect metal1 [expr {$x - 0.45}] $low [expr {$x - 0.13}] $high
    rect metal1 [expr {$x - 0.45}] $low [lindex [pad $name 0 low] 2] [expr {$low + 0.23}]
    rect metal1 [expr {$x - 0.45}] [expr {$high - 0.23}] [lindex [pad $name 1 high] 2] $high
    contact [column $name 0] $::mid_middle
    contact [column $name 2] $::mid_middle
    contact [column $name 1] $::exit_y
    return [expr {$x - 0.29}]
}

# Drain down to a lane under the row, along it and up onto a gate link
proc lane {x y x_end} {
    wire metal2 0.07 $x $::exit_y $x $y
    wire metal2 $::lane_half [expr {$x - 0.07}] $y [expr {$x_end + 0.07}] $y
    wire metal2 0.14 $x_end $y $x_end $::pad_row
    via12 $x_end $::pad_row
}

set links {}
foreach name {xm3 xm4 xm6 xm5} x $stage_x w [list $finger_width $finger_width $third_width $third_width] {
    dict set links $name [half $name $x $w]
}
foreach {first last} {xm3 xm4 xm6 xm5} {
    wire metal2 $band_half [expr {[column $first 0] - 0.14}] $mid_middle [expr {[column $last 2] + 0.14}] $mid_middle
}

# ----------------------------------------------------------------------------
# Loads, interdigitated between dummy strips
# ----------------------------------------------------------------------------

# Strips left to right are a dummy, R1A, R2B, R2A, R1B and a dummy. The A
# halves take XN and XP at the top, with a VSS head between them, the B
# halves take VSS from the dummies, and each pair meets at the bottom.
set load_pitch  [expr {$load_width + $strip_gap}]
set load_bottom [expr {$load_top - 2 * $contact_length - $load_length + 0.16}]
for {set k 0} {$k < 6} {incr k} {
    poly_strip [expr {$load_x + $k * $load_pitch}] $load_bottom $load_width $load_length
}
set second_bottom [expr {$load_top - 2 * $contact_length - $second_length + 0.16}]
box values [grid $second_load_x] [grid $second_bottom] [grid $second_load_x] [grid $second_bottom]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xr34 w $second_width l $second_length nx 6 guard 0

# Dummies covered end to end, and the B halves' tops joined to the dummies,
# the inner one on second metal under the A half's via
set vss_head [expr {$load_top - 1.6}]
foreach {x0 pitch width bottom} [list $load_x $load_pitch $load_width $load_bottom \
        $second_load_x $second_pitch $second_width $second_bottom] {
    set metal [expr {$width - 0.1}]
    foreach k {0 5} {
        set x [expr {$x0 + $k * $pitch + 0.05}]
        rect metal1 $x [expr {$bottom + 0.03}] [expr {$x + $metal}] [expr {$load_top - 0.03}]
    }
    rect metal1 [expr {$x0 + 4 * $pitch + 0.05}] [expr {$load_top - 0.6}] \
        [expr {$x0 + 5 * $pitch + 0.05 + $metal}] [expr {$load_top - 0.03}]
    set left  [expr {$x0 + $width / 2.0}]
    set inner [expr {$x0 + 2 * $pitch + $width / 2.0}]
    via12 $left $vss_head
    via12 $inner $vss_head
    wire metal2 0.16 $left $vss_head $inner $vss_head
}

# Switch pairs, sources on the middle columns or the ends, gates on FAST
device xms12 nfet_01v8 $short_x        $short_y 2 $switch_length 4
device xms34 nfet_01v8 $second_short_x $short_y 2 $switch_length 2
set drain_via  [expr {$short_y + 1.9}]
set source_via [expr {$short_y + 0.7}]
foreach {name fingers} {xms12 4 xms34 2} {
    set left [expr {[column $name 0] - $nmos_column}]
    set low  [expr {[get $name pad_low] - $pad_half}]
    set high [expr {[get $name pad_high] + $pad_half}]
    rect metal1 [expr {$left - 0.45}] [expr {$fast_line_y - 0.15}] [expr {$left - 0.13}] $high
    rect metal1 [expr {$left - 0.45}] $low [lindex [pad $name [expr {$fingers - 2}] low] 2] [expr {$low + 0.23}]
    rect metal1 [expr {$left - 0.45}] [expr {$high - 0.23}] [lindex [pad $name [expr {$fingers - 1}] high] 2] $high
    via13 [expr {$left - 0.29}] $fast_line_y
}

# XP_M and YP_M on first metal between the middle strips' lower ends, XN_M
# and YN_M on second metal between the outer ones
proc load_bottom {first pitch width bottom short outer inner} {
    set a [expr {$first + $pitch + $width / 2.0}]
    set b [expr {$a + $pitch}]
    set c [expr {$b + $pitch}]
    set d [expr {$c + $pitch}]
    rect metal1 [expr {$b - $width / 2.0 + 0.05}] [expr {$bottom + 0.15}] [expr {$c + $width / 2.0 - 0.05}] [expr {$bottom + 0.55}]
    set near [expr {$bottom + 0.35}]
    set far  [expr {$bottom + 1.5}]
    via12 $a $far
    via12 $d $far
    wire metal2 0.16 $a $far $d $far
    via12 [column $short $outer] $::drain_via
    wire metal2 0.14 [column $short $outer] $::drain_via [column $short $outer] $far
    via12 [column $short $inner] $::drain_via
    via12 [column $short $inner] $near
    wire metal2 0.14 [column $short $inner] $::drain_via [column $short $inner] $near
}
load_bottom $load_x $load_pitch $load_width $load_bottom xms12 1 3
load_bottom $second_load_x $second_pitch $second_width $second_bottom xms34 0 2

# Switch sources and the dummies' lower ends down to the substrate ring
foreach {name columns} {xms12 {0 2 4} xms34 {1}} {
    foreach k $columns {
        via12 [column $name $k] $source_via
    }
    set x1 [column $name [lindex $columns 0]]
    set x2 [expr {[column $name [lindex $columns end]] + 0.45}]
    wire metal2 0.16 $x1 $source_via $x2 $source_via
    wire metal2 0.15 $x2 0.25 $x2 $source_via
    via12 $x2 0.25
}
foreach {x0 pitch bottom} [list $load_x $load_pitch $load_bottom $second_load_x $second_pitch $second_bottom] {
    foreach k {0 5} {
        set x [expr {$x0 + $k * $pitch + 0.175}]
        via12 $x [expr {$bottom + 0.4}]
        wire metal2 0.15 $x 0.25 $x [expr {$bottom + 0.4}]
        via12 $x 0.25
    }
}

# ----------------------------------------------------------------------------
# Nets between the stages
# ----------------------------------------------------------------------------

# XN and XP from the input pair's bands to the loads and the second stage.
# XN drops to its load left of the XP band and passes M3 to reach M4's gate.
set xn_drop  [expr {$load_x + $load_pitch + $load_width / 2.0}]
set xp_drop  [expr {$xn_drop + 2 * $load_pitch}]
wire metal2 $band_half [expr {[lindex $xn_columns 0] - 0.14}] $mid_top [expr {[dict get $links xm4] + 0.14}] $mid_top
wire metal2 $band_half [expr {[lindex $xp_columns 0] - 0.14}] $mid_bottom [expr {[dict get $links xm3] + 0.14}] $mid_bottom
wire metal2 $band_half [expr {[column xm12 0] - 0.14}] $mid_middle [expr {[column xm12 $input_fingers] + 0.14}] $mid_middle
via12 [dict get $links xm4] $mid_top
via12 [dict get $links xm3] $mid_bottom
drop $xn_drop $mid_top $load_via
drop $xp_drop $mid_bottom $load_via

# YN from M3 on the low lane to M5, YP from M4 on the high lane to M6
set yn_drop [expr {$second_load_x + 0.175 + $second_pitch}]
set yp_drop [expr {$yn_drop + 2 * $second_pitch}]
lane [column xm3 1] $low_lane [dict get $links xm5]
lane [column xm4 1] $high_lane [dict get $links xm6]
wire metal2 0.07 $yn_drop $low_lane $yn_drop $load_via
via12 $yn_drop $load_via
drop $yp_drop $high_lane $load_via

# ----------------------------------------------------------------------------
# Third-stage mirror, ARM gate and output stage
# ----------------------------------------------------------------------------

# NMOS right under the n-well, gate pads up
set nmos_y [expr {$nmos_top - $mirror_width - $nmos_diff_open}]
device xm78 nfet_01v8 $mirror_x $nmos_y $mirror_width $mirror_length 4 botc 0 {*}$bare
device xmgn nfet_01v8 $nand_n_x [expr {$nmos_top - $finger_width - $nmos_diff}] $finger_width $switch_length 2 {*}$bare
device xmon nfet_01v8 $output_n_x [expr {$nmos_top - $inverter_width - $nmos_diff_open}] $inverter_width $switch_length 1 botc 0
device xmgp pfet_01v8 $nand_x $S 0.42 $switch_length 2 {*}$bare
device xmop pfet_01v8 $output_x $S 8 $switch_length 1 topc 0 {*}$bare

# Sources down to a substrate tap, the gate's NMOS through the mirror's
tap_strip psd psc [expr {$mirror_x - 0.2}] $ground_y $block_width [expr {$ground_y + $ring_width}]
set source_y [expr {$nmos_top - 1.8}]
set mirror_source_y [expr {$nmos_top - 0.75}]
foreach k {0 2 4} {
    contact [column xm78 $k] $mirror_source_y 0
    rect metal1 [expr {[column xm78 $k] - $column_half}] [expr {$ground_y + 0.1}] [expr {[column xm78 $k] + $column_half}] $mirror_source_y
}
contact [column xmgn 0] $source_y 0
wire metal1 0.15 [column xm78 4] $source_y [column xmgn 0] $source_y
extend xmon 0 [expr {$ground_y + 0.1}]

# MIR from M6's drain to the diode's drain and the gate bar, across YN's lane
# on third metal
lassign [pad xm78 0 high] x1 y1
lassign [pad xm78 3 high] - - x2 y2
rect metal1 $x1 $y1 $x2 $y2
set mir_x [column xm78 1]
via23 [column xm6 1] $exit_y
wire metal3 0.15 [column xm6 1] $exit_y [column xm6 1] $mirror_lane
via23 [column xm6 1] $mirror_lane
wire metal2 $lane_half [column xm6 1] $mirror_lane $mir_x $mirror_lane
contact $mir_x $mirror_lane
rect metal1 [expr {$mir_x - $column_half}] $mirror_lane [expr {$mir_x + $column_half}] $y1

# Z from M5's drain on the high lane to the gate's PMOS, and down to the
# mirror's drain and the gate's NMOS
set z_down [column xm78 3]
set z_gate [finger xmgn 1]
lane [column xm5 1] $high_lane [finger xmgp 0]
wire metal2 0.07 $z_down $low_via $z_down $high_lane
contact $z_down $low_via
wire metal2 0.14 $z_down $low_via $z_gate $low_via
wire metal2 0.07 $z_gate $low_via $z_gate [get xmgn pad_high]
via12_flat $z_gate [get xmgn pad_high]

# HITB up out of the gate's PMOS, down its right side to the gate's NMOS,
# and along a lane under the output stage to both of its gates
set hitb_top  [expr {$S + 1.7}]
set hitb_lane [expr {$S - 0.45}]
set hitb_low  [expr {$nmos_top - 0.75}]
set gate_mid  [expr {([get xmgp low] + [get xmgp high]) / 2.0}]
set out_gate  [finger xmop 0]
contact [column xmgp 1] $gate_mid
wire metal2 0.07 [column xmgp 1] $gate_mid [column xmgp 1] $hitb_top
wire metal2 $lane_half [expr {[column xmgp 1] - 0.07}] $hitb_top [expr {$hitb_x + 0.07}] $hitb_top
wire metal2 0.07 $hitb_x $hitb_low $hitb_x $hitb_top
contact [column xmgn 2] $hitb_low
wire metal2 0.16 [column xmgn 2] $hitb_low $hitb_x $hitb_low
wire metal2 $lane_half $hitb_x $hitb_lane $out_gate $hitb_lane
wire metal2 0.07 $out_gate [get xmon pad_high] $out_gate [get xmop pad_low]
via12 $out_gate [get xmop pad_low]
via12_flat $out_gate [get xmon pad_high]

# ARM on third metal round the right of the gate, clear of Z
set arm_via [expr {[column xmgp 2] + 0.27}]
set arm_low [get xmgn pad_low]
lassign [pad xmgp 1 high] x1 y1 x2 y2
rect metal1 $x1 $y1 [expr {$arm_via + 0.13}] $y2
via13 $arm_via [get xmgp pad_high]
wire metal3 0.15 $arm_via [get xmgp pad_high] [expr {$arm_x + 0.15}] [get xmgp pad_high]
wire metal3 0.15 $arm_x $arm_low $arm_x [get xmgp pad_high]
wire metal3 0.15 [finger xmgn 0] $arm_low [expr {$arm_x + 0.15}] $arm_low
via12_flat [finger xmgn 0] $arm_low
via23 [finger xmgn 0] $arm_low

# OUT
set out_high [expr {$S + 1.0}]
set out_low  [expr {$nmos_top - 0.6}]
contact [column xmop 1] $out_high
wire metal2 0.16 [column xmop 1] $out_high $out_x $out_high
wire metal2 0.15 $out_x $out_low $out_x $out_high
via12 [column xmon 1] $out_low
wire metal2 0.16 [column xmon 1] $out_low $out_x $out_low

# VDD of the gate's PMOS from the VDD line and the n-well ring, and of the
# output PMOS from the VDD line
set vdd_line $mid_top
foreach {k y} [list 0 [expr {$vdd_line + 0.16}] 2 [expr {$ring_mid - 0.15}]] {
    set x [column xmgp $k]
    contact $x $gate_mid 0
    rect metal1 [expr {$x - $column_half}] $gate_mid [expr {$x + $column_half}] $y
}
via12 [column xmgp 0] $vdd_line
contact [column xmgp 2] $ring_mid 0
contact [column xmop 0] $vdd_line

# ----------------------------------------------------------------------------
# FAST and its local inverter
# ----------------------------------------------------------------------------

device xmfp pfet_01v8 $inverter_x [expr {$S + 2.0}] 1 $input_length 1 topc 0
device xmfn nfet_01v8 $fast_n_x $fast_n_y 0.5 $switch_length 1 topc 0
set fast_b_high [expr {$S + 4.0}]
set fast_b_low  [expr {[get xmfn high] + 0.45}]

# FAST down from both gates to the line under the load switches
foreach name {xmfp xmfn} {
    lassign [pad $name 0 low] x1 y1 x2 y2
    rect metal1 $x1 $y1 [expr {$fast_x + 0.13}] $y2
    via12 $fast_x [get $name pad_low]
}
wire metal2 0.15 $fast_x $fast_line_y $fast_x [get xmfp pad_low]
via23 $fast_x $fast_line_y
wire metal3 0.15 $fast_x $fast_line_y [expr {$second_short_x - 0.29}] $fast_line_y

# FAST_B from the drains up the line past the tail switches
extend xmfp 0 [expr {$fast_b_high + 0.15}]
rect metal1 [expr {$fast_b_x - 0.15}] [expr {$fast_b_high - 0.15}] [column xmfp 0] [expr {$fast_b_high + 0.15}]
via12 $fast_b_x $fast_b_high
extend xmfn 1 [expr {$fast_b_low + 0.16}]
via12 [column xmfn 1] $fast_b_low
wire metal2 0.15 $fast_b_x $fast_b_low $fast_b_x $fast_b_high
wire metal2 0.16 $fast_b_x $fast_b_low [column xmfn 1] $fast_b_low

# Inverter sources to the left sides of the n-well and substrate rings
set vdd_left [expr {$S + 4.6}]
extend xmfp 1 [expr {$vdd_left + 0.16}]
via12 [column xmfp 1] $vdd_left
set vss_left [expr {$fast_b_low + 0.6}]
extend xmfn 0 [expr {$vss_left + 0.15}]
rect metal1 0.2 [expr {$vss_left - 0.15}] [column xmfn 0] [expr {$vss_left + 0.15}]

# ----------------------------------------------------------------------------
# Tail rows, each drain switch at the left end
# ----------------------------------------------------------------------------

# Drains go down on second metal to their net's track on third metal under
# the row, sources to a VDD band over the row, and the gate pads to VBP.
set tracks [dict create]
set row_base [dict create]
set row_fast [dict create]
set route {}
set y $row_y
foreach row $tail_rows {
    lassign $row name units switch
    set fingers 0
    foreach {net count} $units {
        incr fingers [expr {2 * $count}]
    }
    device $name pfet_01v8 $tail_x $y $finger_width $tail_length $fingers botc 0
    set low   [get $name low]
    set base  [lindex $units 0]
    set track [dict create $base [expr {$y + $track_base}]]
    foreach {net count} [lrange $units 2 end] {
        dict set track $net [expr {$y + $track_fast}]
    }
    dict set row_base $base [dict get $track $base]

    set k 1
    foreach {net count} $units {
        for {set i 0} {$i < $count} {incr i} {
            via12 [column $name $k] [expr {$low + 0.3}]
            lappend route $net [column $name $k] [expr {$low + 0.3}]
            incr k 2
        }
    }
    set vdd_y [expr {$low + 3.3}]
    for {set k 0} {$k <= $fingers} {incr k 2} {
        via12 [column $name $k] $vdd_y
    }
    wire metal2 0.16 $well_x1 $vdd_y [column $name $fingers] $vdd_y
    via12 [expr {$well_x1 + $ring_width / 2.0}] $vdd_y
    wire metal1 $pad_half [lindex [pad $name 0 high] 0] [get $name pad_high] [expr {$vbp_x + 0.15}] [get $name pad_high]

    if {$switch ne ""} {
        lassign $switch sw w fast
        if {![dict exists $track $fast]} {
            dict set track $fast [expr {$y + $track_fast}]
        }
        device $sw pfet_01v8 $switch_x [expr {[get $name high] - $pmos_diff - $w}] $w $switch_length 2
        set via_y [expr {[get $sw low] + 0.2}]
        foreach k {0 1 2} net [list $fast $base $fast] {
            via12 [column $sw $k] $via_y
            lappend route $net [column $sw $k] $via_y
        }
        foreach {k side} {0 low 1 high} {
            lassign [pad $sw $k $side] x1 y1 x2 y2
            rect metal1 [expr {$fast_b_x - 0.15}] $y1 $x2 $y2
        }
        set fast_b_top [lindex [pad $sw 1 high] 3]
        dict set row_fast $fast [dict get $track $fast]
    }

    foreach {net x via_y} $route {
        set track_y [dict get $track $net]
        wire metal2 0.14 $x $via_y $x $track_y
        via23 $x $track_y $track_half
        dict lappend tracks $net,$track_y $x
    }
    set route {}
    set y [expr {$y + $row_pitch}]
}

# Tails down to the stages on fourth metal, and the fast units of the input
# stage joined between their rows
set risers [list TAIL 13.275 TAIL2 24.215 TAIL3 26.315]
foreach {net x} $risers {
    set track_y [dict get $row_base $net]
    riser $x $track_y $mid_middle
    dict lappend tracks $net,$track_y $x
}
set tail_f_x [expr {$tail_x - 0.2}]
set low_f    [dict get $row_fast TAIL_F]
set high_f   [dict get $row_base TAIL_F]
via34 $tail_f_x $low_f $track_half
via34 $tail_f_x $high_f $track_half
wire metal4 0.2 $tail_f_x $low_f $tail_f_x $high_f
dict lappend tracks TAIL_F,$low_f $tail_f_x
dict lappend tracks TAIL_F,$high_f $tail_f_x

dict for {key xs} $tracks {
    lassign [split $key ,] net track_y
    wire metal3 $track_half [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] $track_y \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $track_y
}

# FAST_B past the switches, VBP down the right side
wire metal1 0.15 $fast_b_x [expr {$fast_b_high - 0.15}] $fast_b_x $fast_b_top
set vbp_low  [expr {[get [lindex $tail_rows 0 0] pad_high] - $pad_half}]
set vbp_high [expr {[get [lindex $tail_rows end 0] pad_high] + $pad_half}]
wire metal1 0.15 $vbp_x $vbp_low $vbp_x $vbp_high

# ----------------------------------------------------------------------------
# Rings, n-well tap and VDD lines
# ----------------------------------------------------------------------------

tap_ring nsd nsc $well_x1 $well_y1 $well_x2 $well_y2 $ring_width {top left right}
rect nwell [expr {$well_x1 - $well_margin}] [expr {$well_y1 - $well_margin}] \
    [expr {$well_x2 + $well_margin}] [expr {$well_y2 + $well_margin}]
tap_ring psd psc 0 0 $block_width $block_height $ring_width

# N-well tap across the middle of the tail rows, on local interconnect alone,
# so that every tail finger lies within 15 um of a tap
tap_strip nsd nsc $well_x1 [expr {$row_y + $row_pitch - 1.25}] $well_x2 [expr {$row_y + $row_pitch - 0.75}] 0

via12 [expr {$well_x1 + $ring_width / 2.0}] $vdd_left
wire metal2 0.16 $well_x1 $vdd_left [column xmfp 1] $vdd_left
wire metal2 0.16 [column xmgp 0] $vdd_line $well_x2 $vdd_line
via12 [expr {$well_x2 - $ring_width / 2.0}] $vdd_line

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set ring_top [expr {$well_y2 - $ring_width}]
pin VDD  metal1 [expr {$well_x1 + 1.0}] $ring_top [expr {$well_x1 + 2.0}] $well_y2
pin VSS  metal1 1.0 0 2.0 $ring_width
pin INP  metal1 [expr {$inp_join_x - 0.15}] $S [expr {$inp_join_x + 0.15}] [expr {$S + 1.0}]
pin INN  metal2 [expr {$inn_join_x - 0.15}] $S [expr {$inn_join_x + 0.15}] [expr {$S + 1.0}]
pin VBP  metal1 [expr {$vbp_x - 0.15}] [expr {$vbp_low + 1.0}] [expr {$vbp_x + 0.15}] [expr {$vbp_low + 2.0}]
pin FAST metal2 [expr {$fast_x - 0.15}] [expr {$fast_line_y + 1.0}] [expr {$fast_x + 0.15}] [expr {$fast_line_y + 2.0}]
pin ARM  metal3 [expr {$arm_x - 0.15}] [expr {$nmos_top - 3.0}] [expr {$arm_x + 0.15}] [expr {$nmos_top - 2.0}]
pin OUT  metal2 [expr {$out_x - 0.15}] [expr {$S - 2.0}] [expr {$out_x + 0.15}] [expr {$S - 1.0}]

gds write build/layout/disc.gds
