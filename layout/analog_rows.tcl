# ---------------------------------------------------------------------------
# analog_rows.tcl   Device rows, rppd chains and band wiring
# ---------------------------------------------------------------------------
# Sourced by cmfb.tcl and clamp.tcl. The wiring follows gm_cell.tcl: device
# terminals stay on the generators' metal2, metal3 bars join the strips,
# metal4 stubs drop to metal5 buses in bands between the rows, and nets on
# more than one band meet on metal4 trunks at the cell's edge.

set pad    0.4
set stub   0.3
set busw   0.4
set pitch  0.9
set stubs  {}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc square {layer x y} {
    set h [expr {$::pad / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# metal4 stub from a via3 pad to the bus of its net, with the via4 there
proc drop {x y net band} {
    set yb [busy $net $band]
    set h [expr {$::stub / 2.0}]
    rect metal4 [expr {$x - $h}] $y [expr {$x + $h}] $yb
    square via4 $x $yb
    lappend ::taps($net,$band) $x
    lappend ::stubs [list $x [expr {min($y,$yb)}] [expr {max($y,$yb)}] $net]
}

# ---------------------------------------------------------------------------
# Bands
# ---------------------------------------------------------------------------
proc busy {net band} {
    set i [lsearch -exact [dict get $::bands $band] $net]
    if {$i < 0} {
        error "no bus for $net in $band"
    }
    return [expr {$::bandbase($band) + ($i + 0.5) * $::pitch}]
}

proc band {name y} {
    set ::bandbase($name) $y
    return [expr {$y + [llength [dict get $::bands $name]] * $::pitch}]
}

# Extents are taken 1.9 um below and 1.2 um above the diffusion, which
# covers the rings and the via stacks.
proc rowy {ybelow wmax} {
    return [expr {$ybelow + 0.6 + $wmax / 2.0 + 1.9}]
}

proc rowtop {cy wmax} {
    return [expr {$cy + $wmax / 2.0 + 1.2 + 0.6}]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# A device is generated once at the origin to learn its outline, then
# again so that the middle of its diffusion lands on (cx, cy).
proc device {name type w l nf guard cx cy} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard $guard
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set lx [expr {($x1 + $x2) / 2.0}]
    set ly [expr {($y1 + $y2) / 2.0}]
    delete
    box values [expr {$cx - $lx}] [expr {$cy - $ly}] [expr {$cx - $lx}] [expr {$cy - $ly}]
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard $guard
    select clear
    set ::dev($name) [list $w $l $nf $guard $cx $cy]
}

# Outline width of a generated device, guard ring and well included
proc outline {type l nf guard} {
    if {!$guard} {
        set extra 0.3
    } elseif {$type eq "sg13_hv_pmos"} {
        set extra 2.56
    } else {
        set extra 1.94
    }
    return [expr {$nf * ($l + 0.38) + $extra}]
}

# Row of devices {name type w l nf guard} from x0 to the right, with gap
# between outlines; returns the right edge.
proc devrow {specs x0 y gap} {
    set x $x0
    foreach spec $specs {
        lassign $spec name type w l nf guard
        set width [outline $type $l $nf $guard]
        device $name $type $w $l $nf $guard [expr {$x + $width / 2.0}] $y
        set x [expr {$x + $width + $gap}]
    }
    return [expr {$x - $gap}]
}

proc rowwidth {specs gap} {
    set total [expr {-$gap}]
    foreach spec $specs {
        lassign $spec name type w l nf guard
        set total [expr {$total + [outline $type $l $nf $guard] + $gap}]
    }
    return $total
}

# x of source/drain strip i
proc strip {name i} {
    lassign $::dev($name) w l nf guard cx cy
    return [expr {$cx + ($i - $nf / 2.0) * ($l + 0.38)}]
}

# Source/drain strips of one kind joined by a metal3 bar, with the via3 at
# the bar's end: even strips (the generator's D) end left, odd ones right.
proc sd {name kind net band} {
    lassign $::dev($name) w l nf guard cx cy
    if {$nf == 1} {
        set y $cy
    } elseif {$kind eq "d"} {
        set y [expr {$cy + 0.45}]
    } else {
        set y [expr {$cy - 0.45}]
    }
    set xs {}
    for {set i [expr {$kind eq "d" ? 0 : 1}]} {$i <= $nf} {incr i 2} {
        lappend xs [strip $name $i]
    }
    foreach x $xs {
        square via2 $x $y
    }
    if {$kind eq "d"} {
        set xe [expr {[lindex $xs 0] - 0.6}]
    } else {
        set xe [expr {[lindex $xs end] + 0.6}]
    }
    set h [expr {$::pad / 2.0}]
    rect metal3 [expr {min($xe, [lindex $xs 0])}] [expr {$y - $h}] [expr {max($xe, [lindex $xs end])}] [expr {$y + $h}]
    square via3 $xe $y
    drop $xe $y $net $band
}

# Gates: a via2 just above the top gate strip of every finger, a metal3
# bar over them and the via3 above finger 0. Below 1 um of L the bottom
# gate strips are lengthened to the metal2 minimum area.
proc gate {name net band} {
    lassign $::dev($name) w l nf guard cx cy
    set p  [expr {$l + 0.38}]
    set yg [expr {$cy + $w / 2.0 + 0.22}]
    set xs {}
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {[strip $name 0] + ($k + 0.5) * $p}]
        lappend xs $x
        rect metal2 [expr {$x - 0.1}] $yg [expr {$x + 0.1}] [expr {$yg + 0.15}]
        square via2 $x [expr {$yg + 0.3}]
        if {$l < 1} {
            set half [expr {($l - 0.22) / 2.0}]
            set yb [expr {$cy - $w / 2.0 - 0.22}]
            rect metal2 [expr {$x - $half}] [expr {$yb - 0.4}] [expr {$x + $half}] $yb
        }
    }
    set h [expr {$::pad / 2.0}]
    rect metal3 [expr {[lindex $xs 0] - $h}] [expr {$yg + 0.3 - $h}] [expr {[lindex $xs end] + $h}] [expr {$yg + 0.3 + $h}]
    set x [lindex $xs 0]
    square via3 $x [expr {$yg + 0.7}]
    drop $x [expr {$yg + 0.7}] $net $band
}

# Guard ring contacted below the bottom ring; ringtop contacts it above
# the top ring, where the bottom gate strips of a short L are in the way.
proc ring {name net band {shift 0}} {
    lassign $::dev($name) w l nf guard cx cy
    set x  [expr {$cx + $shift}]
    set yr [expr {$cy - $w / 2.0 - 0.59}]
    rect via1 [expr {$x - 0.2}] [expr {$yr - 0.4}] [expr {$x + 0.2}] $yr
    square via2 $x [expr {$yr - 0.6}]
    square via3 $x [expr {$yr - 1.0}]
    drop $x [expr {$yr - 1.0}] $net $band
}

proc ringtop {name net band shift} {
    lassign $::dev($name) w l nf guard cx cy
    set x  [expr {$cx + $shift}]
    set yr [expr {$cy + $w / 2.0 + 0.59}]
    rect via1 [expr {$x - 0.2}] $yr [expr {$x + 0.2}] [expr {$yr + 0.4}]
    square via2 $x [expr {$yr + 0.6}]
    square via3 $x [expr {$yr + 1.0}]
    drop $x [expr {$yr + 1.0}] $net $band
}

# ---------------------------------------------------------------------------
# rppd chains
# ---------------------------------------------------------------------------
# Magic extracts the generator's snake geometry as a shorted device, so a
# long rppd is drawn as n straight segments of the generator's array in
# series, joined by metal1 and metal2 across the heads, alternately bottom and top,
# so that the first segment's top head is free.
set rpitch 0.98

proc chain {name w l n cx cy} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l nx $n bar 0 guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    delete
    set lx [expr {($x1 + $x2) / 2.0}]
    set ly [expr {($y1 + $y2) / 2.0}]
    box values [expr {$cx - $lx}] [expr {$cy - $ly}] [expr {$cx - $lx}] [expr {$cy - $ly}]
    magic::gencell sg13g2::rppd $name w $w l $l nx $n bar 0 guard 0
    select clear
    set ::res($name) [list $l $n $cx $cy]
    for {set i 0} {$i < $n - 1} {incr i} {
        set xa [segment $name $i]
        set xb [segment $name [expr {$i + 1}]]
        if {$i % 2 == 1} {
            set y1 [expr {$cy + $l / 2.0 + 0.095}]
            set y2 [expr {$cy + $l / 2.0 + 0.385}]
        } else {
            set y1 [expr {$cy - $l / 2.0 - 0.385}]
            set y2 [expr {$cy - $l / 2.0 - 0.095}]
        }
        rect metal1 [expr {$xa - 0.23}] $y1 [expr {$xb + 0.23}] $y2
        rect metal2 [expr {$xa - 0.18}] [expr {$y1 - 0.04}] [expr {$xb + 0.18}] [expr {$y2 + 0.04}]
    }
}

