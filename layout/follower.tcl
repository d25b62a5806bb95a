# ============================================================================
# follower.tcl    Follower and sink from the kit's generators
# ============================================================================

source [file join [file dirname [info script]] draw.tcl]

# Device sizes, as in the schematic (W is the total width)
set follower_w     40
set follower_nf    8
set follower_l     0.15
set sink_w         120
set sink_nf        30
set sink_l         1

# Wiring
set band_gap       0.30
set bar_width      0.50
set device_gap     1.50
set ring_width     0.50
set ring_space     0.80

# Generator geometry: strip and pad centres from the device edge, half widths
set strip_inset    0.145
set pad_inset      0.165
set metal_half     0.115
set pad_reach      0.145
set gate_overhang  0.13

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

units microns
snap internal
drc off
load follower

set follower_finger [expr {$follower_w / double($follower_nf)}]
set sink_finger     [expr {$sink_w / double($sink_nf)}]
set sink_total      [expr {$sink_nf + 2}]

# Gate pads of the short follower alternate between top and bottom.
set m1 [place_corner xm1 0 0 sky130_fd_pr__nfet_01v8_lvt \
        w $follower_finger l $follower_l nf $follower_nf guard 0]
lassign $m1 m1_x1 m1_y1 m1_x2 m1_y2
set center [expr {($m1_y1 + $m1_y2) / 2.0}]

# Sink with one dummy finger at each end, gate pads at the bottom
set m2 [place_corner xm2 [expr {$m1_x2 + $device_gap}] 0 sky130_fd_pr__nfet_01v8 \
        w $sink_finger l $sink_l nf $sink_total guard 0 topc 0 botc 1]
lassign $m2 m2_x1 m2_y1 m2_x2 m2_y2
set shift [grid [expr {$center + $sink_finger / 2.0 + $gate_overhang - $m2_y2}]]
select cell xm2
move n ${shift}um
select clear
set m2_y1 [expr {$m2_y1 + $shift}]
set m2_y2 [expr {$m2_y2 + $shift}]

set m1_pitch [expr {($m1_x2 - $m1_x1 - 2 * $strip_inset) / $follower_nf}]
set m2_pitch [expr {($m2_x2 - $m2_x1 - 2 * $strip_inset) / $sink_total}]

proc strip_x {x1 pitch j} {
    return [expr {$x1 + $::strip_inset + $j * $pitch}]
}

proc gate_x {x1 pitch k} {
    return [expr {$x1 + $::strip_inset + ($k + 0.5) * $pitch}]
}

# ----------------------------------------------------------------------------
# Source and drain bands on metal2
# ----------------------------------------------------------------------------

set half      [expr {min($follower_finger, $sink_finger) / 2.0}]
set upper_y1  [expr {$center + $band_gap / 2.0}]
set upper_y2  [expr {$center + $half - 0.05}]
set lower_y1  [expr {$center - $half + 0.05}]
set lower_y2  [expr {$center - $band_gap / 2.0}]

