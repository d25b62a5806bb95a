# ============================================================================
# inject.tcl    Layout of the test-pulse injector
# ============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Sizes, as in the schematic (um)
# ----------------------------------------------------------------------------

set pull_finger    5
set pull_fingers   6
set pull_length    0.15
set n1_width       1
set n2_width       2
set n_length       0.15
set p1_width       2
set p2_width       8
set p_length       0.25
set res_width      0.35
set res_strips     41
set res_length     28
set hold_side      18
set inject_side    3.4

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

set block_x2       44.1
set block_y2       34.8
set ring_width     0.5

set res_x          2.0
set res_y          17.58
set hold_x         14.0
set hold_y         22.0
set inject_x       30.0
set inject_y       30.5

set pull_x         41.0
set pull_y         29.0
set inv1_x         39.0
set inv2_x         41.4
set nmos_top       24.9
set pmos_top       20.5
set gap_y          21.93
set cal_y          22.45

set nring_x1       37.9
set nring_x2       42.57
set nring_y1       10.9
set nring_y2       21.37

# ----------------------------------------------------------------------------
# Geometry of the generated devices, from their centers (um)
# ----------------------------------------------------------------------------

set strip_pitch    0.83
set head_offset    1.0
set head_half      0.125
set nmos_pitch     0.48
set nmos_column    0.22
set pmos_column    0.27
set pad_near_n     0.16
set pad_far_n      0.39
set pad_near_p     0.205
set pad_half       0.145
set plate_x        9.93
set top_plate_y    8.805
set inject_plate_x 2.63
set inject_top_x1  -2.235
set inject_top_x2  0.775
set inject_top_y   1.505

# Wires
set column_half    0.13
set band_gap       0.2
set tap_width      0.17
set well_margin    0.18

# ----------------------------------------------------------------------------
# Drops and pads
# ----------------------------------------------------------------------------

# Via1 with a vertical second-metal line from y1 to y2
proc drop {x y1 y2} {
    cut via1 $x $y1 $::column_half [along via1]
    rect metal2 [expr {$x - $::column_half}] [expr {$y1 - $::column_half}] [expr {$x + $::column_half}] $y2
}

# Unused gate pad, widened to the least first-metal area
proc spare_pad {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.115}] [expr {$x + 0.19}] [expr {$y + 0.115}]
}

units microns
snap internal
drc off
load inject

# ----------------------------------------------------------------------------
# Hold resistor, series strips with VCAL at the first bottom end and INJ at
# the last top end
# ----------------------------------------------------------------------------

set res_span  [expr {($res_strips - 1) * $strip_pitch}]
place xr_hold [expr {$res_x + $res_span / 2.0}] $res_y sky130_fd_pr__res_high_po_0p35 \
    w $res_width l $res_length nx $res_strips guard 0

set head_top    [expr {$res_y + $res_length / 2.0 + $head_offset}]
set head_bottom [expr {$res_y - $res_length / 2.0 - $head_offset}]
for {set j 0} {$j < $res_strips - 1} {incr j} {
    set x1 [expr {$res_x + $j * $strip_pitch - $head_half}]
    set x2 [expr {$res_x + ($j + 1) * $strip_pitch + $head_half}]
    set y  [expr {$j % 2 == 0 ? $head_top : $head_bottom}]
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}
set res_last [expr {$res_x + $res_span}]

# ----------------------------------------------------------------------------
# Hold capacitor and CINJ, bottom plates on INJ
# ----------------------------------------------------------------------------

place xc_hold $hold_x   $hold_y   sky130_fd_pr__cap_mim_m3_1 w $hold_side   l $hold_side
place xcinj   $inject_x $inject_y sky130_fd_pr__cap_mim_m3_1 w $inject_side l $inject_side

# Bottom plates joined on metal3, and the INJ bar out to the pull-down
set inj_y1  [expr {$head_top - 0.58}]
set inj_y2  [expr {$head_top + 0.32}]
rect metal3 [expr {$hold_x + $plate_x - 0.3}] [expr {$inject_y - 1.5}] \
    [expr {$inject_x - $inject_plate_x + 0.3}] [expr {$inject_y + 0.5}]
rect metal3 [expr {$inject_x + $inject_plate_x - 0.3}] $inj_y1 [expr {$pull_x + 1.6}] $inj_y2

# Last strip up to the bar
cut via1   $res_last $head_top 0.13
rect metal2 [expr {$res_last - 0.2}] [expr {$head_top - 0.23}] [expr {$res_last + 0.2}] [expr {$head_top + 0.23}]
cut via2   $res_last $head_top 0.14

# Top plate of the hold capacitor up to the ring on metal4, then down to it
set vss_x   [expr {$hold_x - 1.5}]
set vss_y   [expr {$block_y2 - $ring_width / 2.0}]
rect metal4 [expr {$vss_x - 0.5}] [expr {$hold_y + $top_plate_y - 1.0}] [expr {$vss_x + 0.5}] [expr {$vss_y + 0.25}]
cut via3    $vss_x $vss_y 0.16
rect metal3 [expr {$vss_x - 0.45}] [expr {$vss_y - 0.25}] [expr {$vss_x + 0.45}] [expr {$vss_y + 0.25}]
cut via2    $vss_x $vss_y 0.14
rect metal2 [expr {$vss_x - 0.45}] [expr {$vss_y - 0.2}] [expr {$vss_x + 0.45}] [expr {$vss_y + 0.2}]
cut via1    $vss_x $vss_y 0.13

