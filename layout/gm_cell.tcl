# ---------------------------------------------------------------------------
# gm_cell.tcl   Layout of the bias-offset transconductor cell
# ---------------------------------------------------------------------------
# The n half is the mirror image of the p half about x = 0. Each n device
# is its p device turned sideways, and each n wire is drawn by the same
# line with x negated. Terminals stay on the generators' metal2, under
# metal3 bars, metal4 drops and trunks, and metal5 tracks.

units microns
snap internal
drc off
cellname rename (UNNAMED) gm_cell
load gm_cell

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# 0.4 um via square with its two metals
proc pad {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# metal4 line from a via3 at (x, y) to a via4 on the metal5 track at ytrack
proc drop {x y ytrack} {
    rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ytrack
    pad via4 $x $ytrack
}

# metal5 track between two x
proc track {y x1 x2} {
    rect metal5 [expr {min($x1,$x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1,$x2) + 0.2}] [expr {$y + 0.2}]
}

# metal4 trunk with a via4 on each track that it joins
proc trunk {x y1 y2 joins} {
    rect metal4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    foreach y $joins {
        pad via4 $x $y
    }
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# The generator is run once at the origin to learn the outline, then again
# so that the middle of the diffusion lands on (cx, cy). A flipped device
# is turned sideways about that middle, so its strip i lies at the mirror
# of the unflipped strip i.
proc device {name type w l nf guard cx cy {flip 0}} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard $guard
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set lx [expr {($x1 + $x2) / 2.0}]
    set ly [expr {($y1 + $y2) / 2.0}]
    delete
    box values [expr {$cx - $lx}] [expr {$cy - $ly}] [expr {$cx - $lx}] [expr {$cy - $ly}]
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard $guard
    if {$flip} {
        select cell $name
        sideways
    }
    select clear
    set ::dev($name) [list $w $l $nf [expr {$flip ? -1 : 1}] $cx $cy]
}

proc strip {name i} {
    lassign $::dev($name) w l nf sign cx cy
    return [expr {$cx + $sign * ($i - $nf / 2.0) * ($l + 0.38)}]
}

# Source/drain strips of one kind (d even, s odd) joined by a metal3 bar,
# with the via3 0.6 um beyond the outer strip and a drop to ytrack
proc sd {name kind ytrack} {
    lassign $::dev($name) w l nf sign cx cy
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
        pad via2 [lindex $xs end] $y
    }
    if {$kind eq "d"} {
        set xe [expr {[lindex $xs 0] - $sign * 0.6}]
    } else {
        set xe [expr {[lindex $xs end] + $sign * 0.6}]
    }
    rect metal3 [expr {min($xe, [tcl::mathfunc::min {*}$xs]) - 0.2}] [expr {$y - 0.2}] \
        [expr {max($xe, [tcl::mathfunc::max {*}$xs]) + 0.2}] [expr {$y + 0.2}]
    pad via3 $xe $y
    if {$ytrack ne ""} {
        drop $xe $y $ytrack
    }
}

# Each finger gets a via2 just above its top gate strip, under one metal3
# bar with the via3 above finger 0. The generator's own gate joint
# (conn_gates) sits too close to the source and drain strips at short L,
# so it is not used. Below 1 um of L the bottom gate strips are
# lengthened to the metal2 minimum area.
proc gate {name ytrack} {
    lassign $::dev($name) w l nf sign cx cy
    set yg [expr {$cy + $w / 2.0 + 0.22}]
    set xs {}
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {[strip $name $k] + $sign * 0.5 * ($l + 0.38)}]
        lappend xs $x
        rect metal2 [expr {$x - 0.1}] $yg [expr {$x + 0.1}] [expr {$yg + 0.15}]
        pad via2 $x [expr {$yg + 0.3}]
        if {$l < 1} {
            set half [expr {($l - 0.22) / 2.0}]
            set yb [expr {$cy - $w / 2.0 - 0.22}]
            rect metal2 [expr {$x - $half}] [expr {$yb - 0.4}] [expr {$x + $half}] $yb
        }
    }
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yg + 0.1}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yg + 0.5}]
    set x [lindex $xs 0]
    pad via3 $x [expr {$yg + 0.7}]
    drop $x [expr {$yg + 0.7}] $ytrack
}

# A guard ring is tapped by a via1 hanging below its bottom side, with
# via2 and via3 below that. At short L the bottom gate strips are in the
# way, so those taps hang above the top ring instead (ringtop).
proc ring {name ytrack {shift 0}} {
    lassign $::dev($name) w l nf sign cx cy
    set x  [expr {$cx + $sign * $shift}]
    set yr [expr {$cy - $w / 2.0 - 0.59}]
    rect via1 [expr {$x - 0.2}] [expr {$yr - 0.4}] [expr {$x + 0.2}] $yr
    pad via2 $x [expr {$yr - 0.6}]
    pad via3 $x [expr {$yr - 1.0}]
    drop $x [expr {$yr - 1.0}] $ytrack
}

