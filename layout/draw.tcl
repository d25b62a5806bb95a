# ============================================================================
# draw.tcl    Drawing procedures shared by the layout scripts
# ============================================================================

# Every procedure takes microns and needs "units microns" and "snap internal".

# ----------------------------------------------------------------------------
# Paint
# ----------------------------------------------------------------------------

# Nearest point of the 5 nm grid. A half step rounds away from zero, also
# where the sum that made it fell just short, as Magic's own box does.
proc grid {value} {
    return [expr {round($value * 200.0 * (1.0 + 1e-12)) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Straight wire of half width half, from end to end
proc wire {layer half x1 y1 x2 y2} {
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x2 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y2 + $half}]
    }
}

# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------

# Metal enclosures of the kit's via procs (layer, reach in x, reach in y).
# Those procs read the box in internal units and can't run under "units microns".
set via_metals {
    via1 {metal2 0 0.05 metal1 0.05 0}
    via2 {metal2 0 0.05 metal3 0.05 0.025}
    via3 {metal4 0.005 0.005 metal3 0.05 0}
    via4 {metal5 0.12 0.12}
}

# Enclosures turned along a narrow vertical column: both reaches go on its length
proc along {layer} {
    set metals {}
    foreach {metal dx dy} [dict get $::via_metals $layer] {
        lappend metals $metal 0 [expr {max($dx, $dy)}]
    }
    return $metals
}

# Via area with its metals, by default the kit's enclosures. An empty list
# leaves the cut bare.
proc via {layer x1 y1 x2 y2 {metals kit}} {
    if {$metals eq "kit"} {
        set metals [dict get $::via_metals $layer]
    }
    rect $layer $x1 $y1 $x2 $y2
    foreach {metal dx dy} $metals {
        rect $metal [expr {min($x1, $x2) - $dx}] [expr {min($y1, $y2) - $dy}] \
            [expr {max($x1, $x2) + $dx}] [expr {max($y1, $y2) + $dy}]
    }
}

# Square via centred on x y
proc cut {layer x y half {metals kit}} {
    via $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $metals
}

# Single vias on fixed pads. A third metal pad is 0.5 um square to meet the
# least area of that metal, or as high as the track that it sits on.
proc via12 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
}

proc via23 {x y {half 0.25} {width 0.25}} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - $width}] [expr {$y - $half}] [expr {$x + $width}] [expr {$y + $half}]
}

proc via34 {x y {half 0.25}} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - $half}] [expr {$x + 0.25}] [expr {$y + $half}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via13 {x y} {
    via12 $x $y
    via23 $x $y
}

# Contact onto local interconnect that carries no first metal, with a via up
# to second metal unless told otherwise
proc contact {x y {via 1}} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$via} {
        via12 $x $y
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
}

# Local interconnect contacts and first metal along a contact strip. The metal
# reaches 0.06 um past the strip's ends and across it.
proc strap {x1 y1 x2 y2 {across 0.03}} {
    rect viali $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - $across}] [expr {$x2 + 0.06}] [expr {$y2 + $across}]
    } else {
        rect metal1 [expr {$x1 - $across}] [expr {$y1 - 0.06}] [expr {$x2 + $across}] [expr {$y2 + 0.06}]
    }
}

# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

# Tap ring of 0.17 um sides with contact strips and bare corners, as the kit's
# generator draws it. Sides listed in metal get first metal over their contacts.
proc ring {diff contact x1 y1 x2 y2 {metal {}} {across 0.03}} {
    set t 0.17
    set c 0.48
    set sides [dict create \
        bottom [list [expr {$x1 + $c}] $y1              [expr {$x2 - $c}] [expr {$y1 + $t}]] \
        top    [list [expr {$x1 + $c}] [expr {$y2 - $t}] [expr {$x2 - $c}] $y2] \
        left   [list $x1              [expr {$y1 + $c}] [expr {$x1 + $t}] [expr {$y2 - $c}]] \
        right  [list [expr {$x2 - $t}] [expr {$y1 + $c}] $x2              [expr {$y2 - $c}]]]
    foreach layer [list $diff locali] {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $t}]
        rect $layer $x1 [expr {$y2 - $t}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $t}] $y2
        rect $layer [expr {$x2 - $t}] $y1 $x2 $y2
    }
    dict for {side r} $sides {
        rect $contact {*}$r
    }
    foreach side $metal {
        strap {*}[dict get $sides $side] $across
    }
}

# Wide tap strip in diffusion and local interconnect, with first metal unless
# told otherwise. Contacts stop short of the ends, where the sides of a ring overlap.
proc tap_strip {diff contact x1 y1 x2 y2 {metal 1}} {
    set width [expr {min($x2 - $x1, $y2 - $y1)}]
    set inset [expr {($width - 0.17) / 2.0}]
    set end   [expr {$width + 0.2}]
    set layers [list $diff locali]
    if {$metal} {
        lappend layers metal1
    }
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
    if {$x2 - $x1 > $y2 - $y1} {
        set strip [list [expr {$x1 + $end}] [expr {$y1 + $inset}] [expr {$x2 - $end}] [expr {$y2 - $inset}]]
    } else {
        set strip [list [expr {$x1 + $inset}] [expr {$y1 + $end}] [expr {$x2 - $inset}] [expr {$y2 - $end}]]
    }
    rect $contact {*}$strip
    if {$metal} {
        rect viali {*}$strip
    }
}

# Ring of wide tap strips inside x1 y1 x2 y2, with first metal on the sides listed
proc tap_ring {diff contact x1 y1 x2 y2 width {metal {bottom top left right}}} {
    set sides [dict create \
        bottom [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        top    [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        left   [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        right  [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    dict for {side r} $sides {
        tap_strip $diff $contact {*}$r [expr {$side in $metal}]
    }
}

# ----------------------------------------------------------------------------
# Devices and cells
# ----------------------------------------------------------------------------

# Straight high-resistance poly strip with its lower left corner at x y, as
# the kit's generator draws one, for widths that it has no cell for
proc poly_strip {x y width length {pad 2.16}} {
    set top [expr {$y + 2 * $pad + $length - 0.16}]
    rect xpolycontact $x $y [expr {$x + $width}] [expr {$y + $pad}]
    rect ppolyres     $x [expr {$y + $pad}] [expr {$x + $width}] [expr {$top - $pad}]
    rect xpolycontact $x [expr {$top - $pad}] [expr {$x + $width}] $top
    foreach base [list $y [expr {$top - $pad}]] {
        rect viali  [expr {$x + 0.08}] [expr {$base + 0.09}] [expr {$x + $width - 0.08}] [expr {$base + $pad - 0.085}]
        rect metal1 [expr {$x + 0.05}] [expr {$base + 0.03}] [expr {$x + $width - 0.05}] [expr {$base + $pad - 0.025}]
    }
    return $top
}

# Kit device from Magic's own generator with its lower left corner at x y.
# Returns its bounds.
proc place_corner {name x y device args} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}

# The same, centred on x y
proc place {name x y device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    set bounds [box values]
    select clear
    return $bounds
}

# Label a port on metal, painted under the label. An order makes it a port
# of the cell, which LEF and the GDS pin layers need.
proc pin {name layer x1 y1 x2 y2 {order {}}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$order ne ""} {
        port make $order
    }
}