# ----------------------------------------------------------------------------
# Pull-down, drains on INJ above its middle and sources on VSS below
# ----------------------------------------------------------------------------

place xm_pull $pull_x $pull_y sky130_fd_pr__nfet_01v8 \
    w $pull_finger l $pull_length nf $pull_fingers guard 0

proc pull_column {k} {
    expr {$::pull_x + ($k - $::pull_fingers / 2.0) * $::nmos_pitch}
}
proc pull_gate {j} {
    expr {$::pull_x + ($j - ($::pull_fingers - 1) / 2.0) * $::nmos_pitch}
}

set half        [expr {$pull_finger / 2.0}]
set band_low    [list [expr {$pull_y - $half + 0.2}] [expr {$pull_y - $band_gap / 2.0 - 0.1}]]
set band_high   [list [expr {$pull_y + $band_gap / 2.0 + 0.1}] [expr {$pull_y + $half - 0.2}]]
set band_left   [expr {$inv1_x - $nmos_column - 0.18}]
set ring_inner  [expr {$block_x2 - $ring_width}]

for {set k 0} {$k <= $pull_fingers} {incr k} {
    set x [pull_column $k]
    if {$k % 2 == 0} {
        lassign $band_low y1 y2
    } else {
        lassign $band_high y1 y2
    }
    via via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}
rect metal2 $band_left [lindex $band_low 0] $block_x2 [lindex $band_low 1]
via via1 [expr {$ring_inner + 0.12}] [expr {[lindex $band_low 0] + 0.05}] \
    [expr {$block_x2 - 0.12}] [expr {[lindex $band_low 1] - 0.05}]
rect metal2 [expr {[pull_column 0] - 0.25}] [lindex $band_high 0] \
    [expr {[pull_column $pull_fingers] + 0.25}] [lindex $band_high 1]

# INJ band up to the bar, with via2 over the source strips between the vias
rect metal3 [expr {[pull_column 1] - 0.2}] [lindex $band_high 0] [expr {$pull_x + 1.6}] $inj_y2
foreach k {2 4} {
    set x [pull_column $k]
    via via2 [expr {$x - 0.14}] [expr {[lindex $band_high 0] + 0.1}] [expr {$x + 0.14}] [expr {[lindex $band_high 1] - 0.1}]
}

# Gate pads alternate between top and bottom. Both rows join on the right.
set pad_top     [expr {$pull_y + $half + $pad_near_n}]
set pad_bottom  [expr {$pull_y - $half - $pad_far_n}]
set side_x1     [expr {[pull_column $pull_fingers] + 0.33}]
set side_x2     [expr {$side_x1 + 0.3}]
rect metal1 [expr {[pull_gate 1] - $pad_half}] $pad_top $side_x2 [expr {$pad_top + 0.23}]
rect metal1 [expr {[pull_gate 0] - $pad_half}] $pad_bottom $side_x2 [expr {$pad_bottom + 0.23}]
rect metal1 $side_x1 $pad_bottom $side_x2 [expr {$pad_top + 0.23}]

# ----------------------------------------------------------------------------
# CAL buffer, each inverter an NMOS above a PMOS with their gates joined
# between them
# ----------------------------------------------------------------------------

set n1_y [expr {$nmos_top - $n1_width / 2.0}]
set n2_y [expr {$nmos_top - $n2_width / 2.0}]
set p1_y [expr {$pmos_top - $p1_width / 2.0}]
set p2_y [expr {$pmos_top - $p2_width / 2.0}]

place xmn1 $inv1_x $n1_y sky130_fd_pr__nfet_01v8 w $n1_width l $n_length nf 1 guard 0
place xmn2 $inv2_x $n2_y sky130_fd_pr__nfet_01v8 w $n2_width l $n_length nf 1 guard 0
place xmp1 $inv1_x $p1_y sky130_fd_pr__pfet_01v8 w $p1_width l $p_length nf 1 guard 0
place xmp2 $inv2_x $p2_y sky130_fd_pr__pfet_01v8 w $p2_width l $p_length nf 1 guard 0

# Gates, from the PMOS top pad to the NMOS bottom pad
foreach x [list $inv1_x $inv2_x] width [list $n1_width $n2_width] {
    set y1 [expr {$pmos_top + $pad_near_p}]
    set y2 [expr {$nmos_top - $width - $pad_near_n}]
    rect metal1 [expr {$x - $pad_half}] $y1 [expr {$x + $pad_half}] $y2
    spare_pad $x [expr {$nmos_top + $pad_near_n + 0.115}]
}
spare_pad $inv1_x [expr {$pmos_top - $p1_width - $pad_near_p - 0.115}]
spare_pad $inv2_x [expr {$pmos_top - $p2_width - $pad_near_p - 0.115}]