proc ringtop {name ytrack shift} {
    lassign $::dev($name) w l nf sign cx cy
    set x  [expr {$cx + $sign * $shift}]
    set yr [expr {$cy + $w / 2.0 + 0.59}]
    rect via1 [expr {$x - 0.2}] $yr [expr {$x + 0.2}] [expr {$yr + 0.4}]
    pad via2 $x [expr {$yr + 0.6}]
    pad via3 $x [expr {$yr + 1.0}]
    drop $x [expr {$yr + 1.0}] $ytrack
}

# ---------------------------------------------------------------------------
# Rows and tracks
# ---------------------------------------------------------------------------
# Row centres and metal5 track heights in um, from the bottom. A track
# named xp/xn holds xp left of x = 0 and xn right of it.
set rowA  7.10
set rowB 17.10
set quad1 31.75
set quad2 37.05
set rowD 56.40
set rowE 76.80

# band 0, below the tail row
set b0_vcp   0.45
set b0_vcn   1.35
set b0_vbn   2.25
set b0_vss   3.15
# band 1, below the output NMOS
set b1_vss  10.35
set b1_s    11.25
set b1_out  12.15
# band 2, output NMOS gates
set b2_vcn  21.35
set b2_cmc  22.25
set b2_vbn  23.15
# band 3, quad row 1
set b3_x    24.05
set b3_y    24.95
set b3_t    25.85
set b3_f2   26.75
set b3_f1   27.65
# band 4, quad row 2. t takes the top track, because that track couples
# most to vdd in band 5, and t is common to both halves.
set b4_xp   40.45
set b4_xn   41.35
set b4_yp   42.25
set b4_yn   43.15
set b4_f1   44.05
set b4_f2   44.95
set b4_t    45.85
# band 5, below the V_B sources
set b5_x    46.75
set b5_y    47.65
set b5_vdd  48.55
set b5_vss  49.45
# band 6, V_B source gates
set b6_vtune 62.65
set b6_in    63.55
set b6_vss   64.45
set b6_y     65.35
# band 7, below the folded-cascode PMOS
set b7_f    66.25
set b7_vdd  67.15
set b7_out  68.05
set b7_vcn  68.95
set b7_vcp  69.85
# band 8, PMOS gates
set b8_vbp  83.05
set b8_vcp  83.95
set b8_vdd  84.85

# ---------------------------------------------------------------------------
# Tail and bias row
# ---------------------------------------------------------------------------
device MT  sg13_hv_nmos 2 4 8 1    0.0 $rowA
device MD3 sg13_hv_nmos 1 12 1 1 -28.6 $rowA
device MB4 sg13_hv_nmos 2 4 1 1   24.6 $rowA

# MT drains rise to the quad on trunks at both ends of the row
sd   MT  d ""
rect metal3 17.32 7.35 18.32 7.75
pad  via3 18.12 7.55
sd   MT  s   $b0_vss
gate MT      $b0_vbn
ring MT      $b0_vss
sd   MD3 d   $b0_vcn
sd   MD3 s   $b0_vss
gate MD3     $b0_vcn
ring MD3     $b0_vss 3.4
sd   MB4 d   $b0_vcp
sd   MB4 s   $b0_vss
gate MB4     $b0_vbn
ring MB4     $b0_vss 1.4

track $b0_vcp  21.81 39.8
track $b0_vcn -39.8 -28.6
track $b0_vbn -40.7 24.6
track $b0_vss -38.0 38.0

