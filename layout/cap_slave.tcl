# ---------------------------------------------------------------------------
# cap_slave.tcl   Unit capacitor array of the slave ladder
# ---------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source $here/cap_units.tcl

set height  12
set top     [expr {$height * $unit_pitch}]
set bus_low -4.0

# The bridge's bottom plate reaches its node 3 strap by a TopMetal1 riser
# in a wider gap, 1.68 um from the columns on either side.
set riser_gap 5.0

# Cell
load cap_slave -silent
snap internal
box 0um 0um 0um 0um

# Node 2
set x 0.0
foreach net {n2p n2n} {
    set group [unit_group $net $x 0.0 83 $height]
    top_strap $group $top $net
    bottom_strap $group 0.0 ""
    set x [expr {[lindex $group 1] + $group_gap}]
}

# Positive side of nodes 1 and 3 with its bridge
set n1p [unit_group n1p $x 0.0 41 $height]
bottom_strap $n1p 0.0 ""
set x [expr {[lindex $n1p 1] + $unit_pitch - 5.97}]
set cbp [unit_group cbp $x 0.0 2 $height]
set riser [expr {[lindex $cbp 1] + 1.68}]
set x [expr {[lindex $cbp 1] + $riser_gap}]
set n3p [unit_group n3p $x 0.0 35 $height]
bottom_strap $n3p 0.0 ""
top_strap [list [lindex $n1p 0] [lindex $cbp 1] [concat [lindex $n1p 2] [lindex $cbp 2]]] $top n1p
top_strap [list $riser [lindex $n3p 1] [lindex $n3p 2]] $top n3p
paint_rect metal5 [lindex $cbp 0] -1.5 [expr {$riser + 1.64}] 0.5
paint_rect metal6 $riser -1.5 [expr {$riser + 1.64}] [expr {$top + 1.0}]
paint_rect via5 [expr {$riser + 0.42}] -1.08 [expr {$riser + 1.22}] 0.08
set x [expr {[lindex $n3p 1] + $group_gap}]

# Negative side, mirrored
set n3n [unit_group n3n $x 0.0 35 $height]
bottom_strap $n3n 0.0 ""
set riser [expr {[lindex $n3n 1] + $riser_gap - 1.68 - 1.64}]
set x [expr {[lindex $n3n 1] + $riser_gap}]
set cbn [unit_group cbn $x 0.0 2 $height]
set x [expr {[lindex $cbn 1] + $unit_pitch - 5.97}]
set n1n [unit_group n1n $x 0.0 41 $height]
bottom_strap $n1n 0.0 ""
top_strap [list [lindex $n3n 0] [expr {$riser + 1.64}] [lindex $n3n 2]] $top n3n
top_strap [list [lindex $cbn 0] [lindex $n1n 1] [concat [lindex $cbn 2] [lindex $n1n 2]]] $top n1n
paint_rect metal5 $riser -1.5 [lindex $cbn 1] 0.5
paint_rect metal6 $riser -1.5 [expr {$riser + 1.64}] [expr {$top + 1.0}]
paint_rect via5 [expr {$riser + 0.42}] -1.08 [expr {$riser + 1.22}] 0.08

# vss bus under every group, clear of the bridges' bottom plates
set right [lindex $n1n 1]
paint_rect metal5 0.0 $bus_low $right -2.0
box 0um ${bus_low}um ${right}um -2.0um
label vss FreeSans 1 0 0 0 c metal5
port make
substrate_tap 0.0 -8.0 vss
paint_rect metal5 0.0 -6.1 2.0 [expr {$bus_low + 0.1}]

# Output
set out [file normalize $here/../build/gds]
file mkdir $out
gds write $out/cap_slave.gds
quit -noprompt
