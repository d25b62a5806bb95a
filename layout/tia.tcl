# ============================================================================
# tia.tcl    Layout of the shunt-feedback TIA
# ============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------

set finger_width   5
set input_length   0.15
set load_length    0.35
set input_fingers  20
set input_dummies  1
set load_fingers   20
set static_fingers 5
set clamp_width    1
set swing_width    4
set rf_width       0.69
set rf_length      9.6
set cf_side        3.6

# ----------------------------------------------------------------------------
# Geometry of the generated devices, from their centers (um)
# ----------------------------------------------------------------------------

# Diffusion column pitch at L=0.15 and L=0.35
set nmos_pitch     0.48
set pmos_pitch     0.64

# Gate contact pads of the 5 um fingers, and the first metal of a column
set pad_near       2.66
set pad_far        2.89
set pad_half       0.145
set gate_near      2.705
set gate_far       2.935
set gate_half      0.155
set column_half    0.115
set clamp_column   0.22

# One-finger device without its lower gate contact: cell height over W,
# diffusion over the cell bottom, gate pad over the diffusion
set swing_cell     0.57
set swing_diff     0.13
set swing_gap      0.16

# Rf strips, end pads and guard ring
set rf_dummy       1.17
set rf_pad_half    0.295
set rf_pad_low     4.745
set rf_pad_high    6.85
set rf_ring        2.165
set rf_ring_y      7.53

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

set nmos_x         12.0
set input_y        5.8
set cascode_y      12.4
set clamp_x        19.0
set clamp_y        13.9
set swing_x        6.38
set swing_bottom   9.365
set load_x         11.5
set static_x       20.5
set pmos_y         22.2
set rf_x           2.6
set rf_y           9.2
set cf_y           6.4

# Rails and buses
set vss_top        1.7
set out_bottom     16.1
set out_top        18.1
set vdd_bottom     25.4
set vdd_top        27.4
set rail_left      19.9
set rail_right     20.8

# Vias cover only the half of a finger that faces its wire, so that source and
# drain second metal never run side by side over the fingers. This cuts the
# coupling of OUT to X and to VDD by about 30 %.
set via_half       0.13
set via_reach      2.3
set via_near       0.2

set tap_width      0.17
set tap_corner     0.48
set well_margin    0.18
set ring_gap       0.3

# ----------------------------------------------------------------------------
# Device columns
# ----------------------------------------------------------------------------

