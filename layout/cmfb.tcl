# ---------------------------------------------------------------------------
# cmfb.tcl   Layout of the common-mode feedback cell
# ---------------------------------------------------------------------------
# The error pair is split into halves in one ABBA row, and the diode loads
# and the cmc mirror share a common centroid in the top row. The sense
# followers sit between their vbp units, with the replica in the middle.

units microns
snap internal
drc off
cellname rename (UNNAMED) cmfb
load cmfb
source [file join [file dirname [info script]] analog_rows.tcl]

# ---------------------------------------------------------------------------
# Bands and floorplan
# ---------------------------------------------------------------------------
# nets from the row below first, from the row above last
set bands {
    b0 {vss te da db cmc sc}
    b1 {cmc vbn sc sr vss fa fb vdd outp outn}
    b2 {vbp outp vcm outn ready vdd cmc da db}
    b3 {da db fa fb}
}

set y [band b0 0]

# error pair, tail and cmc diode
set ya [rowy $y 2]
set rowa {
    {MNo  sg13_hv_nmos 2 4 1 1}
    {MEa1 sg13_hv_nmos 1 2 1 0}
    {MEb1 sg13_hv_nmos 1 2 1 0}
    {MEb2 sg13_hv_nmos 1 2 1 0}
    {MEa2 sg13_hv_nmos 1 2 1 0}
    {MTe  sg13_hv_nmos 2 4 2 1}
}
devrow $rowa [expr {-[rowwidth $rowa 2.0] / 2.0}] $ya 2.0
set y [band b1 [rowtop $ya 2]]

# sense followers, their vbp units and the node equaliser
set yb [rowy $y 8]
set rowb {
    {MIa sg13_hv_pmos 8 2   1 1}
    {MFa sg13_hv_pmos 4 1   1 1}
    {MIr sg13_hv_pmos 8 2   1 1}
    {MFr sg13_hv_pmos 4 1   1 1}
    {MIb sg13_hv_pmos 8 2   1 1}
    {MFb sg13_hv_pmos 4 1   1 1}
    {MQ  sg13_hv_pmos 2 0.5 1 1}
}
set wb [rowwidth $rowb 2.5]
devrow $rowb [expr {0.5 - $wb / 2.0}] $yb 2.5
set y [band b2 [rowtop $yb 8]]

# diode loads and the cmc mirror, each in two halves
set yc [rowy $y 4]
set rowc {
    {MPo1 sg13_hv_pmos 4 2 1 1}
    {MPa1 sg13_hv_pmos 4 2 1 1}
    {MPb1 sg13_hv_pmos 4 2 1 1}
    {MPb2 sg13_hv_pmos 4 2 1 1}
    {MPa2 sg13_hv_pmos 4 2 1 1}
    {MPo2 sg13_hv_pmos 4 2 1 1}
}
devrow $rowc [expr {-[rowwidth $rowc 1.5] / 2.0}] $yc 1.5
set top [band b3 [rowtop $yc 4]]

# rppd sense pair right of the rows, 5 segments of 38 um each
set seg   38
set nseg  5
set rhalf [expr {(($nseg - 1) * $rpitch + 0.5) / 2.0}]
set ry    [expr {($bandbase(b0) + [llength [dict get $bands b0]] * $pitch + $bandbase(b3)) / 2.0}]
set rxa   [expr {0.5 + $wb / 2.0 + 2.5 + $rhalf}]
set rxb   [expr {$rxa + 2.0 * $rhalf + 1.5}]
chain Ra 0.5 $seg $nseg $rxa $ry
chain Rb 0.5 $seg $nseg $rxb $ry

# ---------------------------------------------------------------------------
# Terminals
# ---------------------------------------------------------------------------
# row A, sources and drains down, gates up
sd   MNo d cmc b0
sd   MNo s vss b0
gate MNo cmc   b1
ring MNo vss   b0
foreach unit {MEa1 MEa2} {
    sd   $unit d da b0
    sd   $unit s te b0
    gate $unit sc  b1
}
foreach unit {MEb1 MEb2} {
    sd   $unit d db b0
    sd   $unit s te b0
    gate $unit sr  b1
}
sd   MTe d te  b0
sd   MTe s vss b0
gate MTe vbn   b1
ring MTe vss   b0 0.6

# row B, sources and drains down, gates up
foreach side {a r b} node {fa sr fb} in {outp vcm outn} {
    sd   MI$side d $node b1
    sd   MI$side s vdd   b1
    gate MI$side vbp     b2
    ring MI$side vdd     b1
    sd   MF$side d vss   b1
    sd   MF$side s $node b1
    gate MF$side $in     b2
    ring MF$side $node   b1
}
sd   MQ d outn b1
sd   MQ s outp b1
gate MQ ready  b2
ringtop MQ vdd b2 0.8

# row C, sources and drains down, gates up
foreach unit {MPo1 MPo2 MPa1 MPa2 MPb1 MPb2} \
        drain {cmc cmc da da db db} g {da da da da db db} {
    sd   $unit d $drain b2
    sd   $unit s vdd    b2
    gate $unit $g       b3
    ring $unit vdd      b2
}

# resistor heads, followers at the top, sense node at the bottom
head Ra first fa b3
head Ra last  sc b0
head Rb first fb b3
head Rb last  sc b0

# ---------------------------------------------------------------------------
# Trunks and output
# ---------------------------------------------------------------------------
set xt [expr {-$wb / 2.0 - 1.5}]
foreach net {vss cmc da db sc vdd} {
    set trunk($net) $xt
    set xt [expr {$xt - $pitch}]
}
set xt [expr {$rxb + $rhalf + 1.5}]
foreach net {fa fb outp outn} {
    set trunk($net) $xt
    set xt [expr {$xt + $pitch}]
}

finish cmfb {outp outn vcm cmc ready vbn vbp vdd vss}
