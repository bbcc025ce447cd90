# ---------------------------------------------------------------------------
# clamp.tcl   Layout of the differential node clamp
# ---------------------------------------------------------------------------
# The np half is drawn left of x = 0 and the nn half is its mirror image,
# devices and wires alike. Terminals leave the generators' metal2 through
# via2 onto metal3 stubs, which end on metal4 tracks in the channels
# between the rows.

units microns
snap internal
drc off
cellname rename (UNNAMED) clamp
load clamp

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# metal3 stub from a via2 at (x, y) to a via3 on the track at yt
proc stub {x y yt} {
    via  via2 $x $y
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
    via  via3 $x $yt
}

# One generated device with the middle of its diffusion on (cx, cy)
proc device {name type w l nf guard cx cy} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard $guard
    select cell $name
    lassign [box values] x1 y1 x2 y2
    delete
    box values [expr {$cx - ($x1 + $x2) / 2.0}] [expr {$cy - ($y1 + $y2) / 2.0}] \
               [expr {$cx - ($x1 + $x2) / 2.0}] [expr {$cy - ($y1 + $y2) / 2.0}]
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard $guard
    if {$cx > 0} {
        select cell $name
        sideways
    }
    select clear
}

# Magic extracts the generator's snake rppd as a device shorted on itself,
# so a long resistor is n straight segments of the generator's array in
# series, joined by metal1 and metal2 across the heads, the first joint at
# the bottom. Segment 0 is at cx - 0.98 (n - 1) / 2 for s = 1 and at the
# mirrored place for s = -1.
proc chain {name l n cx cy s} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w 0.5 l $l nx $n bar 0 guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    delete
    box values [expr {$cx - ($x1 + $x2) / 2.0}] [expr {$cy - ($y1 + $y2) / 2.0}] \
               [expr {$cx - ($x1 + $x2) / 2.0}] [expr {$cy - ($y1 + $y2) / 2.0}]
    magic::gencell sg13g2::rppd $name w 0.5 l $l nx $n bar 0 guard 0
    select clear
    for {set i 0} {$i < $n - 1} {incr i} {
        set xa [expr {$cx + $s * ($i - ($n - 1) / 2.0) * 0.98}]
        set xb [expr {$xa + $s * 0.98}]
        if {$i % 2} {
            set ya [expr {$cy + $l / 2.0 + 0.095}]
        } else {
            set ya [expr {$cy - $l / 2.0 - 0.385}]
        }
        rect metal1 [expr {min($xa,$xb) - 0.23}] $ya [expr {max($xa,$xb) + 0.23}] [expr {$ya + 0.29}]
        rect metal2 [expr {min($xa,$xb) - 0.18}] [expr {$ya - 0.04}] [expr {max($xa,$xb) + 0.18}] [expr {$ya + 0.33}]
    }
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
set rowa 10.9
set rowb 25.8
set rowr 15.0

