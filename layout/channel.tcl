# ============================================================================
# channel.tcl    The timing channel drawn whole from its blocks
# ============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Tracks and spacings (um)
# ----------------------------------------------------------------------------

set pitch          0.8
set half           0.2
set trunk_width    1.5
set strap_half     1.0
set block_gap      2.5
set edge_room      1.2

# Signal tracks between VSS shields, left to right or bottom to top
set left_tracks    {VSS SLEEP VSS SPEED VSS VBN VSS VCAS VSS VBP VSS VBP_TIA4 VSS VBP_TIA VSS}
set channel_tracks $left_tracks
set gap_tracks     {VSS VCAS VSS VBP_TIA VSS VBN VSS SLEEP SPEED VSS}
set gap2_tracks    {VSS VBP VSS VTH VSS FAST}
set band_tracks    {ARM FAST SPEED SLEEP}

set blocks         {wake bias tia follower disc inject}
set labels {
    wake     {VDD VSS EN SPEED SLEEP ARM FAST}
    bias     {VDD VSS SLEEP SPEED VBP_TIA VBP_TIA4 VCAS VBN VBP}
    tia      {VDD VSS IN FB OUT VBP VBP4 VCAS SLEEP}
    follower {VDD VSS IN OUT VBN}
    disc     {VDD VSS INP INN VBP FAST ARM OUT}
    inject   {VDD VSS IN CAL VCAL}
}

# ----------------------------------------------------------------------------
# Blocks and their pins, read from the built cells
# ----------------------------------------------------------------------------

units microns
snap internal
drc off
gds readonly true
gds rescale false

foreach block $blocks {
    gds read build/layout/$block.gds
}

# Label boxes in the block's own coordinates, with the metal they are on
set bounds [dict create]
set pins   [dict create]
foreach block $blocks {
    load $block
    select top cell
    dict set bounds $block [box values]
    foreach name [dict get $labels $block] {
        box values 0 0 0 0
        findlabel $name
        set area [box values]
        select area label
        set texts [setlabel text]
        set layer [lindex [setlabel layer] [lsearch -exact $texts $name]]
        select clear
        if {$name ni $texts} {
            error "no label $name in $block"
        }
        dict set pins $block $name [list $layer {*}$area]
    }
}

load channel
box values 0 0 0 0

proc size {block} {
    lassign [dict get $::bounds $block] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Place a block with its bounding box's lower left corner at x y
proc put {block x y} {
    lassign [dict get $::bounds $block] x1 y1
    set x [grid $x]
    set y [grid $y]
    box values $x $y $x $y
    getcell $block
    identify x$block
    select clear
    dict set ::origin $block [list [expr {$x - $x1}] [expr {$y - $y1}]]
}

proc edge {block side} {
    lassign [dict get $::origin $block] dx dy
    lassign [dict get $::bounds $block] x1 y1 x2 y2
    switch $side {
        left   {expr {$x1 + $dx}}
        right  {expr {$x2 + $dx}}
        bottom {expr {$y1 + $dy}}
        top    {expr {$y2 + $dy}}
    }
}

# Label box of a pin in channel coordinates: layer x1 y1 x2 y2
proc pin_box {block name} {
    lassign [dict get $::origin $block] dx dy
    lassign [dict get $::pins $block $name] layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc pin_x {block name} {
    lassign [pin_box $block $name] layer x1 y1 x2 y2
    expr {($x1 + $x2) / 2.0}
}

proc pin_y {block name} {
    lassign [pin_box $block $name] layer x1 y1 x2 y2
    expr {($y1 + $y2) / 2.0}
}

proc pin_layer {block name} {
    lindex [pin_box $block $name] 0
}

# Label centre in the block's own coordinates, for placing it
proc local {block name axis} {
    lassign [dict get $::pins $block $name] layer x1 y1 x2 y2
    expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}
}

# ----------------------------------------------------------------------------
# Wires and via stacks
# ----------------------------------------------------------------------------

# Straight wire with square ends that reach half its width past both points
proc line {layer x1 y1 x2 y2 {w {}}} {
    if {$w eq ""} {
        set w $::half
    }
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $w}] [expr {min($y1, $y2) - $w}] [expr {$x1 + $w}] [expr {max($y1, $y2) + $w}]
    } else {
        rect $layer [expr {min($x1, $x2) - $w}] [expr {$y1 - $w}] [expr {max($x1, $x2) + $w}] [expr {$y1 + $w}]
    }
}

