# ---------------------------------------------------------------------------
# cap_array.tcl   Common-centroid capacitor array of slave and master
# ---------------------------------------------------------------------------
units microns
snap internal
drc off
cellname rename (UNNAMED) cap_array
load cap_array

# ---------------------------------------------------------------------------
# Pattern
# ---------------------------------------------------------------------------
# Top row first. The digit or letter names the node (x is the bridge from
# node 1 to node 3), the second character the side. Capital sides are places
# of the second bank, drawn as dummies for now, and -- is a spare dummy. The
# upper ten rows are the lower ten turned through 180 degrees with p and n
# exchanged, and a ring of dummies is drawn round the whole.
set pattern {
    {-- 2P 2N 2P 2P 2N 2N 2P 2P 2N 2N 2P 2P 2N 2N 2P 2P 2N 2N 2P 2P 2N 2N 2N 2P 2P 2N 2N 2P 2P 2P 2N 2N 2N 2N 2N 2N 2P 2N 2P 2P 2P 2P --}
    {-- 2P 2N 2P 2P 2N 2N 2P 2P 2N 2N 2P 2P 2N 2N 2P 2P 2N 2N 2P 2P 2N -- 2N 2P 2P 2N 2N 2P 2P 2P 2N 2N 2N 2N 2N 2N 2P 2N 2P 2P 2P 2P --}
    {-- 2p 2n 2p 2p 2n 2n 2p 2p 2n 2n 2p 2p 2n 2n 2p 2p 2n 2n 2p 2p 2n 2n 2n 2p 2p 2n 2n 2p 2p 2p 2n 2n 2n 2n 2n 2n 2p 2n 2p 2p 2p 2p --}
    {-- 2p 2n 2p 2p 2n 2n 2p 2p 2n 2n 2p 2p 2n 2n 2p 2p 2n 2n 2p 2p 2n -- 2n 2p 2p 2n 2n 2p 2p 2p 2n 2n 2n 2n 2n 2n 2p 2n 2p 2p 2p 2p --}
    {-- -- -- -- an an ap ap an an ap ap an an ap ap an an ap ap an an ap ap an an ap ap an an ap ap ap an ap ap ap an an an an -- -- --}
    {-- -- -- -- bn bp bp bn bn bp bp bn bn bp bp bn bn bp bp bn bn -- bp bn bn bp bp bn bn bp bp bn bn bp bp bn bn bp bp bn -- -- -- --}
    {-- -- -- -- 3n 3p 3p 3P 3n 3P 3n 3N 3p 3N 3p 3P 3n 3P 3n 3N 3n 3N 3N 3n 3N 3p 3P 3p 3P 3n 3N 3n 3N 3p 3N 3n 3P 3p 3P -- -- -- -- --}
    {-- -- -- -- 3N 3p 3p 3P 3n 3P 3n 3N 3p 3N 3p 3P 3n 3P 3n 3N 3n 3N 3N 3n 3N 3p 3P 3p 3P 3n 3N 3n 3N 3p 3N 3n 3P 3p 3P -- -- -- -- --}
    {1n 1p 1p 1P 1n 1P 1n 1N 1p 1N 1p 1P 1n 1P 1n 1N 1p 1N 1p 1P xn XN XN xn 1P 1n 1N 1p 1N 1n 1P 1n 1P 1n 1N 1n 1N 1p 1N 1p 1P 1p 1P --}
    {1N 1p 1p 1P 1n 1P 1n 1N 1p 1N 1p 1P 1n 1P 1n 1N 1p 1N 1p 1P 1n 1N 1N 1n 1P 1n 1N 1p 1N 1n 1P 1n 1P 1n 1N 1n 1N 1p 1N 1p 1P 1p 1P --}
    {-- 1N 1n 1N 1n 1P 1n 1P 1p 1P 1p 1N 1p 1N 1p 1P 1n 1P 1p 1N 1p 1P 1P 1p 1N 1n 1P 1n 1P 1p 1N 1p 1N 1n 1P 1n 1P 1p 1N 1p 1N 1n 1n 1P}
    {-- 1N 1n 1N 1n 1P 1n 1P 1p 1P 1p 1N 1p 1N 1p 1P 1n 1P 1p 1N xp XP XP xp 1N 1n 1P 1n 1P 1p 1N 1p 1N 1n 1P 1n 1P 1p 1N 1p 1N 1n 1n 1p}
    {-- -- -- -- -- 3N 3n 3N 3p 3P 3n 3P 3p 3P 3p 3N 3n 3N 3n 3P 3p 3P 3P 3p 3P 3p 3N 3p 3N 3n 3P 3n 3P 3p 3N 3p 3N 3n 3n 3P -- -- -- --}
    {-- -- -- -- -- 3N 3n 3N 3p 3P 3n 3P 3p 3P 3p 3N 3n 3N 3n 3P 3p 3P 3P 3p 3P 3p 3N 3p 3N 3n 3P 3n 3P 3p 3N 3p 3N 3n 3n 3p -- -- -- --}
    {-- -- -- -- bp bn bn bp bp bn bn bp bp bn bn bp bp bn bn bp bp bn -- bp bp bn bn bp bp bn bn bp bp bn bn bp bp bn bn bp -- -- -- --}
    {-- -- -- ap ap ap ap an an an ap an an an ap ap an an ap ap an an ap ap an an ap ap an an ap ap an an ap ap an an ap ap -- -- -- --}
    {-- 2n 2n 2n 2n 2p 2n 2p 2p 2p 2p 2p 2p 2n 2n 2n 2p 2p 2n 2n 2p -- 2p 2n 2n 2p 2p 2n 2n 2p 2p 2n 2n 2p 2p 2n 2n 2p 2p 2n 2n 2p 2n --}
    {-- 2n 2n 2n 2n 2p 2n 2p 2p 2p 2p 2p 2p 2n 2n 2n 2p 2p 2n 2n 2p 2p 2p 2n 2n 2p 2p 2n 2n 2p 2p 2n 2n 2p 2p 2n 2n 2p 2p 2n 2n 2p 2n --}
    {-- 2N 2N 2N 2N 2P 2N 2P 2P 2P 2P 2P 2P 2N 2N 2N 2P 2P 2N 2N 2P -- 2P 2N 2N 2P 2P 2N 2N 2P 2P 2N 2N 2P 2P 2N 2N 2P 2P 2N 2N 2P 2N --}
    {-- 2N 2N 2N 2N 2P 2N 2P 2P 2P 2P 2P 2P 2N 2N 2N 2P 2P 2N 2N 2P 2P 2P 2N 2N 2P 2P 2N 2N 2P 2P 2N 2N 2P 2P 2N 2N 2P 2P 2N 2N 2P 2N --}
}

