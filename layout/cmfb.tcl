# ---------------------------------------------------------------------------
# cmfb.tcl   Layout of the common-mode feedback cell
# ---------------------------------------------------------------------------
# The outp side is drawn left of x = 0 and the outn side is its mirror
# image, devices and wires alike. Terminals leave the generators' metal2
# through via2 onto metal3 stubs, which end on metal4 tracks in the
# channels between the rows. Metal5 joins the tracks of one net.

units microns
snap internal
drc off
cellname rename (UNNAMED) cmfb
load cmfb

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
# Row A holds the cmc diode, the tail and the error pair, row C the diode
# loads, the cmc mirror and the equaliser, row B the sense followers.
set rowa 8.0
set rowc 21.6
set rowb 35.5
set rowr 21.5

# track centres, 0.9 um apart
array set track {
    sc    0.45  vbn   1.35  sr    2.25  vss   3.15  te    4.05
    da1  11.25  db1  12.15  cmc  13.05  vdd1 13.95  ready 14.85  da2  15.75  db2  16.65
    vdd2 25.85  out  26.75  vcm  27.65  vbp  28.55
    fs   41.75  vdd3 42.65  vss3 43.55
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# The error pair halves sit in the order A B B A at the centre, and the
# loads in the order MPo MPa MPb MPb MPa MPo. Row B reads MIa MFa MIr MFr
# MIr MFb MIb, so that each follower stands between vbp units and the
# replica takes the middle. MNo and MTe are split into halves to keep the
# row symmetric.
set tail 4
foreach s {-1 1} k {1 2} h {a b} {
    device MNo$k sg13_hv_nmos 1 4     1 1 [expr {$s * 21.09}] $rowa
    device MTe$k sg13_hv_nmos 2 $tail 1 1 [expr {$s * 12.77}] $rowa
    device MEa$k sg13_hv_nmos 1 2 1 0 [expr {$s * 6.27}]  $rowa
    device MEb$k sg13_hv_nmos 1 2 1 0 [expr {$s * 2.09}]  $rowa

    device MPo$k sg13_hv_pmos 4 2 1 1 [expr {$s * 18.57}] $rowc
    device MPa$k sg13_hv_pmos 4 2 1 1 [expr {$s * 12.13}] $rowc
    device MPb$k sg13_hv_pmos 4 2 1 1 [expr {$s * 5.69}]  $rowc

    device MI$h  sg13_hv_pmos 8 2 1 1 [expr {$s * 22.89}] $rowb
    device MF$h  sg13_hv_pmos 2 1 2 1 [expr {$s * 15.26}] $rowb
    device MIr$k sg13_hv_pmos 4 2 1 1 [expr {$s * 7.63}]  $rowb
}
device MQ  sg13_hv_pmos 2 0.5 1 1 0 $rowc
device MFr sg13_hv_pmos 2 1   2 1 0 $rowb

# sense rppd, 5 segments of 38 um, heads at y = rowr +/- 19.24
chain Ra 38 5 -30.07 $rowr  1
chain Rb 38 5  30.07 $rowr -1

# ---------------------------------------------------------------------------
# Row A terminals
# ---------------------------------------------------------------------------
# Everything leaves downwards except the drains and the diode gate, which
# go up to the loads. The tail's ring tap stands clear of its gate via.
foreach s {-1 1} {
    stub [expr {$s * 18.90}] $rowa $track(cmc)
    stub [expr {$s * 23.28}] $rowa $track(vss)
    rect metal2 [expr {$s * 21.09 - 0.1}] 8.72 [expr {$s * 21.09 + 0.1}] 8.87
    stub [expr {$s * 21.09}] 9.02 $track(cmc)
    rect via1 [expr {$s * 21.09 - 0.2}] 6.51 [expr {$s * 21.09 + 0.2}] 6.91
    stub [expr {$s * 21.09}] 6.31 $track(vss)

    stub [expr {$s * (12.77 - ($tail + 0.38) / 2)}] $rowa $track(te)
    stub [expr {$s * (12.77 + ($tail + 0.38) / 2)}] $rowa $track(vss)
    rect metal2 [expr {$s * 12.77 - 0.1}] 6.63 [expr {$s * 12.77 + 0.1}] 6.78
    stub [expr {$s * 12.77}] 6.48 $track(vbn)
    rect via1 [expr {$s * 13.87 - 0.2}] 6.01 [expr {$s * 13.87 + 0.2}] 6.41
    stub [expr {$s * 13.87}] 5.81 $track(vss)

    stub [expr {$s * 7.46}] $rowa $track(da1)
    stub [expr {$s * 5.08}] $rowa $track(te)
    rect metal2 [expr {$s * 6.27 - 0.1}] 7.13 [expr {$s * 6.27 + 0.1}] 7.28
    stub [expr {$s * 6.27}] 6.98 $track(sc)

    stub [expr {$s * 0.90}] $rowa $track(db1)
    stub [expr {$s * 3.28}] $rowa $track(te)
    rect metal2 [expr {$s * 2.09 - 0.1}] 7.13 [expr {$s * 2.09 + 0.1}] 7.28
    stub [expr {$s * 2.09}] 6.98 $track(sr)
}

# ---------------------------------------------------------------------------
# Row C terminals
# ---------------------------------------------------------------------------
# Sources, drains and gates go down, the rings up. MQ takes its gate and
# ring taps from below, because its short gate leaves no room beside the
# strips above; its top gate strip is lengthened to the metal2 minimum area.
foreach s {-1 1} {
    foreach {x drain gate} {18.57 cmc da2 12.13 da2 da2 5.69 db2 db2} {
        stub [expr {$s * ($x - 1.19)}] $rowc $track($drain)
        stub [expr {$s * ($x + 1.19)}] $rowc $track(vdd1)
        rect metal2 [expr {$s * $x - 0.1}] 19.23 [expr {$s * $x + 0.1}] 19.38
        stub [expr {$s * $x}] 19.08 $track($gate)
        rect via1 [expr {$s * $x - 0.2}] 24.19 [expr {$s * $x + 0.2}] 24.59
        stub [expr {$s * $x}] 24.79 $track(vdd2)
    }
    stub [expr {$s * 0.44}] $rowc $track(out)
    rect via1 [expr {$s * 0.8 - 0.2}] 19.61 [expr {$s * 0.8 + 0.2}] 20.01
    stub [expr {$s * 0.8}] 19.41 $track(vdd1)
}
rect metal2 -0.1  20.23 0.1  20.38
stub 0 20.08 $track(ready)
rect metal2 -0.14 22.82 0.14 23.22

# ---------------------------------------------------------------------------
# Row B terminals
# ---------------------------------------------------------------------------
# Gates go down, sources, drains and rings up. Each follower's n-well is
# tied to its own source.
foreach s {-1 1} {
    foreach {x half} {22.89 4 7.63 2} {
        set bottom [expr {$rowb - $half}]
        set top    [expr {$rowb + $half}]
        stub [expr {$s * ($x - 1.19)}] $rowb $track(fs)
        stub [expr {$s * ($x + 1.19)}] $rowb $track(vdd3)
        rect metal2 [expr {$s * $x - 0.1}] [expr {$bottom - 0.37}] [expr {$s * $x + 0.1}] [expr {$bottom - 0.22}]
        stub [expr {$s * $x}] [expr {$bottom - 0.52}] $track(vbp)
        rect via1 [expr {$s * $x - 0.2}] [expr {$top + 0.59}] [expr {$s * $x + 0.2}] [expr {$top + 0.99}]
        stub [expr {$s * $x}] [expr {$top + 1.19}] $track(vdd3)
    }
    foreach {x gate} {15.26 out 0 vcm} {
        stub [expr {$s * $x - 1.38}] $rowb $track(fs)
        stub [expr {$s * $x + 1.38}] $rowb $track(fs)
        foreach g {-0.69 0.69} {
            rect metal2 [expr {$s * $x + $g - 0.1}] 34.13 [expr {$s * $x + $g + 0.1}] 34.28
            stub [expr {$s * $x + $g}] 33.98 $track($gate)
            rect via1 [expr {$s * $x + $g - 0.2}] 37.09 [expr {$s * $x + $g + 0.2}] 37.49
            stub [expr {$s * $x + $g}] 37.69 $track(fs)
        }
    }
    stub [expr {$s * 15.26}] $rowb $track(vss3)
}
stub 0 $rowb $track(vss3)

# resistor heads: sense node below, follower sources above
foreach s {-1 1} {
    stub [expr {$s * 28.11}] [expr {$rowr - 19.24}] $track(sc)
    stub [expr {$s * 32.03}] [expr {$rowr + 19.24}] $track(fs)
}

# ---------------------------------------------------------------------------
# Tracks and straps
# ---------------------------------------------------------------------------
# {track x1 x2} of each half; those that cross the centre are drawn whole
foreach {name x1 x2} {
    da1  0     9.5    db1  0     2.5    da2  9.5  18.57  db2  2.5  5.69
    vdd2 3.9  18.57   out  0.44 15.95   fs  13.88 32.03
} {
    foreach s {-1 1} {
        rect metal4 [expr {$s * ($x1 - 0.2)}] [expr {$track($name) - 0.2}] [expr {$s * ($x2 + 0.2)}] [expr {$track($name) + 0.2}]
    }
}
foreach {name x} {
    sc  28.11  vbn 12.77  sr 2.09  vss 23.28  te 12.77
    cmc 21.09  vdd1 19.76 ready 0.2 vcm 0.69  vbp 22.89
    vdd3 24.08 vss3 16.5
} {
    rect metal4 [expr {-$x - 0.2}] [expr {$track($name) - 0.2}] [expr {$x + 0.2}] [expr {$track($name) + 0.2}]
}
rect metal4 -6.64 [expr {$track(fs) - 0.2}] 6.64 [expr {$track(fs) + 0.2}]

# metal5 straps with a via4 on each track they join
foreach {x nets} {
    0    {sr fs}
    16.5 {vss vss3}
    3.9  {vdd1 vdd2 vdd3}
    9.5  {da1 da2}
    2.5  {db1 db2}
} {
    foreach s {-1 1} {
        set ys {}
        foreach net $nets {
            lappend ys $track($net)
            via via4 [expr {$s * $x}] $track($net)
        }
        rect metal5 [expr {$s * $x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$s * $x + 0.2}] [tcl::mathfunc::max {*}$ys]
    }
}

# ---------------------------------------------------------------------------
# Ports and output
# ---------------------------------------------------------------------------
set index 1
foreach {net x y} [list \
    outp -15.95 $track(out)  outn 15.95 $track(out)  vcm  0 $track(vcm) \
    cmc  0      $track(cmc)  ready 0    $track(ready) vbn 0 $track(vbn) \
    vbp  0      $track(vbp)  vdd  0     $track(vdd3) vss  0 $track(vss3)] {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c metal4
    port make $index
    incr index
}

select top cell
file mkdir build/gds
gds write build/gds/cmfb.gds
quit -noprompt
