# ---------------------------------------------------------------------------
# clamp.tcl   Layout of the differential node clamp
# ---------------------------------------------------------------------------
# The positive half is drawn left of x = 0 and the negative half mirrors it
# on the right. Single-finger devices of the right half take their nets on
# swapped strips, so that each net lies where its mirror image does.

units microns
snap internal
drc off
cellname rename (UNNAMED) clamp
load clamp
source [file join [file dirname [info script]] analog_rows.tcl]

# ---------------------------------------------------------------------------
# Bands and floorplan
# ---------------------------------------------------------------------------
# nets from the row below first, from the row above last
set bands {
    b0 {vss gp np nn gn}
    b1 {vss vbn hp gp gn hn vdd}
    b2 {vbp hp gp gn hn}
}

set y [band b0 0]

# level shifts, clamp devices and sinks
set ya [rowy $y 6]
set left {
    {MSp sg13_hv_nmos 2 4   1 1}
    {MDp sg13_hv_nmos 6 0.6 1 1}
    {MCp sg13_hv_nmos 6 0.6 2 1}
}
set right {
    {MCn sg13_hv_nmos 6 0.6 2 1}
    {MDn sg13_hv_nmos 6 0.6 1 1}
    {MSn sg13_hv_nmos 2 4   1 1}
}
set xa [expr {-0.75 - [rowwidth $left 1.5]}]
devrow $left $xa $ya 1.5
devrow $right 0.75 $ya 1.5
set y [band b1 [rowtop $ya 6]]

# vbp units
set yb [rowy $y 8]
set xb [expr {-1.0 - [outline sg13_hv_pmos 2 1 1]}]
devrow {{MBp sg13_hv_pmos 8 2 1 1}} $xb $yb 2
devrow {{MBn sg13_hv_pmos 8 2 1 1}} 1.0 $yb 2
set top [band b2 [rowtop $yb 8]]

# rppd level shifts outside the rows, 10 segments of 34 um each
set seg   34
set nseg  10
set ry    [expr {$bandbase(b2) - 0.3 - 0.84 - $seg / 2.0}]
set rhalf [expr {(($nseg - 1) * $rpitch + 0.5) / 2.0}]
set rx    [expr {$xa - 2.0 - $rhalf}]
chain Rp 0.5 $seg $nseg $rx $ry
chain Rn 0.5 $seg $nseg [expr {-$rx}] $ry

# ---------------------------------------------------------------------------
# Terminals
# ---------------------------------------------------------------------------
# row A, sources and drains down, gates and short-L rings up
sd   MSp d np  b0
sd   MSp s vss b0
gate MSp vbn   b1
ring MSp vss   b0
sd   MDp d gp  b0
sd   MDp s np  b0
gate MDp hp    b1
ringtop MDp vss b1 0.8
sd   MCp d np  b0
sd   MCp s nn  b0
gate MCp gp    b1
ringtop MCp vss b1 1.2

sd   MCn d nn  b0
sd   MCn s np  b0
gate MCn gn    b1
ringtop MCn vss b1 -1.2
sd   MDn d nn  b0
sd   MDn s gn  b0
gate MDn hn    b1
ringtop MDn vss b1 -0.8
sd   MSn d vss b0
sd   MSn s nn  b0
gate MSn vbn   b1
ring MSn vss   b0

# row B, drains down, gates up
sd   MBp d hp  b1
sd   MBp s vdd b1
gate MBp vbp   b2
ring MBp vdd   b1
sd   MBn d vdd b1
sd   MBn s hn  b1
gate MBn vbp   b2
ring MBn vdd   b1

# resistor heads
head Rp first hp b2
head Rp last  gp b2
head Rn first gn b2
head Rn last  hn b2

# ---------------------------------------------------------------------------
# Trunks and output
# ---------------------------------------------------------------------------
set xt [expr {$rx - $rhalf - 1.5}]
foreach net {gp hp vss} {
    set trunk($net) $xt
    set xt [expr {$xt - $pitch}]
}
set xt [expr {-$rx + $rhalf + 1.5}]
foreach net {gn hn} {
    set trunk($net) $xt
    set xt [expr {$xt + $pitch}]
}

finish clamp {np nn vbn vbp vdd vss}