set net_of {
    1p n1p  1n n1n  2p n2p  2n n2n  3p n3p  3n n3n
    ap ap   an an   bp bp   bn bn   xp n1p  xn n1n
}

# Tracks of the channel inside each pair of rows, bottom to top
# The outer channels are left empty for the second bank of node 2, and the
# master's a and b keep a free slot between them.
set channels {
    {- -}
    {n2p n2n}
    {ap an - bn bp}
    {n3p n3n}
    {n1p n1n}
    {n1p n1n}
    {n3p n3n}
    {bn bp - ap an}
    {n2p n2n}
    {- -}
}

# Spines from the array outwards, shortest first
set left_spines  {n1p n3p ap bp n2p}
set right_spines {n1n n3n an bn n2n}

# ---------------------------------------------------------------------------
# Dimensions
# ---------------------------------------------------------------------------
set pitch        6.57
set plate_half   2.985
set mim_half     2.385
set track_pitch  10.0
set track_margin 2.5
set track_width  2.0
set stub_width   1.64
set tie_width    1.64
set row_gap      6.57
set bridge_gap   8.6
set spine_gap    5.0
set spine_pitch  14.0
set spine_width  2.0

set rows   [lreverse $pattern]
set height [llength $rows]
set width  [llength [lindex $rows 0]]

