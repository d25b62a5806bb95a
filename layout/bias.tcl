# ============================================================================
# bias.tcl    Layout of the constant-gm reference and bias lines
# ============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Device rows, left to right (um)
# ----------------------------------------------------------------------------

# Each group is a list of devices: instance, W, L, fingers, gate, and the nets
# of the diffusion columns. A device whose gate is the rail is a dummy.
set pmos_groups {
    startup {
        {xms1  0.42 0.15 1 SLEEP        {VDD kick_p}}
        {xms2  0.42 8    1 nmirror      {kick_p kick}}
    }
    logic {
        {xmls1 1    0.15 1 SLEEP        {VDD sleep_b}}
        {xmlp1 1    0.15 1 SPEED        {VDD speed_b}}
        {xmlf1 1    0.15 1 SPEED        {VDD fast_b}}
        {xmlf2 1    0.15 1 sleep_b      {VDD fast_b}}
        {xmlf5 2    0.15 1 fast_b       {VDD fast}}
    }
    switches {
        {xmc5  1    0.15 1 sleep_b      {VDD pmirror}}
        {xmn9  1    0.15 1 SPEED        {VDD pmirror_fast}}
        {xmn8  1    0.15 1 speed_b      {pmirror pmirror_fast}}
    }
    mirror {
        {xdp1  4    0.5  1 VDD          {VDD VDD}}
        {xmn2  4    0.5  2 pmirror_fast {VDD VBN VDD}}
        {xmn1  4    0.5  2 pmirror      {VDD VBN VDD}}
        {xmc1  4    0.5  1 pmirror      {VDD nmirror}}
        {xmc2  4    0.5  1 pmirror      {VDD pmirror}}
        {xmk1  4    0.5  4 pmirror      {VDD VCAS VDD VCAS VDD}}
        {xdp2  4    0.5  1 VDD          {VDD VDD}}
    }
    vbp {
        {xdp3  4    1    1 VDD          {VDD VDD}}
        {xmp1  4    1    2 VBP          {VDD VBP VDD}}
        {xdp4  4    1    1 VDD          {VDD VDD}}
    }
    lines {
        {xmp7  1    0.15 1 sleep_b      {VDD VBP}}
        {xmt1  2.4  0.35 1 vbp_tia_ref  {VDD vbp_tia_ref}}
        {xmt3  1    0.15 1 sleep_b      {VDD VBP_TIA}}
        {xmt6  2    0.15 1 fast         {VDD VBP_TIA4}}
        {xmt5  4    0.15 1 fast_b       {VBP_TIA4 vbp_tia4_filtered}}
    }
}

set nmos_groups {
    startup {
        {xms3  1    0.5  1 nmirror      {VSS kick}}
        {xms4  0.5  0.15 1 SLEEP        {VSS kick}}
        {xms5  1    0.5  1 kick         {VSS pmirror}}
    }
    logic {
        {xmls2 0.5  0.15 1 SLEEP        {VSS sleep_b}}
        {xmlp2 0.5  0.15 1 SPEED        {VSS speed_b}}
        {xmlf4 1    0.15 1 sleep_b      {VSS fast_n}}
        {xmlf3 1    0.15 1 SPEED        {fast_n fast_b}}
        {xmlf6 1    0.15 1 fast_b       {VSS fast}}
    }
    switches {
        {xmc6  1    0.15 1 SLEEP        {VSS nmirror}}
        {xmn3  1    0.15 1 SPEED        {pmirror pmirror_fast}}
    }
    mirror {
        {xdn1  4    0.5  1 VSS          {VSS VSS}}
        {xmt2  4    0.5  4 nmirror      {VSS vbp_tia_ref VSS vbp_tia_ref VSS}}
        {xmp4  4    0.5  2 nmirror      {VSS VBP VSS}}
        {xmc4  4    0.5  4 nmirror      {core_r pmirror core_r pmirror core_r}}
        {xmc3  4    0.5  1 nmirror      {VSS nmirror}}
        {xmp5  4    0.5  2 nmirror      {VSS VBP VSS}}
        {xdn2  4    0.5  1 VSS          {VSS VSS}}
    }
    vbn {
        {xdn3  4    1    1 VSS          {VSS VSS}}
        {xmn4  4    1    4 VBN          {VSS VBN VSS VBN VSS}}
        {xmn5  4    1    2 VBN          {VSS vbn_slow VSS}}
        {xdn4  4    1    1 VSS          {VSS VSS}}
    }
    lines {
        {xmn7  1    0.15 1 SLEEP        {VSS VBN}}
        {xmn6  1    0.15 1 speed_b      {VBN vbn_slow}}
        {xmt4  4    0.15 1 fast         {vbp_tia4_filtered VBP_TIA4}}
        {xmk2  2    0.15 1 VCAS         {vcas_r VCAS}}
        {xmk3  1    0.15 1 SLEEP        {VSS VCAS}}
    }
}