# Vias from one metal to another at x y. Third and fourth metal get pads of
# their least area where they only pass through.
proc stack {x y from to} {
    set low  [string index $from end]
    set high [string index $to end]
    set cuts {0 {} 1 {via1 0.13} 2 {via2 0.14} 3 {via3 0.16} 4 {via4 0.59}}
    for {set level $low} {$level < $high} {incr level} {
        lassign [dict get $cuts $level] layer size
        cut $layer $x $y $size
        if {$level > $low && $level >= 3} {
            rect metal$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

# VSS shields, kept to be joined where they cross
set shield_rows    {}
set shield_columns {}

proc shield_row {y x1 x2} {
    line metal3 $x1 $y $x2 $y
    lappend ::shield_rows [list $y $x1 $x2]
}

proc shield_column {x y1 y2} {
    line metal4 $x $y1 $x $y2
    lappend ::shield_columns [list $x $y1 $y2]
}

proc track {tracks net origin} {
    set index [lsearch -exact $tracks $net]
    if {$index < 0} {
        error "no track for $net"
    }
    return [expr {$origin + $index * $::pitch}]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Supply trunks at the left edge, then the tracks down from the bias ports
set vss_left       [expr {$trunk_width / 2.0}]
set vdd_left       [expr {$trunk_width * 1.5 + $pitch}]
set left_x         [expr {2 * $trunk_width + 2 * $pitch}]
set left_first     [expr {$left_x + $pitch}]

# The injector sits under the TIA with CINJ's top plate right below FB, so
# that the two meet on a few microns of fourth metal.
put inject $left_x $edge_room
set tia_x [expr {[pin_x inject IN] - [local tia FB x] + [lindex [dict get $bounds tia] 0]}]
put tia $tia_x [expr {[edge inject top] + $block_gap}]

# The wake block beside the injector, its control tracks above it
put wake [expr {[edge inject right] + $block_gap + 0.5}] $edge_room
set band_first [expr {[edge wake top] + 1.2}]

# Follower and discriminator in line with TOUT and FOUT
set gap_first [expr {[edge tia right] + $pitch}]
set follower_x [expr {$gap_first + [llength $gap_tracks] * $pitch + 0.4}]
put follower $follower_x [expr {[pin_y tia OUT] - [local follower IN y] + [lindex [dict get $bounds follower] 1]}]

set gap2_first [expr {[edge follower right] + $pitch}]
set disc_x     [expr {$gap2_first + [llength $gap2_tracks] * $pitch + 0.4}]
set inp_low    [expr {[lindex [dict get $pins disc INP] 2] + 0.15}]
put disc $disc_x [expr {[pin_y follower OUT] - $inp_low + [lindex [dict get $bounds disc] 1]}]
if {[edge disc bottom] < $band_first + [llength $band_tracks] * $pitch + 2.0} {
    error "the discriminator reaches down into the control band"
}

# Bias tracks over the TIA and follower, the bias block above them
set channel_first [expr {max([edge tia top], [edge follower top]) + $pitch + 0.4}]
set channel_top   [expr {$channel_first + ([llength $channel_tracks] - 1) * $pitch}]
set bias_x        [expr {$left_first + [llength $left_tracks] * $pitch}]
set bias_y        [expr {$channel_top + $pitch + 0.4}]
lassign [size bias] bias_width bias_height
if {$bias_x + $bias_width > [edge disc left] - 1.0 && $bias_y < [edge disc top] + 1.0} {
    set bias_y [expr {[edge disc top] + 1.0}]
}
put bias $bias_x $bias_y

# ----------------------------------------------------------------------------
# Outline
# ----------------------------------------------------------------------------

set over_y    [expr {[edge disc top] + 1.2}]
set arm_x     [expr {[edge disc right] + 1.6}]
set right_x   [expr {max([edge wake right], $arm_x, [edge disc right]) + $pitch + 0.6}]
set vdd_right [expr {$right_x + $trunk_width / 2.0}]
set vss_right [expr {$vdd_right + $trunk_width + $pitch}]
set x_max     [expr {$vss_right + $trunk_width / 2.0}]
set y_min     0
set y_max     [expr {max([edge bias top], $over_y + $pitch) + 2.0}]

# ----------------------------------------------------------------------------
# IN: CINJ's top plate up to FB, FB over to the input gate, out to the left edge
# ----------------------------------------------------------------------------

set fb_x  [pin_x tia FB]
set fb_y  [pin_y tia FB]
set in_x  [pin_x tia IN]
set in_y  [expr {([edge inject top] + [edge tia bottom]) / 2.0}]

line metal4 $fb_x [pin_y inject IN] $fb_x $fb_y 0.4
line metal2 $fb_x $fb_y $in_x $fb_y 0.15
cut via1 $in_x [expr {$fb_y + 0.15}] 0.13
stack $fb_x $in_y metal3 metal4
rect metal3 0 [expr {$in_y - $half}] [expr {$fb_x + $half}] [expr {$in_y + $half}]

# ----------------------------------------------------------------------------
# TOUT and FOUT
# ----------------------------------------------------------------------------

set tout_y   [pin_y tia OUT]
set tout_end [expr {[lindex [pin_box follower IN] 1] + 0.25}]
line metal2 [expr {[edge tia right] - 1.5}] $tout_y $tout_end $tout_y
cut via1 $tout_end $tout_y 0.13

set fout_x  [expr {[lindex [pin_box follower OUT] 3] - 0.3}]
set inp_x   [pin_x disc INP]
set inp_y   [expr {[lindex [pin_box disc INP] 2] + 0.15}]
cut via2 $fout_x $inp_y 0.14
line metal3 $fout_x $inp_y $inp_x $inp_y
stack $inp_x $inp_y metal1 metal3

# ----------------------------------------------------------------------------
# Control band over the wake block
# ----------------------------------------------------------------------------

proc band_y {net} {
    track $::band_tracks $net $::band_first
}

proc gap_x {net} {
    track $::gap_tracks $net $::gap_first
}

proc gap2_x {net} {
    track $::gap2_tracks $net $::gap2_first
}

proc channel_y {net} {
    track $::channel_tracks $net $::channel_first
}

proc left_track {net} {
    track $::left_tracks $net $::left_first
}

# From a pin of the wake block up to its band track and over to x
proc from_wake {net x} {
    set pin_x [pin_x wake $net]
    set pin_y [pin_y wake $net]
    set y [band_y $net]
    stack $pin_x $pin_y metal3 metal4
    line metal4 $pin_x $pin_y $pin_x $y
    stack $pin_x $y metal3 metal4
    line metal3 $pin_x $y $x $y
    stack $x $y metal3 metal4
}

# EN, SPEED and CAL leave by the bottom edge
proc down_to_edge {x y} {
    rect metal4 [expr {$x - $::half}] $::y_min [expr {$x + $::half}] [expr {$y + $::half}]
}

foreach net {EN SPEED} {
    set x [pin_x wake $net]
    stack $x [pin_y wake $net] metal3 metal4
    down_to_edge $x [pin_y wake $net]
}

# CAL goes out east first, clear of the injector's VDD tap
set cal_y [pin_y inject CAL]
set cal_x [expr {[edge inject right] + 1.0}]
stack [pin_x inject CAL] $cal_y metal1 metal4
line metal4 [pin_x inject CAL] $cal_y $cal_x $cal_y
down_to_edge $cal_x $cal_y

# VCAL leaves by the left edge
set vcal_y [pin_y inject VCAL]
stack [pin_x inject VCAL] $vcal_y metal1 metal3
rect metal3 0 [expr {$vcal_y - $half}] [expr {[pin_x inject VCAL] + $half}] [expr {$vcal_y + $half}]

# SLEEP and SPEED up the gap between the TIA and the follower
foreach net {SLEEP SPEED} {
    from_wake $net [gap_x $net]
    line metal4 [gap_x $net] [band_y $net] [gap_x $net] [channel_y $net]
}

# FAST up beside the discriminator and into its pin
set fast_x [gap2_x FAST]
set fast_y [pin_y disc FAST]
from_wake FAST $fast_x
line metal4 $fast_x [band_y FAST] $fast_x $fast_y
stack $fast_x $fast_y metal3 metal4
line metal3 $fast_x $fast_y [pin_x disc FAST] $fast_y
stack [pin_x disc FAST] $fast_y metal2 metal3

# ARM round the right side of the discriminator
set arm_y [pin_y disc ARM]
from_wake ARM $arm_x
line metal4 $arm_x [band_y ARM] $arm_x $arm_y
stack $arm_x $arm_y metal3 metal4
line metal3 $arm_x $arm_y [pin_x disc ARM] $arm_y

# ----------------------------------------------------------------------------
# HIT and VTH
# ----------------------------------------------------------------------------

# HIT leaves by second metal, since ARM's loop surrounds it on third metal
set hit_y [pin_y disc OUT]
set hit_x [expr {[edge disc right] + 0.6}]
line metal2 [pin_x disc OUT] $hit_y $hit_x $hit_y 0.15
stack $hit_x $hit_y metal2 metal3
rect metal3 [expr {$hit_x - $half}] [expr {$hit_y - $half}] $x_max [expr {$hit_y + $half}]

# VTH leaves INN above FOUT and goes up to the top edge
set inn_x [pin_x disc INN]
set inn_y [expr {[lindex [pin_box disc INN] 4] - 0.15}]
stack $inn_x $inn_y metal2 metal3
line metal3 [gap2_x VTH] $inn_y $inn_x $inn_y
stack [gap2_x VTH] $inn_y metal3 metal4
rect metal4 [expr {[gap2_x VTH] - $half}] [expr {$inn_y - $half}] [expr {[gap2_x VTH] + $half}] $y_max

# ----------------------------------------------------------------------------
# Bias lines
# ----------------------------------------------------------------------------

# From the bias ports down the left tracks and along the channel tracks
foreach net {SLEEP SPEED VBN VCAS VBP VBP_TIA4 VBP_TIA} {
    set x [left_track $net]
    set port_y [pin_y bias $net]
    set y [channel_y $net]
    line metal3 $x $port_y [pin_x bias $net] $port_y 0.15
    stack $x $port_y metal3 metal4
    line metal4 $x $port_y $x $y
    stack $x $y metal3 metal4
}
foreach net {SLEEP SPEED VBN VCAS VBP_TIA} {
    set y [channel_y $net]
    line metal3 [left_track $net] $y [gap_x $net] $y
    stack [gap_x $net] $y metal3 metal4
}

# TIA gates: VCAS and SLEEP out of its right side on second metal
set vcas_y [expr {[lindex [pin_box tia VCAS] 2] + 1.0}]
stack [pin_x tia VCAS] $vcas_y metal1 metal2
line metal2 [pin_x tia VCAS] $vcas_y [gap_x VCAS] $vcas_y 0.15
stack [gap_x VCAS] $vcas_y metal2 metal4
line metal4 [gap_x VCAS] $vcas_y [gap_x VCAS] [channel_y VCAS]

set sleep_y [expr {[lindex [pin_box tia SLEEP] 4] - 0.19}]
stack [pin_x tia SLEEP] $sleep_y metal1 metal2
line metal2 [pin_x tia SLEEP] $sleep_y [gap_x SLEEP] $sleep_y 0.15
stack [gap_x SLEEP] $sleep_y metal2 metal4

# VBP_TIA out of the right side on first metal, along its gate strip
set vbp_y    [pin_y tia VBP]
set vbp_half [expr {([lindex [pin_box tia VBP] 4] - [lindex [pin_box tia VBP] 2]) / 2.0}]
line metal1 [pin_x tia VBP] $vbp_y [gap_x VBP_TIA] $vbp_y $vbp_half
stack [gap_x VBP_TIA] $vbp_y metal1 metal4
line metal4 [gap_x VBP_TIA] $vbp_y [gap_x VBP_TIA] [channel_y VBP_TIA]

# VBP_TIA4 out of the left side, up beside the TIA between shields
set vbp4_y    [pin_y tia VBP4]
set vbp4_half [expr {([lindex [pin_box tia VBP4] 4] - [lindex [pin_box tia VBP4] 2]) / 2.0}]
set vbp4_x    [expr {[edge tia left] - 1.0}]
line metal1 [pin_x tia VBP4] $vbp4_y $vbp4_x $vbp4_y $vbp4_half
stack $vbp4_x $vbp4_y metal1 metal4
line metal4 $vbp4_x $vbp4_y $vbp4_x [channel_y VBP_TIA4]
line metal3 [left_track VBP_TIA4] [channel_y VBP_TIA4] $vbp4_x [channel_y VBP_TIA4]
stack $vbp4_x [channel_y VBP_TIA4] metal3 metal4
foreach side {-1 1} {
    shield_column [expr {$vbp4_x + $side * $pitch}] [expr {$vbp4_y - 1.0}] $channel_top
}

# VBN under the follower on second metal
set vbn_x [expr {[lindex [pin_box follower VBN] 1] + 0.3}]
set vbn_y [pin_y follower VBN]
stack $vbn_x $vbn_y metal1 metal2
line metal2 $vbn_x $vbn_y [gap_x VBN] $vbn_y 0.15
stack [gap_x VBN] $vbn_y metal2 metal4
line metal4 [gap_x VBN] $vbn_y [gap_x VBN] [channel_y VBN]

# VBP along the channel, up beside the discriminator, over it and down to its pin
set vbp_x [gap2_x VBP]
line metal3 [left_track VBP] [channel_y VBP] $vbp_x [channel_y VBP]
stack $vbp_x [channel_y VBP] metal3 metal4
line metal4 $vbp_x [channel_y VBP] $vbp_x $over_y
stack $vbp_x $over_y metal3 metal4
set disc_vbp_x [pin_x disc VBP]
set disc_vbp_y [pin_y disc VBP]
line metal3 $vbp_x $over_y $disc_vbp_x $over_y
stack $disc_vbp_x $over_y metal3 metal4
line metal4 $disc_vbp_x $over_y $disc_vbp_x $disc_vbp_y
stack $disc_vbp_x $disc_vbp_y metal1 metal4
foreach side {-1 1} {
    shield_row [expr {$over_y + $side * $pitch}] [gap2_x VSS] [expr {$disc_vbp_x + $pitch}]
    shield_column [expr {$disc_vbp_x + $side * $pitch}] [expr {$disc_vbp_y - 1.0}] [expr {$over_y + $pitch}]
}

# ----------------------------------------------------------------------------
# Shields
# ----------------------------------------------------------------------------

set shield_end [expr {$gap2_first + 4 * $pitch}]
foreach net $channel_tracks index [lsearch -all $channel_tracks *] {
    if {$net eq "VSS"} {
        shield_row [expr {$channel_first + $index * $pitch}] $vss_left $shield_end
    }
}
set port_top [expr {[edge bias bottom] + 31.0}]
foreach net $left_tracks index [lsearch -all $left_tracks *] {
    if {$net eq "VSS"} {
        shield_column [expr {$left_first + $index * $pitch}] $channel_first $port_top
    }
}

# Shields in the gap join a bar over the TIA's VSS rail
set bar_y [pin_y tia VSS]
shield_row $bar_y [expr {[edge tia right] - 0.6}] [gap_x SPEED]
stack [expr {[edge tia right] - 0.6}] $bar_y metal3 metal5
foreach net $gap_tracks index [lsearch -all $gap_tracks *] {
    if {$net eq "VSS"} {
        shield_column [expr {$gap_first + $index * $pitch}] $bar_y $channel_top
    }
}
foreach net $gap2_tracks index [lsearch -all $gap2_tracks *] {
    if {$net eq "VSS"} {
        shield_column [expr {$gap2_first + $index * $pitch}] [expr {$inp_y + 1.2}] [expr {$over_y + $pitch}]
    }
}

# Vias wherever a shield row crosses a shield column or the VSS trunk
lappend shield_columns [list $vss_left $y_min $y_max]
foreach row $shield_rows {
    lassign $row y x1 x2
    foreach column $shield_columns {
        lassign $column x y1 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            stack $x $y metal3 metal4
        }
    }
}

# ----------------------------------------------------------------------------
# Supplies: trunks at both edges, fifth-metal straps out to every block
# ----------------------------------------------------------------------------

foreach x [list $vss_left $vdd_left $vdd_right $vss_right] {
    rect metal4 [expr {$x - $trunk_width / 2.0}] $y_min [expr {$x + $trunk_width / 2.0}] $y_max
}

# Straps marked both run the full width and tie the two sides together.
# Blocks on the left reach the left trunks, those on the right the right ones.
set taps {
    inject VSS both   inject VDD both   wake VSS both   wake VDD both
    tia VSS left      tia VDD both      follower VDD left
    bias VSS both     bias VDD both
    follower VSS right   disc VSS right   disc VDD right
}
foreach {block net side} $taps {
    set x [pin_x $block $net]
    set y [pin_y $block $net]
    if {$block eq "tia" && $net eq "VSS"} {
        set x [expr {[edge tia right] - 0.6}]
        set y $bar_y
        stack [pin_x tia VSS] $y metal2 metal5
    } else {
        stack $x $y [pin_layer $block $net] metal5
    }
    set left  [expr {$net eq "VSS" ? $vss_left : $vdd_left}]
    set right [expr {$net eq "VSS" ? $vss_right : $vdd_right}]
    set x1 [expr {$x - $strap_half}]
    set x2 [expr {$x + $strap_half}]
    if {$side ne "right"} {
        set x1 [expr {$left - $trunk_width / 2.0}]
        cut via4 $left $y 0.59
    }
    if {$side ne "left"} {
        set x2 [expr {$right + $trunk_width / 2.0}]
        cut via4 $right $y 0.59
    }
    rect metal5 $x1 [expr {$y - $strap_half}] $x2 [expr {$y + $strap_half}]
}

# ----------------------------------------------------------------------------
# Ports, in the order of the schematic
# ----------------------------------------------------------------------------

set w $half
pin VDD   metal4 [expr {$vdd_left - 0.75}] [expr {$y_max - 1.0}] [expr {$vdd_left + 0.75}] $y_max 1
port use power
port class inout
pin VSS   metal4 [expr {$vss_left - 0.75}] [expr {$y_max - 1.0}] [expr {$vss_left + 0.75}] $y_max 2
port use ground
port class inout
pin IN    metal3 0 [expr {$in_y - $w}] 1.0 [expr {$in_y + $w}] 3
port class input
pin EN    metal4 [expr {[pin_x wake EN] - $w}] $y_min [expr {[pin_x wake EN] + $w}] [expr {$y_min + 1.0}] 4
port class input
pin SPEED metal4 [expr {[pin_x wake SPEED] - $w}] $y_min [expr {[pin_x wake SPEED] + $w}] [expr {$y_min + 1.0}] 5
port class input
pin VTH   metal4 [expr {[gap2_x VTH] - $w}] [expr {$y_max - 1.0}] [expr {[gap2_x VTH] + $w}] $y_max 6
port class input
pin CAL   metal4 [expr {$cal_x - $w}] $y_min [expr {$cal_x + $w}] [expr {$y_min + 1.0}] 7
port class input
pin VCAL  metal3 0 [expr {$vcal_y - $w}] 1.0 [expr {$vcal_y + $w}] 8
port class input
pin HIT   metal3 [expr {$x_max - 1.0}] [expr {$hit_y - $w}] $x_max [expr {$hit_y + $w}] 9
port class output

select top cell
puts "channel bounds [box values]"
foreach name {IN EN SPEED VTH CAL VCAL HIT VDD VSS} {
    findlabel $name
    puts "channel port $name [box values]"
}

gds write build/layout/channel.gds
lef write build/layout/channel