# ---------------------------------------------------------------------------
# Mirrored halves
# ---------------------------------------------------------------------------
# Each side s = -1 (p half) and s = +1 (n half) is drawn by the same lines.
foreach {k half s} {1 p -1 2 n 1} {
    set flip [expr {$s > 0}]
    set b4_x [set b4_x$half]
    set b4_y [set b4_y$half]
    set b3_f [set b3_f$k]
    set b4_f [set b4_f$k]

    # output NMOS
    device MN$k    sg13_hv_nmos 4 1 1 1 [expr {$s * 3.2}]  $rowB $flip
    device MS$k    sg13_hv_nmos 2 4 1 1 [expr {$s * 11.0}] $rowB $flip
    device MS${k}f sg13_hv_nmos 2 4 2 1 [expr {$s * 22.5}] $rowB $flip
    sd   MN$k     d $b1_out
    sd   MN$k     s $b1_s
    gate MN$k       $b2_vcn
    ring MN$k       $b1_vss
    sd   MS$k     d $b1_s
    sd   MS$k     s $b1_vss
    gate MS$k       $b2_cmc
    ring MS$k       $b1_vss
    sd   MS${k}f  d $b1_s
    sd   MS${k}f  s $b1_vss
    gate MS${k}f    $b2_vbn
    ring MS${k}f    $b1_vss -1.5
    track $b1_s   [expr {$s * 27.48}] [expr {$s * 1.91}]
    track $b1_out [expr {$s * 14.8}]  [expr {$s * 4.49}]

    # V_B source
    device MB$half sg13_hv_pmos 8 2 4 1      [expr {$s * 7.6}]  $rowD $flip
    device MR$half sg13_hv_pmos 1.675 1.5 1 1 [expr {$s * 18.8}] $rowD $flip
    device MF$half sg13_hv_pmos 5 0.5 8 1    [expr {$s * 28.9}] $rowD $flip
    sd   MB$half d $b5_x
    sd   MB$half s $b5_vdd
    gate MB$half   $b6_vtune
    ring MB$half   $b5_vdd
    sd   MR$half d $b5_y
    sd   MR$half s $b5_x
    gate MR$half   $b6_vss
    ring MR$half   $b5_x
    sd   MF$half d $b5_vss
    sd   MF$half s $b5_y
    gate MF$half   $b6_in
    ringtop MF$half $b6_y 3.75
    track $b5_x  [expr {$s * 21.6}]  [expr {$s * 12.96}]
    track $b5_y  [expr {$s * 25.66}] [expr {$s * 20.34}]
    track $b6_in [expr {$s * 31.98}] [expr {$s * 28.0}]
    track $b6_y  [expr {$s * 25.15}] [expr {$s * 23.4}]

    # folded-cascode PMOS
    device MP$k sg13_hv_pmos 8 2 7 1   [expr {$s * 27.3}] $rowE $flip
    device MC$k sg13_hv_pmos 6 0.5 1 1 [expr {$s * 13.0}] $rowE $flip
    sd   MP$k d $b7_f
    sd   MP$k s $b7_vdd
    gate MP$k   $b8_vbp
    ring MP$k   $b7_vdd
    sd   MC$k d $b7_out
    sd   MC$k s $b7_f
    gate MC$k   $b8_vcp
    ringtop MC$k $b8_vdd 0.7
    track $b7_f   [expr {$s * 36.23}] [expr {$s * 11.96}]
    track $b7_out [expr {$s * 14.8}]  [expr {$s * 14.04}]

    # trunks of the half
    trunk [expr {$s * 18.12}] 7.55 $b4_t [list $b3_t $b4_t]
    trunk [expr {$s * 21.6}]  $b3_x $b5_x [list $b3_x $b4_x $b5_x]
    trunk [expr {$s * 23.4}]  $b3_y $b6_y [list $b3_y $b4_y $b5_y $b6_y]
    trunk [expr {$s * 22.5}]  $b3_f2 $b7_f [list $b3_f $b4_f $b7_f]
    trunk [expr {$s * 14.8}]  $b1_out $b7_out [list $b1_out $b7_out]
}

# shared tracks of the halves
track $b2_vcn  -39.8 3.2
track $b2_cmc  -11.0 11.0
track $b2_vbn  -40.7 24.69
track $b1_vss  -38.0 38.0
track $b5_vdd  -38.9 38.9
track $b5_vss  -38.0 38.0
track $b6_vtune -11.17 11.17
track $b6_vss  -38.0 38.0
track $b7_vdd  -38.9 38.9

# ---------------------------------------------------------------------------
# Input quad
# ---------------------------------------------------------------------------
# Cross-quad, every unit in the same orientation (drain left). Row 1 is
# M1 M3 M4 M2 and row 2 is M2 M4 M3 M1, so each device has one unit in
# each row at mirrored columns, and the two devices of a pair share the
# centroid and the second moments along both axes. Dummies close each row.
set pitch 5.78
set row1 {DA M1a M3a M4a M2a DB}
set row2 {DC M2b M4b M3b M1b DD}
for {set i 0} {$i < 6} {incr i} {
    set x [expr {($i - 2.5) * $pitch}]
    device [lindex $row1 $i] sg13_hv_nmos 2.3 3.3 1 0 $x $quad1
    device [lindex $row2 $i] sg13_hv_nmos 2.3 3.3 1 0 $x $quad2
}