# ----------------------------------------------------------------------------
# Resistors (um)
# ----------------------------------------------------------------------------

# RF1 is four 22 um units in series and RF4 a fifth, between two dummy strips.
# RC1 and RK1 are drawn straight. Split in two, RC1 would gain 3.5 % from
# the extra contact head, and the reference current, which goes as 1/R^2,
# would fall by about 7 %.
set filter_width   0.35
set filter_unit    22
set filter_units   5
set core_width     1
set rc1_length     32
set rk1_length     30

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

set block_height   38.5
set ring_width     0.5
set row_x          13.0
set nmos_y         1.3
set pmos_y         36.1
set device_gap     1.0
set group_gap      1.6
set startup_gap    4.0
set well_margin    0.18
set well_space     0.6
set pad_space      0.4
set resistor_gap   2.0
set core_gap       1.5
set strip_gap      0.48

# Tracks on metal3 from the top down. The PMOS row and the resistors' upper
# ends reach the upper tracks, the NMOS row and the lower ends the lower
# ones, so no two metal2 stubs can meet. A net with both has one metal2
# connector at the left, beside the port labels.
#
# nmirror lies between lines that stay low while the supply ramps. Beside
# kick and SPEED, its coupling alone started a core without MS5 at ss_cold.
set track_top      30.2
set track_pitch    0.64
set track_half     0.17
set stub_half      0.14
set label_x        1.2
set connector_x    2.6
set connector_pitch 0.56

set upper_tracks {
    VBP_TIA vbp_tia_ref VBP_TIA4 vbp_tia4_filtered VBP pmirror VCAS nmirror VBN
    pmirror_fast kick kick_p fast fast_b speed_b sleep_b SPEED SLEEP
}
set lower_tracks {
    SLEEP SPEED sleep_b speed_b fast_b fast fast_n kick pmirror_fast VBN vbn_slow
    VBP vbp_tia_ref VBP_TIA4 vbp_tia4_filtered VCAS vcas_r nmirror core_r pmirror
}
set ports {VBP_TIA VBP_TIA4 VCAS VBN VBP SPEED SLEEP}

# ----------------------------------------------------------------------------
# Geometry of the generated devices (um)
# ----------------------------------------------------------------------------

# Contact columns, and their centres from the diffusion edge
set contact_column 0.29
set column_offset  0.145

# Diffusion from the lower edge of the cell, gate pad centres from the
# diffusion, and half the height of a pad's first metal
set nmos_diff      0.13
set pmos_diff      0.5
set nmos_pad       0.275
set pmos_pad       0.32
set pad_half       0.115

# Via centres from the diffusion end, and a resistor contact's centre from
# the end of its strip
set via_inset      0.16
set strip_pad      1.08
set contact_length 2.16

# ----------------------------------------------------------------------------
# Stubs to the tracks
# ----------------------------------------------------------------------------

proc stub {x y1 y2} {
    rect metal2 [expr {$x - $::stub_half}] [expr {min($y1, $y2)}] [expr {$x + $::stub_half}] [expr {max($y1, $y2)}]
}

# Via at x y and a metal2 stub to the net's track, which is drawn at the end
# over every x that reaches it
proc route {half net x y} {
    set track [dict get $::tracks $half $net]
    via12 $x $y
    stub $x $y $track
    via23 $x $track $::track_half $::track_half
    dict lappend ::reach $half,$net $x
}

# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------

proc finger_pitch {l} { expr {$l + $::contact_column} }

