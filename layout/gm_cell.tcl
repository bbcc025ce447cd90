# ---------------------------------------------------------------------------
# gm_cell.tcl   Layout of the bias-offset transconductor cell
# ---------------------------------------------------------------------------
# Device terminals stay on the generators' metal2. The wiring above them
# uses metal3 bars, metal4 stubs and metal5 buses, so that it never has to
# pass between the generators' own strips.

units microns
snap internal
drc off
cellname rename (UNNAMED) gm_cell
load gm_cell

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
set pad    0.4
set stub   0.3
set busw   0.4
set pitch  0.9

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc square {layer x y} {
    set h [expr {$::pad / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# metal4 stub from a via3 pad to the bus of its net, with the via4 there
proc drop {x y net channel} {
    set yb [busy $net $channel]
    set h [expr {$::stub / 2.0}]
    rect metal4 [expr {$x - $h}] $y [expr {$x + $h}] $yb
    square via4 $x $yb
    lappend ::taps($net,$channel) $x
    lappend ::stubs [list $x [expr {min($y,$yb)}] [expr {max($y,$yb)}] $net]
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

# x of source/drain strip i
proc strip {name i} {
    lassign $::dev($name) w l nf guard cx cy
    return [expr {$cx + ($i - $nf / 2.0) * ($l + 0.38)}]
}

# Source/drain strips of one kind joined by a metal3 bar, with the via3 at
# the bar's end: even strips (the generator's D) end left, odd ones right.
proc sd {name kind net channel} {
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
    drop $xe $y $net $channel
}

# Gates: a via2 just above the top gate strip of every finger, a metal3
# bar over them and the via3 above finger 0. The generator's own gate
# joint (conn_gates) sits too close to the source and drain strips at
# short L, so it is not used. Below 1 um of L the bottom gate strips are
# lengthened to the metal2 minimum area.
proc gate {name net channel} {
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
    drop $x [expr {$yg + 0.7}] $net $channel
}

# Guard ring: via1 hanging below the bottom ring, via2 and via3 below it.
# At short L the bottom gate strips are in the way, so the stack hangs
# above the top ring at x and its stub runs up.
proc ring {name net channel {shift 0}} {
    lassign $::dev($name) w l nf guard cx cy
    set x  [expr {$cx + $shift}]
    set yr [expr {$cy - $w / 2.0 - 0.59}]
    rect via1 [expr {$x - 0.2}] [expr {$yr - 0.4}] [expr {$x + 0.2}] $yr
    square via2 $x [expr {$yr - 0.6}]
    square via3 $x [expr {$yr - 1.0}]
    drop $x [expr {$yr - 1.0}] $net $channel
}

proc ringtop {name net channel shift} {
    lassign $::dev($name) w l nf guard cx cy
    set x  [expr {$cx + $shift}]
    set yr [expr {$cy + $w / 2.0 + 0.59}]
    rect via1 [expr {$x - 0.2}] $yr [expr {$x + 0.2}] [expr {$yr + 0.4}]
    square via2 $x [expr {$yr + 0.6}]
    square via3 $x [expr {$yr + 1.0}]
    drop $x [expr {$yr + 1.0}] $net $channel
}

# ---------------------------------------------------------------------------
# Bands of buses
# ---------------------------------------------------------------------------
# Each band serves the row next to it, so that no stub crosses another
# row. Bands and rows are stacked from the bottom.
set bands {
    b0 {vss t vbn vcn vcp}
    b1 {vss s1 s2 outn outp}
    b2 {vcn cmc vbn}
    b3 {f1 f2 t vss xp xn yp yn}
    b4 {f1 f2 t vss xp xn yp yn}
    b5 {xp xn yp yn vdd vss}
    b6 {vtune inp inn vss yp yn}
    b7 {f1 f2 vdd outn outp vcn vcp}
    b8 {vbp vcp vdd}
}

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

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Rows from the bottom: tail and bias NMOS, output NMOS, the cross-quad in
# two rows, the V_B sources, the folded-cascode PMOS. Left and right halves
# mirror each other about x = 0. Extents are taken 1.9 um below and 1.2 um
# above the diffusion, which covers the rings and the via stacks.
proc rowy {ybelow wmax} {
    return [expr {$ybelow + 0.6 + $wmax / 2.0 + 1.9}]
}
proc rowtop {cy wmax} {
    return [expr {$cy + $wmax / 2.0 + 1.2 + 0.6}]
}

set y [band b0 0]

# tail, cascode bias, 2.4 um diffusion
set ya [rowy $y 2]
device MT  sg13_hv_nmos 2 4 8 1    0.0   $ya
device MD3 sg13_hv_nmos 1 12 1 1 -28.6   $ya
device MB4 sg13_hv_nmos 2 4 1 1   24.6   $ya
set y [band b1 [rowtop $ya 2]]

# output NMOS
set yb [rowy $y 4]
device MN1  sg13_hv_nmos 4 1 1 1   -3.2  $yb
device MS1  sg13_hv_nmos 2 4 1 1  -11.0  $yb
device MS1f sg13_hv_nmos 2 4 2 1  -22.5  $yb
device MN2  sg13_hv_nmos 4 1 1 1    3.2  $yb
device MS2  sg13_hv_nmos 2 4 1 1   11.0  $yb
device MS2f sg13_hv_nmos 2 4 2 1   22.5  $yb
set y [band b2 [rowtop $yb 4]]
set y [band b3 $y]

# cross-quad, each device in two halves on the diagonal, dummies at the ends
set yc1 [rowy $y 2.3]
set yc2 [expr {$yc1 + 2.3 + 3.0}]
set unit 5.78
set quad1 {DA M1a M3a M2a M4a DB}
set quad2 {DC M4b M2b M3b M1b DD}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {($k - 2.5) * $unit}]
    device [lindex $quad1 $k] sg13_hv_nmos 2.3 3.3 1 0 $x $yc1
    device [lindex $quad2 $k] sg13_hv_nmos 2.3 3.3 1 0 $x $yc2
}
set y [band b4 [rowtop $yc2 2.3]]
set y [band b5 $y]

# V_B sources beside the quad
set yd [rowy $y 8]
device MBp sg13_hv_pmos 8 2 4 1      -7.6  $yd
device MRp sg13_hv_pmos 1.675 1.5 1 1 -18.8 $yd
device MFp sg13_hv_pmos 5 0.5 8 1   -28.9  $yd
device MBn sg13_hv_pmos 8 2 4 1       7.6  $yd
device MRn sg13_hv_pmos 1.675 1.5 1 1 18.8 $yd
device MFn sg13_hv_pmos 5 0.5 8 1    28.9  $yd
set y [band b6 [rowtop $yd 8]]
set y [band b7 $y]

# folded-cascode PMOS and its bias
set ye [rowy $y 8]
device MP1 sg13_hv_pmos 8 2 7 1   -25.5  $ye
device MC1 sg13_hv_pmos 6 0.5 1 1 -11.2  $ye
device MB3 sg13_hv_pmos 8 2 1 1    -4.0  $ye
device MD4 sg13_hv_pmos 1 4 1 1     5.0  $ye
device MC2 sg13_hv_pmos 6 0.5 1 1  13.2  $ye
device MP2 sg13_hv_pmos 8 2 7 1    27.5  $ye
set y [band b8 [rowtop $ye 8]]

# ---------------------------------------------------------------------------
# Terminals
# ---------------------------------------------------------------------------
# row A, all down
sd   MT  d t   b0
sd   MT  s vss b0
gate MT  vbn   b0
ring MT  vss   b0
sd   MD3 d vcn b0
sd   MD3 s vss b0
gate MD3 vcn   b0
ring MD3 vss   b0 3.4
sd   MB4 d vcp b0
sd   MB4 s vss b0
gate MB4 vbn   b0
ring MB4 vss   b0 1.4

# row B, sources and drains down, gates up
foreach side {1 2} out {outn outp} s {s1 s2} {
    sd   MN$side  d $out b1
    sd   MN$side  s $s   b1
    gate MN$side  vcn    b2
    ring MN$side  vss    b1
    sd   MS$side  d $s   b1
    sd   MS$side  s vss  b1
    gate MS$side  cmc    b2
    ring MS$side  vss    b1
    sd   MS${side}f d $s  b1
    sd   MS${side}f s vss b1
    gate MS${side}f vbn   b2
    ring MS${side}f vss   b1 -1.5
}

# cross-quad: lower row down, upper row up
foreach {unitname drain gatenet} {M1a f1 xp M3a f2 yp M2a f2 xn M4a f1 yn} {
    sd   $unitname d $drain b3
    sd   $unitname s t      b3
    gate $unitname $gatenet b3
}
foreach {unitname drain gatenet} {M1b f1 xp M3b f2 yp M2b f2 xn M4b f1 yn} {
    sd   $unitname d $drain b4
    sd   $unitname s t      b4
    gate $unitname $gatenet b4
}
foreach {unitname band} {DA b3 DB b3 DC b4 DD b4} {
    sd   $unitname d vss $band
    sd   $unitname s vss $band
    gate $unitname vss   $band
}

# row D, sources and drains down, gates up
foreach side {p n} x {xp xn} yy {yp yn} in {inp inn} {
    sd   MB$side d $x   b5
    sd   MB$side s vdd  b5
    gate MB$side vtune  b6
    ring MB$side vdd    b5
    sd   MR$side d $yy  b5
    sd   MR$side s $x   b5
    gate MR$side vss    b6
    ring MR$side $x     b5
    sd   MF$side d vss  b5
    sd   MF$side s $yy  b5
    gate MF$side $in    b6
    ringtop MF$side $yy b6 3.75
}

# row E, sources and drains down, gates up
foreach side {1 2} f {f1 f2} out {outn outp} {
    sd   MP$side d $f   b7
    sd   MP$side s vdd  b7
    gate MP$side vbp    b8
    ring MP$side vdd    b7
    sd   MC$side d $out b7
    sd   MC$side s $f   b7
    gate MC$side vcp    b8
    ringtop MC$side vdd b8 0.7
}
sd   MB3 d vcn b7
sd   MB3 s vdd b7
gate MB3 vbp   b8
ring MB3 vdd   b7
sd   MD4 d vcp b7
sd   MD4 s vdd b7
gate MD4 vcp   b8
ring MD4 vdd   b7 1.4

# ---------------------------------------------------------------------------
# Buses and trunks
# ---------------------------------------------------------------------------
# Nets on more than one band meet on a metal4 trunk. The V_B nodes and the
# folding nodes run on short trunks between the triode and the follower of
# the V_B row, which keeps their capacitance down; the others run at the
# cell's edge, p-side nets on the left and n-side nets on the right.
array set trunk {xp -21.6 f1 -22.5 yp -23.4 xn 21.6 f2 22.5 yn 23.4}
set left  {vss t vbn vcn vcp outn}
set right {outp vdd}
set xl -38.0
set xr  38.0
foreach net $left {
    set trunk($net) $xl
    set xl [expr {$xl - $pitch}]
}
foreach net $right {
    set trunk($net) $xr
    set xr [expr {$xr + $pitch}]
}

foreach key [array names taps] {
    lassign [split $key ,] net band
    set xs $taps($key)
    if {[info exists trunk($net)]} {
        lappend xs $trunk($net)
        square via4 $trunk($net) [busy $net $band]
        lappend ends($net) [busy $net $band]
    }
    set yb [busy $net $band]
    set h [expr {$busw / 2.0}]
    rect metal5 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yb - $h}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yb + $h}]
    if {![info exists portbus($net)]} {
        set portbus($net) [list [tcl::mathfunc::min {*}$xs] $yb]
    }
}
foreach net [array names ends] {
    set ys $ends($net)
    set h [expr {$stub / 2.0}]
    rect metal4 [expr {$trunk($net) - $h}] [tcl::mathfunc::min {*}$ys] [expr {$trunk($net) + $h}] [tcl::mathfunc::max {*}$ys]
}

# ---------------------------------------------------------------------------
# Stub check
# ---------------------------------------------------------------------------
# Via pads on two metal4 stubs must keep the metal4 space.
set clash 0
foreach a $stubs {
    foreach b $stubs {
        lassign $a xa ya1 ya2 na
        lassign $b xb yb1 yb2 nb
        set dx [expr {abs($xa - $xb)}]
        if {($na ne $nb || $dx > 0.01) && $dx < 0.61 && $ya1 < $yb2 + 0.61 && $yb1 < $ya2 + 0.61 && $a ne $b} {
            puts "stub clash: $na at $xa ($ya1..$ya2) and $nb at $xb ($yb1..$yb2)"
            set clash 1
        }
    }
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
set order {inp inn outp outn cmc vtune vbn vbp vdd vss}
set index 1
foreach net $order {
    lassign $portbus($net) x yb
    box values [expr {$x - 0.1}] [expr {$yb - 0.1}] [expr {$x + 0.1}] [expr {$yb + 0.1}]
    label $net c metal5
    port make $index
    incr index
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
file mkdir build/gds
gds write build/gds/gm_cell.gds
if {$clash} {
    puts stderr "gm_cell.tcl: metal4 stubs clash"
    exit 1
}
quit -noprompt