# row 1 down to band 3, row 2 up to band 4
foreach {unit drain gatetrack} [list \
        M1a $b3_f1 $b3_x  M3a $b3_f2 $b3_y  M4a $b3_f1 $b3_y  M2a $b3_f2 $b3_x] {
    sd   $unit d $drain
    sd   $unit s $b3_t
    gate $unit   $gatetrack
}
foreach {unit drain gatetrack} [list \
        M2b $b4_f2 $b4_xn  M4b $b4_f1 $b4_yn  M3b $b4_f2 $b4_yp  M1b $b4_f1 $b4_xp] {
    sd   $unit d $drain
    sd   $unit s $b4_t
    gate $unit   $gatetrack
}

# gate tracks from each trunk to its unit
track $b3_x  -21.6 -8.67
track $b3_x   8.67 21.6
track $b3_y  -23.4 -2.89
track $b3_y   2.89 23.4
track $b4_xp -21.6  8.67
track $b4_xn -8.67 21.6
track $b4_yp -23.4  2.89
track $b4_yn -2.89 23.4

# f1 and f2 tracks of equal length in both bands
track $b3_f1 -22.5 11.31
track $b3_f2 -11.31 22.5
track $b4_f1 -22.5 11.31
track $b4_f2 -11.31 22.5
track $b3_t  -18.12 18.12
track $b4_t  -18.12 18.12

# Each dummy has every terminal on one metal2 plate, tied to the ring in
# metal1, so that it needs no drop of its own.
foreach {unit yc side} [list DA $quad1 -1 DC $quad2 -1 DB $quad1 1 DD $quad2 1] {
    set xc [expr {$side * 2.5 * $pitch}]
    rect metal2 [expr {$xc - 1.94}] [expr {$yc - 1.515}] [expr {$xc + 1.94}] [expr {$yc + 1.515}]
    rect metal1 [expr {$side * 16.3}] [expr {$yc - 0.5}] [expr {$side * 17.6}] [expr {$yc + 0.5}]
}

# ---------------------------------------------------------------------------
# Substrate ring of the quad
# ---------------------------------------------------------------------------
# p+ tap ring 0.6 um wide, 1 um clear of the units, with its own vss strap
# at x = +-13 down to the vss track of band 1.
set ringx 17.44
set ringlo 28.63
set ringhi 40.17
foreach {x1 y1 x2 y2} [list \
        -18.04 $ringlo 18.04 [expr {$ringlo + 0.6}] \
        -18.04 [expr {$ringhi - 0.6}] 18.04 $ringhi \
        -18.04 $ringlo -$ringx $ringhi \
        $ringx $ringlo 18.04 $ringhi] {
    rect hvpsd  $x1 $y1 $x2 $y2
    rect hvpsc  [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}
foreach x {-13.0 13.0} {
    set y [expr {$ringlo + 0.3}]
    pad via1 $x $y
    pad via2 $x $y
    pad via3 $x $y
    drop $x $y $b1_vss
}

# ---------------------------------------------------------------------------
# Folded-cascode bias, on the centre line
# ---------------------------------------------------------------------------
device MB3 sg13_hv_pmos 8 2 1 1 -4.5 $rowE
device MD4 sg13_hv_pmos 1 4 1 1  4.5 $rowE
sd   MB3 d $b7_vcn
sd   MB3 s $b7_vdd
gate MB3   $b8_vbp
ring MB3   $b7_vdd
sd   MD4 d $b7_vcp
sd   MD4 s $b7_vdd
gate MD4   $b8_vcp
ring MD4   $b7_vdd 1.4

track $b7_vcn -39.8 -6.29
track $b7_vcp  1.71 39.8
track $b8_vbp -34.44 34.44
track $b8_vcp -13.0 39.8
track $b8_vdd -38.9 38.9

# ---------------------------------------------------------------------------
# Supply and bias trunks at the cell edges
# ---------------------------------------------------------------------------
foreach s {-1 1} {
    trunk [expr {$s * 38.0}] $b0_vss $b6_vss [list $b0_vss $b1_vss $b5_vss $b6_vss]
    trunk [expr {$s * 38.9}] $b5_vdd $b8_vdd [list $b5_vdd $b7_vdd $b8_vdd]
}
trunk -39.8 $b0_vcn $b7_vcn [list $b0_vcn $b2_vcn $b7_vcn]
trunk -40.7 $b0_vbn $b2_vbn [list $b0_vbn $b2_vbn]
trunk  39.8 $b0_vcp $b8_vcp [list $b0_vcp $b7_vcp $b8_vcp]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
set index 1
foreach {net x y} [list \
        inp   -30.0  $b6_in \
        inn    30.0  $b6_in \
        outp   10.0  $b1_out \
        outn  -10.0  $b1_out \
        cmc     0.0  $b2_cmc \
        vtune   0.0  $b6_vtune \
        vbn   -35.0  $b2_vbn \
        vbp     0.0  $b8_vbp \
        vdd     0.0  $b8_vdd \
        vss     0.0  $b1_vss] {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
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
quit -noprompt