# One row of generated devices, each on its own diffusion. Columns on the
# rail go to it, the others to their tracks. The PMOS gate pads are below
# the diffusion and the NMOS ones above, both facing the tracks. A dummy's
# gate goes to its outer column, and a run of devices on one gate shares one
# strap and one via, placed in the gap before the run.
proc draw_row {groups side} {
    set x $::row_x
    foreach {group devices} $groups {
        set run {}
        set count [llength $devices]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $devices $i] name w l fingers gate columns
            set width [expr {$fingers * [finger_pitch $l] + $::contact_column}]
            if {$side eq "n"} {
                set rail      VSS
                set half      lower
                set bottom    $::nmos_y
                set top       [expr {$bottom + $w}]
                set pad_y     [expr {$top + $::nmos_pad}]
                set inner_y   [expr {$top - $::via_inset}]
                set rail_y    [expr {$bottom + $::via_inset}]
                set rail_end  $::ring_width
                box values [grid $x] [grid [expr {$bottom - $::nmos_diff}]] [grid $x] [grid [expr {$bottom - $::nmos_diff}]]
                magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf $fingers guard 0 topc 1 botc 0
            } else {
                set rail      VDD
                set half      upper
                set top       $::pmos_y
                set bottom    [expr {$top - $w}]
                set pad_y     [expr {$bottom - $::pmos_pad}]
                set inner_y   [expr {$bottom + $::via_inset}]
                set rail_y    [expr {$top - $::via_inset}]
                set rail_end  $::vdd_rail
                set cell_x    [expr {$x - $::well_margin}]
                box values [grid $cell_x] [grid [expr {$bottom - $::pmos_diff}]] [grid $cell_x] [grid [expr {$bottom - $::pmos_diff}]]
                magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf $fingers guard 0 topc 0 botc 1
            }

            # Diffusion columns
            for {set k 0} {$k <= $fingers} {incr k} {
                set column_x [expr {$x + $::column_offset + $k * [finger_pitch $l]}]
                set net [lindex $columns $k]
                if {$net eq $rail} {
                    via12 $column_x $rail_y
                    stub $column_x $rail_y $rail_end
                } else {
                    route $half $net $column_x $inner_y
                }
            }

            # Gate pads
            set first [expr {$x + $::contact_column + $l / 2.0}]
            set last  [expr {$first + ($fingers - 1) * [finger_pitch $l]}]
            set low   [expr {$pad_y - $::pad_half}]
            set high  [expr {$pad_y + $::pad_half}]
            if {$gate eq $rail} {
                set outer [expr {$i == 0 ? $x + $::column_offset : $x + $width - $::column_offset}]
                set pad   [expr {$i == 0 ? $first : $last}]
                rect metal1 [expr {min($outer, $pad) - $::pad_half}] $low [expr {max($outer, $pad) + $::pad_half}] $high
                rect metal1 [expr {$outer - $::pad_half}] [expr {min($pad_y, $inner_y)}] \
                    [expr {$outer + $::pad_half}] [expr {max($pad_y, $inner_y)}]
                set run {}
            } else {
                if {$run eq [list $gate $w]} {
                    set first $run_end
                } else {
                    set first [expr {$x - $::device_gap / 2.0}]
                    route $half $gate $first $pad_y
                }
                rect metal1 $first $low $last $high
                set run [list $gate $w]
                set run_end $last
            }

            set x [expr {$x + $width + ($i == $count - 1 ? $::group_gap : $::device_gap)}]
        }
        if {$group eq "startup"} {
            set x [expr {$x + $::startup_gap - $::group_gap}]
        }
    }
    return [expr {$x - $::group_gap}]
}

units microns
snap internal
drc off
load bias

set tracks [dict create upper {} lower {}]
set y $track_top
foreach half {upper lower} {
    foreach net [set ${half}_tracks] {
        dict set tracks $half $net $y
        set y [expr {$y - $track_pitch}]
    }
}
set reach [dict create]

set well_top       [expr {$block_height - $ring_width - $well_space - $well_margin}]
set well_bottom    [expr {$pmos_y - 4 - $pmos_pad - $pad_half - $pad_space - $ring_width}]
set vdd_rail       [expr {$well_top - $ring_width / 2.0}]

set pmos_end [draw_row $pmos_groups p]
set nmos_end [draw_row $nmos_groups n]

# N-well ring round the PMOS row
set well_x1        [expr {$row_x - $device_gap - $ring_width}]
set well_x2        [expr {$pmos_end + $device_gap + $ring_width}]
tap_ring nsd nsc $well_x1 $well_bottom $well_x2 $well_top $ring_width
rect nwell [expr {$well_x1 - $well_margin}] [expr {$well_bottom - $well_margin}] \
    [expr {$well_x2 + $well_margin}] [expr {$well_top + $well_margin}]

# ----------------------------------------------------------------------------
# Filter resistors
# ----------------------------------------------------------------------------

set filter_x       [expr {max($pmos_end, $nmos_end) + $resistor_gap}]
set filter_pitch   [expr {$filter_width + $strip_gap}]
set filter_height  [expr {$filter_unit - 0.16 + 2 * $contact_length}]
set filter_y       [expr {($block_height - $filter_height) / 2.0}]
box values [grid $filter_x] [grid $filter_y] [grid $filter_x] [grid $filter_y]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrf w $filter_width l $filter_unit \
    nx [expr {$filter_units + 2}] guard 0

