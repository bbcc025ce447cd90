# ---------------------------------------------------------------------------
# cap_master.tcl   Unit capacitor array of the master biquad
# ---------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source $here/cap_units.tcl

set counts {ap 37 an 37 bp 36 bn 36}
set height 8
set top    [expr {$height * $unit_pitch}]

# Cell
load cap_master -silent
snap internal
box 0um 0um 0um 0um

# Node groups side by side
set x 0.0
foreach {net count} $counts {
    set group [unit_group $net $x 0.0 $count $height]
    top_strap $group $top $net
    set groups($net) $group
    set x [expr {[lindex $group 1] + $group_gap}]
}

# Bottom plates, all on vss
bottom_strap [list 0.0 [lindex $groups(bn) 1] {}] 0.0 vss
substrate_tap 0.0 -6.0 vss
paint_rect metal5 0.0 -4.1 2.0 -1.9

# Output
set out [file normalize $here/../build/gds]
file mkdir $out
gds write $out/cap_master.gds
quit -noprompt