proc band_via {x y1 y2} {
    via via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

# Follower: drains to VDD on even strips, sources to OUT on odd strips
for {set j 0} {$j <= $follower_nf} {incr j} {
    set x [strip_x $m1_x1 $m1_pitch $j]
    if {$j % 2 == 0} {
        band_via $x $lower_y1 $lower_y2
    } else {
        band_via $x $upper_y1 $upper_y2
    }
}

# Sink: sources to VSS on odd strips, drains to OUT on even strips. Each
# dummy takes the net of its inner neighbour, so its channel is shorted.
set last [expr {$sink_total}]
for {set j 0} {$j <= $last} {incr j} {
    set x [strip_x $m2_x1 $m2_pitch $j]
    set k $j
    if {$j == 0} {set k 1}
    if {$j == $last} {set k [expr {$last - 1}]}
    if {$k % 2 == 1} {
        band_via $x $lower_y1 $lower_y2
    } else {
        band_via $x $upper_y1 $upper_y2
    }
}

set m1_left   [expr {[strip_x $m1_x1 $m1_pitch 0] - 0.25}]
set m1_right  [expr {[strip_x $m1_x1 $m1_pitch $follower_nf] + 0.25}]
set m2_left   [expr {[strip_x $m2_x1 $m2_pitch 0] - 0.25}]
set m2_right  [expr {[strip_x $m2_x1 $m2_pitch $last] + 0.25}]

rect m2 $m1_left $upper_y1 $m2_right $upper_y2
rect m2 $m1_left $lower_y1 $m1_right $lower_y2

# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

# IN: pad rows above and below the follower, joined at its left side
set pad_low   [expr {$m1_y1 + $pad_inset}]
set pad_high  [expr {$m1_y2 - $pad_inset}]
set in_x1     [expr {$m1_x1 - 0.30 - $bar_width}]
set in_x2     [expr {[gate_x $m1_x1 $m1_pitch [expr {$follower_nf - 1}]] + $pad_reach}]
set in_y1     [expr {$pad_low - $metal_half - $bar_width}]
set in_y2     [expr {$pad_high + $metal_half + $bar_width}]
rect m1 $in_x1 $in_y1 $in_x2 [expr {$pad_low + $metal_half}]
rect m1 $in_x1 [expr {$pad_high - $metal_half}] $in_x2 $in_y2
rect m1 $in_x1 $in_y1 [expr {$in_x1 + $bar_width}] $in_y2

# VBN: pad row below the sink, dummies excluded
set pad_sink  [expr {$m2_y1 + $pad_inset}]
set vbn_x1    [expr {[gate_x $m2_x1 $m2_pitch 1] - $pad_reach}]
set vbn_x2    [expr {[gate_x $m2_x1 $m2_pitch $sink_nf] + $pad_reach}]
set vbn_y1    [expr {$pad_sink - $metal_half - $bar_width}]
rect m1 $vbn_x1 $vbn_y1 $vbn_x2 [expr {$pad_sink + $metal_half}]

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------

set ring_x1   [expr {$in_x1 - $ring_space}]
set ring_x2   [expr {$m2_x2 + $ring_space}]
set ring_y1   [expr {min($in_y1, $vbn_y1) - $ring_space}]
set ring_y2   [expr {max($in_y2, $m2_y2) + $ring_space}]

set outer_x1  [expr {$ring_x1 - $ring_width}]
set outer_x2  [expr {$ring_x2 + $ring_width}]
set outer_y1  [expr {$ring_y1 - $ring_width}]
set outer_y2  [expr {$ring_y2 + $ring_width}]
tap_ring psd psc $outer_x1 $outer_y1 $outer_x2 $outer_y2 $ring_width

# Dummy gates. A dummy at a VSS end goes down to the ring. With an odd
# finger count one end is OUT, and that dummy's gate is tied to OUT, because
# LVS drops a dummy only when its gate, source and drain share one net.
set diff_bottom [expr {$center - $sink_finger / 2.0}]
foreach {k outer} [list 0 0 [expr {$sink_total - 1}] $last] {
    set x [gate_x $m2_x1 $m2_pitch $k]
    if {$k == 0 || $sink_nf % 2 == 0} {
        rect m1 [expr {$x - $pad_reach}] $ring_y1 [expr {$x + $pad_reach}] [expr {$pad_sink + $metal_half}]
    } else {
        set strip [strip_x $m2_x1 $m2_pitch $outer]
        rect m1 [expr {$x - $pad_reach}] [expr {$pad_sink - $metal_half}] [expr {$strip + $metal_half}] [expr {$pad_sink + $metal_half}]
        rect m1 [expr {$strip - $metal_half}] [expr {$pad_sink - $metal_half}] [expr {$strip + $metal_half}] [expr {$diff_bottom + 0.3}]
    }
}

# VSS band out to the ring
rect m2 $m2_left $lower_y1 $outer_x2 $lower_y2
via via1 [expr {$ring_x2 + 0.07}] [expr {$lower_y1 + 0.05}] [expr {$outer_x2 - 0.07}] [expr {$lower_y2 - 0.05}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin VDD m2 $m1_left $lower_y1 $m1_right $lower_y2 1
pin VSS m2 $ring_x2 $lower_y1 $outer_x2 $lower_y2 2
pin IN  m1 $in_x1 [expr {$pad_high - $metal_half}] $in_x2 $in_y2 3
pin OUT m2 $m1_left $upper_y1 $m2_right $upper_y2 4
pin VBN m1 $vbn_x1 $vbn_y1 $vbn_x2 [expr {$pad_sink + $metal_half}] 5

gds write build/layout/follower.gds