proc strip_x {k} { expr {$::filter_x + $::filter_width / 2.0 + $k * $::filter_pitch} }
set pad_low        [expr {$filter_y + $strip_pad}]
set pad_high       [expr {$filter_y + $filter_height - $strip_pad}]

# Strips 1 to 4 in series from VBP_TIA to vbp_tia_ref, strip 5 on to
# vbp_tia4_filtered
foreach {a b y} [list 1 2 $pad_low 2 3 $pad_high 3 4 $pad_low 4 5 $pad_high] {
    rect metal1 [strip_x $a] [expr {$y - 0.3}] [strip_x $b] [expr {$y + 0.3}]
}
route upper VBP_TIA           [strip_x 1] $pad_high
route upper vbp_tia_ref       [strip_x 4] $pad_high
route lower vbp_tia4_filtered [strip_x 5] $pad_low

# Dummy strips to the ring at both ends
foreach k [list 0 [expr {$filter_units + 1}]] {
    set x [strip_x $k]
    rect metal1 [expr {$x - 0.125}] [expr {$ring_width - 0.1}] [expr {$x + 0.125}] [expr {$pad_low + 0.5}]
    rect metal1 [expr {$x - 0.125}] [expr {$pad_high - 0.5}] [expr {$x + 0.125}] [expr {$block_height - $ring_width + 0.1}]
}

# ----------------------------------------------------------------------------
# Core resistors, RC1 and RK1 between dummy strips
# ----------------------------------------------------------------------------

set core_pitch     [expr {$core_width + $strip_gap}]
set core_x         [expr {[strip_x [expr {$filter_units + 1}]] + $core_gap}]
set core_y         [expr {$ring_width + $well_space}]

set k 0
foreach {net length} [list VSS $rc1_length core_r $rc1_length vcas_r $rk1_length VSS $rc1_length] {
    set x [expr {$core_x + $k * $core_pitch}]
    set top [poly_strip $x $core_y $core_width $length]
    rect metal1 [expr {$x + 0.05}] [expr {$ring_width - 0.1}] [expr {$x + $core_width - 0.05}] [expr {$core_y + 1.0}]
    if {$net eq "VSS"} {
        rect metal1 [expr {$x + 0.05}] [expr {$top - 1.0}] [expr {$x + $core_width - 0.05}] [expr {$block_height - $ring_width + 0.1}]
    } else {
        route lower $net [expr {$x + $core_width / 2.0}] [expr {$top - $strip_pad}]
    }
    incr k
}

set block_width    [expr {$core_x + 4 * $core_pitch - $strip_gap + 1.0 + $ring_width}]
tap_ring psd psc 0 0 $block_width $block_height $ring_width

# ----------------------------------------------------------------------------
# Rails, connectors and tracks
# ----------------------------------------------------------------------------

rect metal2 $well_x1 [expr {$well_top - $ring_width}] $well_x2 $well_top
rect via1   [expr {$well_x1 + 0.7}] [expr {$vdd_rail - 0.13}] [expr {$well_x2 - 0.7}] [expr {$vdd_rail + 0.13}]
rect metal2 0 0 $block_width $ring_width
rect via1   0.7 [expr {$ring_width / 2.0 - 0.13}] [expr {$block_width - 0.7}] [expr {$ring_width / 2.0 + 0.13}]

set x $connector_x
foreach net $upper_tracks {
    if {![dict exists $tracks lower $net]} {
        continue
    }
    set upper [dict get $tracks upper $net]
    set lower [dict get $tracks lower $net]
    via23 $x $upper $track_half $track_half
    via23 $x $lower $track_half $track_half
    stub $x $upper $lower
    dict lappend reach upper,$net $x
    dict lappend reach lower,$net $x
    set x [expr {$x + $connector_pitch}]
}
foreach net $ports {
    dict lappend reach upper,$net $label_x
}

dict for {key xs} $reach {
    lassign [split $key ,] half net
    set y [dict get $tracks $half $net]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - $track_half}] [expr {$y - $track_half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $track_half}] [expr {$y + $track_half}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin VDD metal2 $well_x1 [expr {$well_top - $ring_width}] [expr {$well_x1 + 1.0}] $well_top
pin VSS metal2 0 0 1.0 $ring_width
foreach net $ports {
    set y [dict get $tracks upper $net]
    pin $net metal3 [expr {$label_x - $track_half}] [expr {$y - $track_half}] [expr {$label_x + $track_half}] [expr {$y + $track_half}]
}

gds write build/layout/bias.gds