# CAL enters the first gate from the left
set cal_x1 [expr {$nring_x1 - 0.3}]
rect metal1 $cal_x1 [expr {$cal_y - 0.15}] $inv1_x [expr {$cal_y + 0.15}]

# CAL_B, first drains to the second gate
set drain1_x [expr {$inv1_x + $nmos_column}]
set n_via_y  [expr {$nmos_top - 0.5}]
set p_via_y  [expr {$pmos_top - 0.5}]
cut via1 $drain1_x $n_via_y $column_half [along via1]
cut via1 [expr {$inv1_x + $pmos_column}] $p_via_y $column_half [along via1]
rect metal2 [expr {$drain1_x - $column_half}] [expr {$p_via_y - $column_half}] \
    [expr {$inv1_x + $pmos_column + $column_half}] [expr {$n_via_y + $column_half}]
set jog_x [expr {$inv2_x - 0.35}]
rect metal2 [expr {$drain1_x - $column_half}] [expr {$gap_y - 0.13}] [expr {$jog_x + 0.13}] [expr {$gap_y + 0.13}]
cut via1 $jog_x $gap_y 0.13
rect metal1 [expr {$jog_x - 0.13}] [expr {$gap_y - 0.13}] [expr {$inv2_x + $pad_half}] [expr {$gap_y + 0.13}]

# PULL, second drains up to the bottom pad row of the pull-down
set drain2_x [expr {$inv2_x + $nmos_column}]
set pull_via [expr {$pad_bottom - 0.25}]
cut via1 $drain2_x $n_via_y $column_half [along via1]
cut via1 [expr {$inv2_x + $pmos_column}] $p_via_y $column_half [along via1]
rect metal2 [expr {$drain2_x - $column_half}] [expr {$p_via_y - $column_half}] \
    [expr {$inv2_x + $pmos_column + $column_half}] [expr {$n_via_y + $column_half}]
rect metal2 [expr {$drain2_x - $column_half}] $n_via_y [expr {$drain2_x + $column_half}] [expr {$pull_via + 0.13}]
cut via1 $drain2_x $pull_via 0.13
rect metal1 [expr {$drain2_x - 0.19}] [expr {$pull_via - 0.13}] [expr {$drain2_x + 0.19}] [expr {$pad_bottom + 0.23}]

# NMOS sources up to the VSS band
foreach x [list $inv1_x $inv2_x] {
    drop [expr {$x - $nmos_column}] $n_via_y [lindex $band_low 1]
}

# ----------------------------------------------------------------------------
# N-well with its n+ ring, VDD rail on its bottom side
# ----------------------------------------------------------------------------

ring nsd nsc $nring_x1 $nring_y1 $nring_x2 $nring_y2 {bottom} 0.06
rect nwell [expr {$nring_x1 - $well_margin}] [expr {$nring_y1 - $well_margin}] \
    [expr {$nring_x2 + $well_margin}] [expr {$nring_y2 + $well_margin}]

set vdd_y [expr {$nring_y1 + $tap_width / 2.0}]
set source1_x [expr {$inv1_x - $pmos_column}]
set source2_x [expr {$inv2_x - $pmos_column}]
foreach x [list $source1_x $source2_x] width [list $p1_width $p2_width] {
    cut via1 $x [expr {$pmos_top - $width + 0.5}] $column_half [along via1]
    rect metal2 [expr {$x - $column_half}] [expr {$vdd_y - 0.2}] [expr {$x + $column_half}] [expr {$pmos_top - $width + 0.63}]
    cut via1 $x $vdd_y $column_half
}
rect metal2 [expr {$source1_x - 0.4}] [expr {$vdd_y - 0.2}] [expr {$source2_x + $column_half}] [expr {$vdd_y + 0.2}]

# ----------------------------------------------------------------------------
# Substrate ring round the block
# ----------------------------------------------------------------------------

tap_ring psd psc 0 0 $block_x2 $block_y2 $ring_width

# ----------------------------------------------------------------------------
# Ports, and INJ for probes
# ----------------------------------------------------------------------------

pin VDD  metal2 [expr {$source1_x - 0.4}] [expr {$vdd_y - 0.2}] $source1_x [expr {$vdd_y + 0.2}]
pin VSS  metal1 0 0 1.0 $ring_width
pin IN   metal4 [expr {$inject_x + $inject_top_x1}] [expr {$inject_y - $inject_top_y}] \
    [expr {$inject_x + $inject_top_x2}] [expr {$inject_y + $inject_top_y}]
pin CAL  metal1 $cal_x1 [expr {$cal_y - 0.15}] [expr {$cal_x1 + 0.5}] [expr {$cal_y + 0.15}]
pin VCAL metal1 [expr {$res_x - $head_half}] [expr {$head_bottom - 0.5}] [expr {$res_x + $head_half}] [expr {$head_bottom + 0.5}]
pin INJ  metal3 [expr {$pull_x + 0.6}] $inj_y1 [expr {$pull_x + 1.6}] $inj_y2

gds write build/layout/inject.gds