# track centres, 0.9 um apart
array set track {
    vbn   0.45  vss   1.35  gate  2.25  node  3.15  npx   4.05  nnx   4.95
    vss1 16.15  gate1 17.05 shift 17.95 vbp  18.85
    vdd  32.05
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Row A holds, from each edge inwards, the vbn sink MS, the replica MD and
# the clamp device MC; row B holds the vbp units.
foreach s {-1 1} h {p n} {
    device MS$h sg13_hv_nmos 2 4   1 1 [expr {$s * 13.73}] $rowa
    device MD$h sg13_hv_nmos 6 0.6 1 1 [expr {$s * 7.61}]  $rowa
    device MC$h sg13_hv_nmos 6 0.6 2 1 [expr {$s * 2.7}]   $rowa
    device MB$h sg13_hv_pmos 8 2   1 1 [expr {$s * 5.0}]   $rowb
}

# level shifts, 10 segments of 34 um, both heads at the top
chain Rp 34 10 -23.55 $rowr  1
chain Rn 34 10  23.55 $rowr -1

# ---------------------------------------------------------------------------
# Row A terminals
# ---------------------------------------------------------------------------
# Sources and drains go down. The short-L devices take their gates and
# ring taps from above, because their gate vias leave no room beside the
# strips below; their bottom gate strips are lengthened to the metal2
# minimum area.
foreach s {-1 1} cross {nnx npx} {
    stub [expr {$s * 15.92}] $rowa $track(vss)
    stub [expr {$s * 11.54}] $rowa $track(node)
    rect metal2 [expr {$s * 13.73 - 0.1}] 9.53 [expr {$s * 13.73 + 0.1}] 9.68
    stub [expr {$s * 13.73}] 9.38 $track(vbn)
    rect via1 [expr {$s * 14.83 - 0.2}] 8.91 [expr {$s * 14.83 + 0.2}] 9.31
    stub [expr {$s * 14.83}] 8.71 $track(vss)

    stub [expr {$s * 8.10}] $rowa $track(gate)
    stub [expr {$s * 7.12}] $rowa $track(node)
    rect via1 [expr {$s * 8.41 - 0.2}] 14.49 [expr {$s * 8.41 + 0.2}] 14.89
    stub [expr {$s * 8.41}] 15.09 $track(vss1)

    stub [expr {$s * 3.68}] $rowa $track(node)
    stub [expr {$s * 2.70}] $rowa $track($cross)
    stub [expr {$s * 1.72}] $rowa $track(node)
    rect via1 [expr {$s * 3.9 - 0.2}] 14.49 [expr {$s * 3.9 + 0.2}] 14.89
    stub [expr {$s * 3.9}] 15.09 $track(vss1)

    foreach {x net} {7.61 shift 3.19 gate1 2.21 gate1} {
        rect metal2 [expr {$s * $x - 0.19}] 7.28 [expr {$s * $x + 0.19}] 7.68
        rect metal2 [expr {$s * $x - 0.1}] 14.12 [expr {$s * $x + 0.1}] 14.27
        stub [expr {$s * $x}] 14.42 $track($net)
    }
}

# np and nn cross the centre line on tracks of their own, npx and nnx,
# which meet the node tracks at the inner strips of the clamp devices.
via via3 -1.72 $track(npx)
via via3  1.72 $track(nnx)

# ---------------------------------------------------------------------------
# Row B terminals
# ---------------------------------------------------------------------------
foreach s {-1 1} {
    stub [expr {$s * 6.19}] $rowb $track(shift)
    stub [expr {$s * 3.81}] $rowb $track(vdd)
    rect metal2 [expr {$s * 5.0 - 0.1}] 21.43 [expr {$s * 5.0 + 0.1}] 21.58
    stub [expr {$s * 5.0}] 21.28 $track(vbp)
    rect via1 [expr {$s * 5.0 - 0.2}] 30.39 [expr {$s * 5.0 + 0.2}] 30.79
    stub [expr {$s * 5.0}] 30.99 $track(vdd)
}

# resistor heads: gp and gn at the outer segment, hp and hn at the inner
foreach s {-1 1} {
    stub [expr {$s * 27.96}] [expr {$rowr + 17.24}] $track(gate)
    via  via3 [expr {$s * 27.96}] $track(gate1)
    stub [expr {$s * 19.14}] [expr {$rowr + 17.24}] $track(shift)
}

# ---------------------------------------------------------------------------
# Tracks and straps
# ---------------------------------------------------------------------------
# {track x1 x2} of the left half; the right half is its mirror image
foreach {name x1 x2} {
    gate  -27.96 -8.10   node  -11.54 -1.72   npx  -1.72  2.70   nnx -2.70 1.72
    gate1 -27.96 -2.21   shift -19.14 -6.19
} {
    foreach s {1 -1} {
        if {$s < 0 && $name in {npx nnx}} {
            continue
        }
        rect metal4 [expr {$s * ($x1 - 0.2)}] [expr {$track($name) - 0.2}] [expr {$s * ($x2 + 0.2)}] [expr {$track($name) + 0.2}]
    }
}
foreach {name x} {vbn 13.73  vss 15.92  vss1 8.41  vbp 5.0  vdd 5.0} {
    rect metal4 [expr {-$x - 0.2}] [expr {$track($name) - 0.2}] [expr {$x + 0.2}] [expr {$track($name) + 0.2}]
}

# vss strap at the centre line
via  via4 0 $track(vss)
via  via4 0 $track(vss1)
rect metal5 -0.2 $track(vss) 0.2 $track(vss1)

# ---------------------------------------------------------------------------
# Ports and output
# ---------------------------------------------------------------------------
set index 1
foreach {net x y} [list \
    np  -11.54 $track(node)  nn  11.54 $track(node)  vbn 0 $track(vbn) \
    vbp  0     $track(vbp)   vdd 0     $track(vdd)   vss 0 $track(vss)] {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c metal4
    port make $index
    incr index
}

select top cell
file mkdir build/gds
gds write build/gds/clamp.gds
quit -noprompt