# Via stack and second metal along one diffusion column, out to y_end
proc column {x y_device half y_end} {
    set h $::via_half
    rect metal1 [expr {$x - $h}] [expr {$y_device - $half - 0.05}] [expr {$x + $h}] [expr {$y_device + $half + 0.05}]
    rect via1   [expr {$x - $h}] [expr {$y_device - $half}] [expr {$x + $h}] [expr {$y_device + $half}]
    set y1 [expr {min($y_end, $y_device - $half - 0.05)}]
    set y2 [expr {max($y_end, $y_device + $half + 0.05)}]
    rect metal2 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Device column, with its vias on the half of the finger that faces y_end
proc finger_column {x y_device y_end} {
    set half [expr {($::via_reach - $::via_near) / 2.0}]
    set offset [expr {($::via_reach + $::via_near) / 2.0}]
    if {$y_end < $y_device} {
        set offset [expr {-$offset}]
    }
    column $x [expr {$y_device + $offset}] $half $y_end
}

units microns
snap internal
load tia

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

set input_total [expr {$input_fingers + 2 * $input_dummies}]
set swing_y     [expr {$swing_bottom + ($swing_width + $swing_cell) / 2.0}]

place xm1 $nmos_x  $input_y   sky130_fd_pr__nfet_01v8 w $finger_width l $input_length nf $input_total    guard 0
place xm2 $nmos_x  $cascode_y sky130_fd_pr__nfet_01v8 w $finger_width l $input_length nf $input_fingers  guard 0
place xm5 $clamp_x $clamp_y   sky130_fd_pr__nfet_01v8 w $clamp_width  l $input_length nf 1               guard 0
place xm6 $swing_x $swing_y   sky130_fd_pr__nfet_01v8 w $swing_width  l $input_length nf 1               guard 0 botc 0
place xm4 $load_x   $pmos_y   sky130_fd_pr__pfet_01v8 w $finger_width l $load_length  nf $load_fingers   guard 0
place xm3 $static_x $pmos_y   sky130_fd_pr__pfet_01v8 w $finger_width l $load_length  nf $static_fingers guard 0
place xr1 $rf_x    $rf_y      sky130_fd_pr__res_high_po_0p69 w $rf_width l $rf_length nx 3 guard 1
place xc1 $rf_x    $cf_y      sky130_fd_pr__cap_mim_m3_1 w $cf_side l $cf_side

# ----------------------------------------------------------------------------
# Input device, fingers 2 to 21 of xm1, with one dummy finger at each end
# ----------------------------------------------------------------------------

proc input_column  {k} { expr {$::nmos_x + ($k - $::input_total / 2.0) * $::nmos_pitch} }
proc input_finger  {j} { expr {$::nmos_x + ($j - ($::input_total + 1) / 2.0) * $::nmos_pitch} }
proc cascode_column {k} { expr {$::nmos_x + ($k - $::input_fingers / 2.0) * $::nmos_pitch} }
proc cascode_finger {j} { expr {$::nmos_x + ($j - ($::input_fingers + 1) / 2.0) * $::nmos_pitch} }

set in_x1          [expr {$nmos_x - 6.0}]
set in_x2          [expr {$nmos_x - 5.6}]
set in_low         [expr {$input_y - 3.35}]
set last           [expr {$input_total - 1}]

# Gate strips, even fingers contacted above and odd ones below
rect metal1 $in_x1 [expr {$input_y + $pad_near}] [expr {[input_finger [expr {$last - 1}]] + $pad_half}] [expr {$input_y + $pad_far}]
rect metal1 [expr {[input_finger 3] - $pad_half}] $in_low [expr {[input_finger $last] + $pad_half}] [expr {$input_y - $pad_near}]
rect metal1 $in_x1 $in_low [expr {[input_finger 3] - $pad_half}] [expr {$in_low + 0.25}]
rect metal1 $in_x1 $in_low $in_x2 [expr {$input_y + $pad_far}]

# Dummy gates shorted to their outer diffusions and the sources beside them
rect metal1 [expr {[input_column 0] - $column_half}] [expr {$input_y - $pad_far}] \
    [expr {[input_column 1] + $column_half}] [expr {$input_y - 2.5}]
rect metal1 [expr {[input_column $last] - $column_half}] [expr {$input_y + 2.5}] \
    [expr {[input_column $input_total] + $column_half}] [expr {$input_y + $pad_far}]

# Sources and dummies down to VSS, drains up to the cascode
for {set k 0} {$k <= $input_total} {incr k} {
    set x [input_column $k]
    if {$k % 2 == 0 && $k > 0 && $k < $input_total} {
        finger_column $x $input_y $cascode_y
    } else {
        finger_column $x $input_y [expr {$vss_top - 1.0}]
    }
}

# Drains joined between the input device and the cascode
rect metal2 [expr {[input_column 2] - $via_half}] [expr {$input_y + 3.0}] \
    [expr {[input_column [expr {$last - 1}]] + $via_half}] [expr {$input_y + 3.6}]

# ----------------------------------------------------------------------------
# Cascode
# ----------------------------------------------------------------------------

set vcas_x1        [expr {$nmos_x + 5.2}]
set vcas_x2        [expr {$nmos_x + 5.6}]

rect metal1 [expr {[cascode_finger 2] - $pad_half}] [expr {$cascode_y + $pad_near}] $vcas_x2 [expr {$cascode_y + $pad_far}]
rect metal1 [expr {[cascode_finger 1] - $pad_half}] [expr {$cascode_y - $pad_far}] $vcas_x2 [expr {$cascode_y - $pad_near}]
rect metal1 $vcas_x1 [expr {$cascode_y - $pad_far}] $vcas_x2 [expr {$cascode_y + $pad_far}]

for {set k 0} {$k <= $input_fingers} {incr k} {
    set x [cascode_column $k]
    if {$k % 2 == 0} {
        finger_column $x $cascode_y [expr {$out_bottom + 1.0}]
    } else {
        finger_column $x $cascode_y $input_y
    }
}

# ----------------------------------------------------------------------------
# Sleep clamp
# ----------------------------------------------------------------------------

column [expr {$clamp_x - $clamp_column}] $clamp_y 0.35 [expr {$out_bottom + 1.0}]
rect metal1 [expr {$clamp_x + $clamp_column - $column_half}] [expr {$clamp_y - 0.5}] $rail_left [expr {$clamp_y + 0.5}]
rect metal1 [expr {$clamp_x - $pad_half}] [expr {$clamp_y - 1.4}] [expr {$clamp_x + $pad_half}] [expr {$clamp_y - 0.66}]
rect metal1 [expr {$clamp_x - $pad_half}] [expr {$clamp_y + 0.66}] [expr {$clamp_x + $pad_half}] [expr {$clamp_y + 1.2}]

# ----------------------------------------------------------------------------
# Swing clamp
# ----------------------------------------------------------------------------

# The lower gate contact is left off so that the source can drop straight onto
# the gate strip of the input device. This keeps the added IN metal to about
# 1 um of first metal, clear of the OUT wires.
set swing_low      [expr {$swing_bottom + $swing_diff}]
set swing_high     [expr {$swing_low + $swing_width}]
set swing_source   [expr {$swing_x - $clamp_column}]
set swing_drain    [expr {$swing_x + $clamp_column}]
set swing_pad      [expr {$swing_high + $swing_gap}]

# Source to IN
rect metal1 [expr {$swing_source - $column_half}] [expr {$input_y + $pad_near}] \
    [expr {$swing_source + $column_half}] [expr {$swing_low + 0.1}]

# Gate up to the OUT bus
rect metal1 [expr {$swing_x - 0.28}] $swing_pad [expr {$swing_x + $pad_half}] [expr {$swing_pad + 0.7}]
rect via1   [expr {$swing_x - 0.28}] [expr {$swing_pad + 0.35}] [expr {$swing_x - 0.02}] [expr {$swing_pad + 0.65}]
rect metal2 [expr {$swing_x - 0.28}] [expr {$swing_pad + 0.3}] [expr {$swing_x - 0.02}] [expr {$out_bottom + 0.5}]

# Drain on third metal up to the VDD bus, over the loads
set drain_y1       [expr {$swing_low + 0.1}]
set drain_y2       [expr {$swing_low + 0.7}]
foreach layer {metal1 via1 metal2 via2} {
    rect $layer [expr {$swing_drain - 0.16}] $drain_y1 [expr {$swing_drain + 0.16}] $drain_y2
}
rect metal3 [expr {$swing_drain - 0.2}] [expr {$drain_y1 - 0.05}] [expr {$swing_drain + 0.2}] [expr {$vdd_top - 0.3}]
rect via2   [expr {$swing_drain - 0.16}] [expr {$vdd_top - 1.0}] [expr {$swing_drain + 0.16}] [expr {$vdd_top - 0.4}]

# ----------------------------------------------------------------------------
# Substrate ring round the input device, cascode and clamps
# ----------------------------------------------------------------------------

set nring_x1       [expr {$nmos_x - 6.7}]
set nring_x2       [expr {$rail_right - 0.33}]
set nring_y1       $vss_top
set nring_y2       [expr {$cascode_y + 3.37}]
set bar_y          [expr {$input_y + 3.2}]

ring psd psc $nring_x1 $nring_y1 $nring_x2 $nring_y2 {bottom right}
rect psd    $nring_x1 $bar_y $nring_x2 [expr {$bar_y + $tap_width}]
rect locali $nring_x1 $bar_y $nring_x2 [expr {$bar_y + $tap_width}]
rect psc    [expr {$nring_x1 + $tap_corner}] $bar_y [expr {$nring_x2 - $tap_corner}] [expr {$bar_y + $tap_width}]

# ----------------------------------------------------------------------------
# Loads, with an n-well ring to VDD and a substrate ring to VSS outside it
# ----------------------------------------------------------------------------

proc load_column   {k} { expr {$::load_x + ($k - $::load_fingers / 2.0) * $::pmos_pitch} }
proc load_finger   {j} { expr {$::load_x + ($j - ($::load_fingers + 1) / 2.0) * $::pmos_pitch} }
proc static_column {k} { expr {$::static_x + ($k - $::static_fingers / 2.0) * $::pmos_pitch} }
proc static_finger {j} { expr {$::static_x + ($j - ($::static_fingers + 1) / 2.0) * $::pmos_pitch} }

rect metal1 [expr {[load_finger 1] - $gate_half}] [expr {$pmos_y + $gate_near}] \
    [expr {[load_finger $load_fingers] + $gate_half}] [expr {$pmos_y + $gate_far}]
rect metal1 [expr {[static_finger 1] - $gate_half}] [expr {$pmos_y + $gate_near}] \
    [expr {[static_finger $static_fingers] + $gate_half}] [expr {$pmos_y + $gate_far}]
rect metal1 [expr {[load_finger 1] - $gate_half}] [expr {$pmos_y - $gate_far}] \
    [expr {[load_finger $load_fingers] + $gate_half}] [expr {$pmos_y - $gate_near}]
rect metal1 [expr {[static_finger 1] - $gate_half}] [expr {$pmos_y - $gate_far}] \
    [expr {[static_finger $static_fingers] + $gate_half}] [expr {$pmos_y - $gate_near}]

for {set k 0} {$k <= $load_fingers} {incr k} {
    if {$k % 2 == 0} {
        finger_column [load_column $k] $pmos_y [expr {$vdd_top - 0.5}]
    } else {
        finger_column [load_column $k] $pmos_y [expr {$out_bottom + 1.0}]
    }
}
for {set k 0} {$k <= $static_fingers} {incr k} {
    if {$k % 2 == 0} {
        finger_column [static_column $k] $pmos_y [expr {$vdd_top - 0.5}]
    } else {
        finger_column [static_column $k] $pmos_y [expr {$out_bottom + 1.0}]
    }
}

set wring_x1       [expr {[load_column 0] - 0.145 - 0.5 - $tap_width}]
set wring_x2       [expr {[static_column $static_fingers] + 0.145 + 0.5 + $tap_width}]
set wring_y1       [expr {$pmos_y - 3.3}]
set wring_y2       [expr {$pmos_y + 3.57}]

ring nsd nsc $wring_x1 $wring_y1 $wring_x2 $wring_y2
rect nwell [expr {$wring_x1 - $well_margin}] [expr {$wring_y1 - $well_margin}] \
    [expr {$wring_x2 + $well_margin}] [expr {$wring_y2 + $well_margin}]
rect viali  [expr {$wring_x1 + $tap_corner}] [expr {$wring_y2 - $tap_width}] [expr {$wring_x2 - $tap_corner}] $wring_y2
rect metal1 [expr {$wring_x1 + $tap_corner - 0.06}] [expr {$wring_y2 - 0.25}] [expr {$wring_x2 - $tap_corner + 0.06}] [expr {$wring_y2 + 0.08}]
rect via1   [expr {$wring_x1 + $tap_corner}] [expr {$wring_y2 - 0.215}] [expr {$wring_x2 - $tap_corner}] [expr {$wring_y2 + 0.045}]

set pring_x1       [expr {$wring_x1 - $well_margin - $ring_gap - $tap_width}]
set pring_x2       [expr {$wring_x2 + $well_margin + $ring_gap + $tap_width}]
set pring_y1       [expr {$wring_y1 - $well_margin - $ring_gap - $tap_width}]
set pring_y2       [expr {$wring_y2 + $well_margin + $ring_gap + $tap_width}]

ring psd psc $pring_x1 $pring_y1 $pring_x2 $pring_y2 {bottom top}

# ----------------------------------------------------------------------------
# Feedback resistor with a dummy strip at each side, and Cf
# ----------------------------------------------------------------------------

# Dummy strips tied to the ring at both ends
foreach side {-1 1} {
    foreach end {-1 1} {
        set x1 [expr {$rf_x + $side * ($rf_dummy - $rf_pad_half)}]
        set x2 [expr {$rf_x + $side * $rf_ring}]
        set y1 [expr {$rf_y + $end * ($rf_pad_low + 0.3)}]
        set y2 [expr {$rf_y + $end * ($rf_pad_high - 0.3)}]
        rect metal1 [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    }
}
strap [expr {$rf_x - $rf_ring + $tap_corner}] [expr {$rf_y - $rf_ring_y}] [expr {$rf_x + $rf_ring - $tap_corner}] [expr {$rf_y - $rf_ring_y + $tap_width}]
strap [expr {$rf_x - $rf_ring}] [expr {$rf_y - $rf_ring_y + $tap_corner}] [expr {$rf_x - $rf_ring + $tap_width}] [expr {$rf_y + $rf_ring_y - $tap_corner}]
strap [expr {$rf_x + $rf_ring - $tap_width}] [expr {$rf_y - $rf_ring_y + $tap_corner}] [expr {$rf_x + $rf_ring}] [expr {$rf_y + $rf_ring_y - $tap_corner}]

# Rf to OUT
column $rf_x [expr {$rf_y + ($rf_pad_low + $rf_pad_high) / 2.0}] 0.8 [expr {$out_bottom + 1.0}]

# Rf to FB and up to the top plate of Cf
set fb_y1          [expr {$rf_y - 6.75}]
set fb_y2          [expr {$rf_y - 6.15}]
rect via1   [expr {$rf_x - 0.2}] $fb_y1 [expr {$rf_x + 0.2}] $fb_y2
rect metal2 [expr {$rf_x - 0.3}] [expr {$fb_y1 - 0.05}] [expr {$rf_x + 0.3}] [expr {$fb_y2 + 0.05}]
rect via2   [expr {$rf_x - 0.2}] $fb_y1 [expr {$rf_x + 0.2}] $fb_y2
rect metal3 [expr {$rf_x - 0.3}] [expr {$fb_y1 - 0.05}] [expr {$rf_x + 0.3}] [expr {$fb_y2 + 0.05}]
rect via3   [expr {$rf_x - 0.2}] $fb_y1 [expr {$rf_x + 0.2}] $fb_y2
rect metal4 [expr {$rf_x - 0.4}] [expr {$fb_y1 - 0.05}] [expr {$rf_x + 0.4}] $cf_y

# Bottom plate of Cf up to the OUT bus
rect metal3 [expr {$rf_x + 1.7}] $cf_y [expr {$rf_x + 2.73}] $out_top
rect via2   [expr {$rf_x + 1.85}] [expr {$out_bottom + 0.2}] [expr {$rf_x + 2.55}] [expr {$out_top - 0.2}]

# ----------------------------------------------------------------------------
# Rails and OUT bus
# ----------------------------------------------------------------------------

set vss_x1         [expr {$rf_x - $rf_ring}]
rect metal1 $vss_x1 0 $rail_right $vss_top
rect metal2 $vss_x1 0 $rail_right $vss_top
rect via1   [expr {$vss_x1 + 0.2}] 0.2 [expr {$rail_right - 0.2}] [expr {$vss_top - 0.2}]
rect metal1 $rail_left 0 $rail_right [expr {$pring_y1 + $tap_width + 0.03}]

rect metal2 [expr {$rf_x - 0.5}] $out_bottom [expr {$pring_x2 - 1.0}] $out_top
rect metal2 $pring_x1 $vdd_bottom $pring_x2 $vdd_top

# ----------------------------------------------------------------------------
# Ports, in the order of the configuration
# ----------------------------------------------------------------------------

pin VDD   metal2 $pring_x1 $vdd_bottom [expr {$pring_x1 + 1.0}] $vdd_top
pin VSS   metal2 $vss_x1 0 [expr {$vss_x1 + 1.0}] $vss_top
pin IN    metal1 $in_x1 $in_low $in_x2 [expr {$input_y + $pad_far}]
pin FB    metal2 [expr {$rf_x - 0.3}] [expr {$fb_y1 - 0.05}] [expr {$rf_x + 0.3}] [expr {$fb_y2 + 0.05}]
pin OUT   metal2 [expr {$rf_x - 0.5}] $out_bottom [expr {$rf_x + 0.5}] $out_top
pin VBP   metal1 [expr {[static_finger 1] - $gate_half}] [expr {$pmos_y + $gate_near}] [expr {[static_finger 1] + $gate_half}] [expr {$pmos_y + $gate_far}]
pin VBP4  metal1 [expr {[load_finger 1] - $gate_half}] [expr {$pmos_y + $gate_near}] [expr {[load_finger 1] + $gate_half}] [expr {$pmos_y + $gate_far}]
pin VCAS  metal1 $vcas_x1 [expr {$cascode_y - $pad_far}] $vcas_x2 [expr {$cascode_y + $pad_far}]
pin SLEEP metal1 [expr {$clamp_x - $pad_half}] [expr {$clamp_y - 1.4}] [expr {$clamp_x + $pad_half}] [expr {$clamp_y - 0.66}]

gds write build/layout/tia.gds