proc segment {name i} {
    lassign $::res($name) l n cx cy
    return [expr {$cx + ($i - ($n - 1) / 2.0) * $::rpitch}]
}

# Free head of a chain: the first segment's top, or the last segment's far
# end. The via2 sits on the head's metal2 and the via3 just outside it.
proc head {name which net band} {
    lassign $::res($name) l n cx cy
    if {$which eq "first"} {
        set x [segment $name 0]
        set side 1
    } else {
        set x [segment $name [expr {$n - 1}]]
        set side [expr {$n % 2 == 1 ? -1 : 1}]
    }
    set y [expr {$cy + $side * ($l / 2.0 + 0.24)}]
    square via2 $x $y
    square via3 $x [expr {$y + $side * 0.4}]
    drop $x [expr {$y + $side * 0.4}] $net $band
}

# ---------------------------------------------------------------------------
# Buses, trunks, ports and output
# ---------------------------------------------------------------------------
proc buses {} {
    foreach key [array names ::taps] {
        lassign [split $key ,] net band
        set xs $::taps($key)
        set yb [busy $net $band]
        if {[info exists ::trunk($net)]} {
            lappend xs $::trunk($net)
            square via4 $::trunk($net) $yb
            lappend ends($net) $yb
        }
        set h [expr {$::busw / 2.0}]
        rect metal5 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yb - $h}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yb + $h}]
        if {![info exists ::portbus($net)]} {
            set ::portbus($net) [list [tcl::mathfunc::min {*}$xs] $yb]
        }
    }
    foreach net [array names ends] {
        set ys $ends($net)
        if {[llength $ys] < 2} {
            error "trunk of $net reaches one band only"
        }
        set h [expr {$::stub / 2.0}]
        rect metal4 [expr {$::trunk($net) - $h}] [tcl::mathfunc::min {*}$ys] [expr {$::trunk($net) + $h}] [tcl::mathfunc::max {*}$ys]
    }
}

