# ---------------------------------------------------------------------------
# cap_units.tcl   Unit cap_cmim columns and their straps
# ---------------------------------------------------------------------------
# Sourced by the array scripts, which run in Magic with units of microns.

set unit_side   4.77
set unit_pitch  6.57
set strap_width 2.0
set group_gap   3.0

# Column of ny units with its lower-left corner at x, y
proc unit_column {name x y ny} {
    global unit_side
    box 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim $name w $unit_side l $unit_side nx 1 ny $ny guard 0
    select cell $name
    move to ${x}um ${y}um
    select clear
}

# Columns of one node, all standing on y0; returns {left right top}
proc unit_group {prefix x0 y0 count height} {
    global unit_pitch
    set columns {}
    set x $x0
    set index 0
    while {$count > 0} {
        set ny [expr {min($count, $height)}]
        unit_column ${prefix}_$index $x $y0 $ny
        lappend columns [list [expr {$x + 2.985}] [expr {$y0 + $ny * $unit_pitch}]]
        set count [expr {$count - $ny}]
        set x [expr {$x + $unit_pitch}]
        incr index
    }
    return [list $x0 [expr {$x - $unit_pitch + 5.97}] $columns]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Top plates of a group onto one TopMetal1 strap above the tallest column
# The strap keeps 1.9 um from the plates, so that the tabs leave no notch
# narrower than the TopMetal1 space.
proc top_strap {group ytop net} {
    global strap_width
    lassign $group left right columns
    set ystrap [expr {$ytop + 0.8}]
    foreach column $columns {
        lassign $column xc yc
        paint_rect metal6 [expr {$xc - 0.82}] [expr {$yc - 0.2}] [expr {$xc + 0.82}] [expr {$ystrap + 0.1}]
    }
    paint_rect metal6 $left $ystrap $right [expr {$ystrap + $strap_width}]
    box ${left}um ${ystrap}um ${right}um [expr {$ystrap + $strap_width}]um
    label $net FreeSans 1 0 0 0 c metal6
    port make
}

# Bottom plates of a group onto one Metal5 strap below the columns
proc bottom_strap {group y0 net} {
    global strap_width
    lassign $group left right columns
    paint_rect metal5 $left [expr {$y0 - $strap_width - 0.1}] $right [expr {$y0 + 0.5}]
    if {$net ne ""} {
        box ${left}um [expr {$y0 - $strap_width}]um ${right}um ${y0}um
        label $net FreeSans 1 0 0 0 c metal5
        port make
    }
}

# Substrate tap with a via stack up to Metal5
proc substrate_tap {x y net} {
    paint_rect hvpsd $x $y [expr {$x + 2.0}] [expr {$y + 2.0}]
    paint_rect hvpsc [expr {$x + 0.07}] [expr {$y + 0.07}] [expr {$x + 1.93}] [expr {$y + 1.93}]
    paint_rect metal1 $x $y [expr {$x + 2.0}] [expr {$y + 2.0}]
    foreach via {via1 via2 via3 via4} {
        paint_rect $via [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x + 1.7}] [expr {$y + 1.7}]
    }
    paint_rect metal5 $x $y [expr {$x + 2.0}] [expr {$y + 2.0}]
    box ${x}um ${y}um [expr {$x + 2.0}]um [expr {$y + 2.0}]um
    label $net FreeSans 1 0 0 0 c metal1
    port make
}