proc draw {layer x y sizex sizey {action paint}} {
    set hx [expr {abs($sizex) / 2.0}]
    set hy [expr {abs($sizey) / 2.0}]
    box values [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    $action $layer
}

proc vertical {layer x y1 y2 size} {
    draw $layer $x [expr {($y1 + $y2) / 2.0}] $size [expr {$y2 - $y1}]
}

proc horizontal {layer y x1 x2 size} {
    draw $layer [expr {($x1 + $x2) / 2.0}] $y [expr {$x2 - $x1}] $size
}

proc token {row column} {
    if {$row < 0 || $row >= $::height || $column < 0 || $column >= $::width} {
        return --
    }
    return [lindex $::rows $row $column]
}

proc active {name} {
    return [expr {[string index $name 1] in {p n}}]
}

# ---------------------------------------------------------------------------
# Row heights
# ---------------------------------------------------------------------------
# Each pair of rows shares the channel between them. The gap below row 8 and
# above row 11 is widened so that a bridge unit's bottom plate can reach the
# node 3 unit beside it.
set y(-1) [expr {-$row_gap}]
set y(0) 0.0
for {set row 1} {$row <= $height} {incr row} {
    set below [expr {$row - 1}]
    if {$row == $height} {
        set step $row_gap
    } elseif {$row % 2} {
        set slots [llength [lindex $channels [expr {$row / 2}]]]
        set step [expr {2 * ($mim_half + $track_margin) + $track_pitch * ($slots - 1)}]
    } elseif {$below == $height / 2 - 3 || $below == $height / 2 + 1} {
        set step $bridge_gap
    } else {
        set step $row_gap
    }
    set y($row) [expr {$y($below) + $step}]
}

proc level {pair slot} {
    return [expr {$::y([expr {2 * $pair}]) + $::mim_half + $::track_margin + $::track_pitch * $slot}]
}

proc column_x {column} {
    return [expr {$column * $::pitch}]
}

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim U0 w 4.77 l 4.77 nx 1 ny 1 guard 0 ccov 30
set unit [instance list celldef U0]
select cell U0
delete

for {set row -1} {$row <= $height} {incr row} {
    for {set column -1} {$column <= $width} {incr column} {
        set corner_x [expr {[column_x $column] - $plate_half}]
        set corner_y [expr {$y($row) - $plate_half}]
        box values $corner_x $corner_y $corner_x $corner_y
        getcell $unit
    }
}
select clear

# ---------------------------------------------------------------------------
# Bottom plates
# ---------------------------------------------------------------------------
# One Metal5 plane holds every bottom plate on vss, except the bridge units,
# which are cut out of it with 0.6 um to spare.
set left   [expr {[column_x -1] - $plate_half}]
set right  [expr {[column_x $width] + $plate_half}]
set bottom [expr {$y(-1) - $plate_half - 1.0}]
set top    [expr {$y($height) + $plate_half + 1.0}]
box values $left $bottom $right $top
paint metal5

# Channels are kept clear of Metal5 between the ring columns, so that the
# tracks see no plate below them.
set first [expr {[column_x 0] - $plate_half}]
set last  [expr {[column_x [expr {$width - 1}]] + $plate_half}]
for {set pair 0} {$pair < $height / 2} {incr pair} {
    set low  [expr {$y([expr {2 * $pair}]) + $plate_half}]
    set high [expr {$y([expr {2 * $pair + 1}]) - $plate_half}]
    box values $first $low $last $high
    erase metal5
}

# Bridge units and their links to node 3
set ties {}
for {set row 0} {$row < $height} {incr row} {
    for {set column 0} {$column < $width} {incr column} {
        if {[token $row $column] ni {xp xn}} {
            continue
        }
        set side    [expr {$row < $height / 2 ? -1 : 1}]
        set x       [column_x $column]
        set yb      $y($row)
        set partner $y([expr {$row + $side}])
        set edge    [expr {$partner - $side * $plate_half}]
        set near    [expr {$yb + $side * $plate_half}]

        draw metal5 $x $yb [expr {2 * $plate_half + 1.2}] [expr {2 * $plate_half + 1.2}] erase
        box values [expr {$x - 1.1}] [expr {min($near, $edge)}] [expr {$x + 1.1}] [expr {max($near, $edge)}]
        erase metal5

        # Tab and TopVia1 far enough out that the link keeps its 0.42 um
        # enclosure and still clears the unit's own top plate contact
        vertical metal5 $x $near [expr {$yb + $side * 4.9}] 1.0
        lappend ties [list $x [expr {$yb + $side * 4.47}]]
        vertical metal6 $x $partner [expr {$yb + $side * 3.84}] $tie_width
    }
}

# ---------------------------------------------------------------------------
# Top plates
# ---------------------------------------------------------------------------
# A unit on the lower row of a pair reaches up to its track, one on the upper
# row down. A dummy ties its top plate to a Metal5 pad just past its
# capacitor, on the same side.
set drops {}
for {set row -1} {$row <= $height} {incr row} {
    set direction [expr {$row % 2 == 0 ? 1 : -1}]
    set pair [expr {$row / 2}]
    for {set column -1} {$column <= $width} {incr column} {
        set name [token $row $column]
        set x [column_x $column]
        if {![active $name]} {
            set end [expr {$y($row) + $direction * ($mim_half + 1.54)}]
            vertical metal6 $x $y($row) $end $tie_width
            set tie_y [expr {$y($row) + $direction * ($mim_half + 0.91)}]
            draw metal5 $x $tie_y 1.0 1.0
            lappend ties [list $x $tie_y]
            continue
        }
        set net  [dict get $net_of $name]
        set slot [lsearch -exact [lindex $channels $pair] $net]
        set yt   [level $pair $slot]
        vertical metal6 $x $y($row) [expr {$yt + $direction * $stub_width / 2.0}] $stub_width
        lappend drops [list $x $yt]
        lappend stubs($pair,$net) $x
    }
}

# ---------------------------------------------------------------------------
# Tracks and spines
# ---------------------------------------------------------------------------
foreach net $left_spines index {0 1 2 3 4} {
    set spine($net) [expr {$left - $spine_gap - $spine_pitch * $index}]
}
foreach net $right_spines index {0 1 2 3 4} {
    set spine($net) [expr {$right + $spine_gap + $spine_pitch * $index}]
}

foreach key [lsort [array names stubs]] {
    lassign [split $key ,] pair net
    set yt [level $pair [lsearch -exact [lindex $channels $pair] $net]]
    if {$net in $left_spines} {
        set far [expr {[tcl::mathfunc::max {*}$stubs($key)] + $track_width / 2.0}]
        horizontal metal7 $yt [expr {$spine($net) - $spine_width / 2.0}] $far $track_width
    } else {
        set far [expr {[tcl::mathfunc::min {*}$stubs($key)] - $track_width / 2.0}]
        horizontal metal7 $yt $far [expr {$spine($net) + $spine_width / 2.0}] $track_width
    }
    lappend drops [list $spine($net) $yt]
    lappend levels($net) $yt
}

foreach net [array names levels] {
    set low  [expr {[tcl::mathfunc::min {*}$levels($net)] - $spine_width / 2.0}]
    set high [expr {[tcl::mathfunc::max {*}$levels($net)] + $spine_width / 2.0}]
    vertical metal6 $spine($net) $low $high $spine_width
    set port_y($net) $low
}

# ---------------------------------------------------------------------------
# Vias
# ---------------------------------------------------------------------------
# Magic's via areas include the metal border: 0.62 um gives one 0.42 um
# TopVia1, 1.9 um one 0.9 um TopVia2.
foreach tie $ties {
    draw via5 {*}$tie 0.62 0.62
}
foreach drop $drops {
    draw via6 {*}$drop 1.9 1.9
}

# ---------------------------------------------------------------------------
# Substrate tap
# ---------------------------------------------------------------------------
set tap_x [expr {$left + 2.0}]
set tap_y [expr {$bottom - 3.0}]
draw hvpsd  $tap_x $tap_y 2.0 2.0
draw hvpsc  $tap_x $tap_y 1.86 1.86
draw metal1 $tap_x $tap_y 2.0 2.0
foreach via {via1 via2 via3 via4} {
    draw $via $tap_x $tap_y 1.4 1.4
}
vertical metal5 $tap_x [expr {$tap_y - 1.0}] $bottom 2.0

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
set index 1
foreach net {n1p n1n n2p n2n n3p n3n ap an bp bn} {
    draw metal6 $spine($net) [expr {$port_y($net) + 1.0}] $spine_width 2.0
    label $net c metal6
    port make $index
    incr index
}
draw metal5 [expr {$left + 1.0}] [expr {$bottom + 1.0}] 2.0 2.0
label vss c metal5
port make $index

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
file mkdir build/gds
gds write build/gds/cap_array.gds
quit -noprompt