# Nets on more than one band without a trunk would stay open
proc trunkcheck {} {
    foreach key [array names ::taps] {
        lassign [split $key ,] net band
        lappend seen($net) $band
    }
    set open 0
    foreach net [array names seen] {
        if {[llength $seen($net)] > 1 && ![info exists ::trunk($net)]} {
            puts stderr "$net is on bands $seen($net) with no trunk"
            set open 1
        }
    }
    return $open
}

# Via pads on two metal4 stubs must keep the metal4 space.
proc stubcheck {} {
    set clash 0
    foreach a $::stubs {
        foreach b $::stubs {
            lassign $a xa ya1 ya2 na
            lassign $b xb yb1 yb2 nb
            set dx [expr {abs($xa - $xb)}]
            if {($na ne $nb || $dx > 0.01) && $dx < 0.61 && $ya1 < $yb2 + 0.61 && $yb1 < $ya2 + 0.61 && $a ne $b} {
                puts stderr "stub clash: $na at $xa ($ya1..$ya2) and $nb at $xb ($yb1..$yb2)"
                set clash 1
            }
        }
    }
    return $clash
}

proc ports {order} {
    set index 1
    foreach net $order {
        lassign $::portbus($net) x yb
        box values [expr {$x - 0.1}] [expr {$yb - 0.1}] [expr {$x + 0.1}] [expr {$yb + 0.1}]
        label $net c metal5
        port make $index
        incr index
    }
}

proc finish {cell order} {
    set bad [expr {[trunkcheck] | [stubcheck]}]
    buses
    ports $order
    select top cell
    file mkdir build/gds
    gds write build/gds/$cell.gds
    if {$bad} {
        puts stderr "$cell.tcl: wiring check failed"
        exit 1
    }
    quit -noprompt
}
