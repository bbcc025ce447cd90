.. ---------------------------------------------------------------------------
.. design_notes.rst   Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=======================
Dintaf design notes
=======================

Each note below records a failure met while the first transistor-level
macro was brought up, its cause and the fix that is now in the design.
Figures come from scratch ngspice runs on the schematic netlists unless a
bench is named.

1 Transconductor cell
=====================

1.1 Common mode latched at a rail
---------------------------------
The first cell's output common mode sat at a rail and its cmfb output was
saturated. The folded cascode's top current sources had a different L
from the vbp mirror unit, so they carried a current the cmc share could
not balance. The sources are now seven units of exactly the unit's W/L
(8 um / 2 um each).

1.2 Singular matrix from rppd
-----------------------------
The first cmfb netlist would not converge. The rppd symbol's default body
net, sub!, is a floating node in ngspice. Every rppd now has its body on
vss.

1.3 Master locking below the slave's cutoff
-------------------------------------------
With the master and slave capacitors scaled from the prototype alone, an
ac run with the tuning current held at 6 uA put the master's 90 degree
point at 2.065 MHz while the slave's gain at 2 MHz was -2.26 dB. Locked,
the slave would then land near -2.7 dB, 0.3 dB off the centre of the gain
row. The cause is the cells' excess phase (mostly the triode V_B
resistance with the quad gate capacitance) and node losses, which act
differently in a Q = 1 biquad and in the ladder. The master capacitors
are centred at the typical corner with simulated values, as planned for
systematic errors.

1.4 Node latched after a short power-down pulse
-----------------------------------------------
In the first wake_pulse run (tt, 1 us pd pulse from lock) a master node
started far off balance at the second release and stayed latched, so the
loop did not lock. Beyond its input range the cross-coupled quad's
output current falls back, so an integrating node that starts with a
large differential voltage can hold itself there against its feedback
cell. cmfb now carries a PMOS equaliser across its node, gated by ready,
which holds every integrating node of the master and the slave balanced
until the bias has settled.

1.5 Gain spread from cell mismatch
----------------------------------
Eight fixed-seed mismatch samples of the whole macro at tt (macro bench,
whole sign-off run) first spread the slave gain at 2 MHz from -3.43 to
-2.66 dB with a sigma of 0.245 dB, while the master locked within
-89.18 to -89.81 degrees in every sample. The spread is random
master-to-slave tracking error of the cells. The attempts on it are
listed below, each with the run that measured it.

1. First cut, quad devices 2 um by 2 um, triode V_B devices 1 um by
   2.6 um: sigma 0.245 dB, three sigma about the mean -3.72 to -2.25 dB.
2. Cell resized by device group. A cell-level run (gm_mismatch bench,
   384 cells) shared the variance of G as quad 79 %, tuning mirror
   19 %, triode 11 %, with the follower, folded cascode, tail and
   cascode bias near zero. The quad went to 4.6 um by 3.3 um and the
   mirror to two units of 16 um by 1 um, with the triode resized to
   keep G against tuning current within 0.4 %. sigma(G)/G fell from
   1.72 to 1.32 %. Eight macro samples at tt gave sigma 0.192 dB, three
   sigma -3.51 to -2.36 dB, just outside the -2.4 dB limit (six samples
   from signoff, seeds 3 and 7 rerun outside signoff with trtol 1).
   The quad dominates because sigma(G)/G is about sigma(VT)/V_B, and a
   larger quad slows the V_B source. An earlier sizing of 5.6 um by
   4 um reached 1.18 % but moved the cell's phase at 2 MHz to -3.4
   degrees and the macro gain at tt to -2.12 dB. The product of excess
   phase and variance scales as 1/(V_B I_B), headroom caps V_B and the
   idd row caps I_B.
3. The cell's tuning mirror PMOS grown fourfold in area at the same
   W/L, since each cell's own mirror, unlike the common mirror master,
   enters the tracking error (section 1.12). sigma(G)/G fell to
   1.19 %. With the cells and capacitor arrays extracted and the master
   capacitors centred again, eight macro samples at tt (whole run of
   .ci/run) gave -3.68 to -2.45 dB, sigma 0.38 dB, three sigma about the
   mean -4.11 to -1.82 dB. Two samples of 64 extracted cells gave
   sigma(G)/G of 1.11 and 1.26 % (gm_mismatch bench). The spread on the
   extracted design is larger than the schematic estimate, and its
   cause (the unit capacitors' own mismatch, the clamps, or the
   extraction) has not been split. This row stays listed.

With the fingers of the extracted cells merged (note 4.1), make mismatch
on commit 5dc119c ran 30 samples of the macro bench at tt and at ss_cold
with no failed run. At tt gain_2m is -3.303 to -2.627 dB, mean -2.963 dB,
sigma 0.180 dB, three sigma about the mean -3.504 to -2.422 dB, inside
the limits; the first eight samples, which CI takes, give -3.482 to
-2.438 dB. At ss_cold it is -3.528 to -2.860 dB, mean -3.173 dB, sigma
0.179 dB, three sigma -3.709 to -2.637 dB, outside the -3.6 dB limit,
where the row is not applied (tt only) but the corner's mean sits 0.21 dB
lower. Every sample locks within -88.73 to -89.49 degrees, with vc 1.575
to 1.654 V (tt) and 1.949 to 2.040 V (ss_cold). The eight tt samples of
the run on commit 1ebf414, with per-finger netlists, gave sigma 0.28 dB.
Four samples of the gm_mismatch bench give sigma(G)/G of 1.01 to 1.31 %
merged and 1.11 to 1.26 % per finger (signoff sim runs at tt), so the
cell-level spread is the same in both netlists. The kit's width and length
mismatch are absolute per device, so a merged device draws one length
error where its fingers drew one each. To compare the spreads on more
samples, tt samples 9 to 16 were run by hand on the decks of make mismatch
with Magic's per-finger gm_cell, cmfb and clamp put back: with samples 1
to 8 of the run on 1ebf414 they give, over 16 per-finger samples, mean
-3.008 dB, sigma 0.250 dB and three sigma -3.758 to -2.259 dB, against
sigma 0.150 dB for the same 16 seeds merged. The row is therefore met on
the merged netlists that the macro configuration simulates and missed on
the per-finger ones. Two sets of 16 samples drawn from one common spread
give a variance ratio of 2.8 or more about 3 % of the time (F on 15 and 15
degrees of freedom, one-sided), so the difference is probably real; as the
cell-level spread is the same, its cause was not found, and the item stays
listed (gain_2m_spread).

1.6 V_B source out of saturation at ss_hot
------------------------------------------
At ss, 85 C and 3.0 V with wcs capacitors the first cell could not reach
the 22 uS that the loop needs there. MB left saturation at 16 uA and G
peaked at 20.4 uS. V_B is now 1.4 times lower (quad W/L 1.4 times
larger, triode W/L to match), the follower is twice as wide for its
current, and MD4 is 4 um long, which lifts the folded-cascode sources
MP1 and MP2 from 0.076 V to over 0.2 V above vdsat.

1.7 Node clamp raising the master common mode
---------------------------------------------
The first node clamp's level shifts sourced 2.5 uA into each side of
every node. Master node B has a single cell, whose output stage could
not sink that current, so its common mode rose to 2.11 V, the master
swing fell from 0.22 to 0.15 V and the loop locked at -84.7 degrees
(slave gain -3.64 dB at tt). A vbn unit on each side now returns the
current, every node sits at 1.51 V and the master locks at -89.44
degrees.

1.8 Clamp leakage at the cold corner
------------------------------------
With the bias block's own current, the first clamp (20 um by 1 um
devices, 266 um rppd) passed 37 nA (ff_hot) to 313 nA (ss_cold) at
0.2 V across the node, because the onset falls with the rppd drop at
the cold end, and it loaded each side with 111 fF. A 340 um rppd with
the clamp device twice its replica at 12 um by 0.6 um now passes 5 to
30 nA at 0.2 V and 48 to 160 uA at 0.6 V, with about 76 fF per side.

1.9 Node held after an in-band overload
---------------------------------------
Beyond about 0.35 V above vcm the V_B followers lose their headroom and
the cell's current folds back, so a node driven there by a 1 V burst
held itself. On the overload bench without a clamp node 1 reached
2.32 V and took 3.44 us to return at tt, and at ss_cold it stayed at
-1.1 to -1.7 V for about 9.5 us. The differential clamp on every node
limits the excursion to 0.33 to 0.43 V, and recovery takes 0.97 to
1.31 us over tt, ss_cold, ff_hot and ss at 85 C (overload bench,
schematic).

1.10 Centring with unit capacitors
----------------------------------
With one unit capacitor for every node, one master unit moves the slave
gain at 2 MHz by about 0.2 dB, which is too coarse to centre on the
master alone. On the schematic, master 39/39 gave -3.116 dB and 39/40
gave -2.921 dB. Slave node 2 was set to 83 units, nearest its share of
83.5 units after the clamp's load, which gave -2.990 dB at tt with the
master at 39 units a node.

1.11 Extracted cell runs faster in the master
---------------------------------------------
The extracted gm_cell shows -3.06 degrees at 2 MHz against -2.01
degrees for the schematic without wire loads, and G 2.2 % lower. Its
node loads are 25 fF on xp, 31 fF on yp, 35 fF on f1 and 49 fF on t,
against estimates of 3 fF, partly from the n-wells of MR and MF whose
bodies sit on xp and yp. In the Q = 1 master this excess phase makes
the loop lock at a higher G than the ladder needs, and the locked gain
at tt moved from -2.99 dB (schematic) to -2.34 dB (extracted, macro
bench). The master capacitors are centred again on the extracted cell.

1.12 Tuning mirror area
-----------------------
The cell mismatch bench put about 30 % of the variance of G in the
tuning mirror PMOS MBp and MBn (16 um by 1 um). Both were enlarged four
times in area to 32 um by 2 um at the same W/L, and the mirror master
diode in tune_vi followed to 16 um by 2 um per unit. At tt, 384 cells
gave sigma(G)/G of 1.19 % against 1.32 % before (scratch runs of the
gm_mismatch deck with the mismatch sections, seeds 1 to 6). G at the
lock current moved by -0.7 % and the MB saturation margin by less than
3 mV at ss_cold and ss at 85 C. The larger drain capacitance on the V_B
nodes adds about 0.15 degrees of lag per cell at 2 MHz, which raised the
locked slave gain at tt by 0.075 dB (macro bench, schematic).

1.13 Supply current over its row
--------------------------------
The whole run of .ci/run gave 1.022 mA at tt against the 1.0 mA row,
which the first cut met at 0.777 mA. A scratch copy of the wake deck at
tt, with gm_cell and the capacitor arrays extracted and a separate supply
source for each group of blocks, shares that current as given in the
following table (mean over 22 to 24 us, after lock).

===============  =========  ============
Block            Instances  Current (uA)
===============  =========  ============
gm_cell, slave   8          519.8
gm_cell, master  4          259.9
cmfb             5          77.6
clamp            5          25.4
refdrv           1          74.3
bias             1          34.9
tune_vi          1          20.4
phase_detect     1          10.0
Total                       1022.2
===============  =========  ============

Each cell draws 65.0 uA, of which 24.8 uA are its two V_B sources at the
locked tuning current of 12.4 uA and the rest 16 bias units of 2.51 uA.
The tuning current follows from the loop, so outside the cells only the
bias unit and the control blocks are left to cut.

The bias unit was lowered first. A core resistor R1 of 124 um in place
of 113 um lowers the unit to 2.17 uA (-13.7 %), with the tuning floor
and the preset source of tune_vi widened by the same ratio. The wake
bench then gives the figures in the following table (signoff sim, one
run each, gm_cell and capacitor arrays extracted).

=======  ==========  ============  =========  ==============
Corner   idd (mA)    settle (us)   vc (V)     lock (degrees)
=======  ==========  ============  =========  ==============
tt       0.940       6.60          1.607      -88.98
ss_cold  0.808       15.86         2.002      -89.10
ff_hot   1.181       6.56          1.210      -88.93
=======  ==========  ============  =========  ==============

The cut moved more than the current. The settling time rose from 5.51
to 6.60 us at tt and from 12.29 to 15.86 us at ss_cold, the macro bench
at tt gave a gain at 2 MHz of -3.130 dB against -2.996 dB, and the low
end of vcm over the crossings came within 4.5 mV of 1.40 V (startup
bench, ff, -20 C, 3.6 V, bcs). The bias unit is therefore unchanged.

The current was found in refdrv instead, which drew 74 uA against the
30 uA of the budget. 23 uA of it was a crowbar current behind the timer
comparators (note 3.19), and with that removed the wake bench gives
0.993 mA at tt, within the row by 7 uA, with the settling time and the
lock as before. More margin needs a change in the cells. The five clamps
take 2 bias units each, and the V_B sources of the 12 cells 298 uA,
which only a longer triode device in gm_cell could lower, at the cost of
the V_B follower pole.

With cmfb and the clamp drawn and extracted, the whole run of .ci/run on
a clean clone at commit 2f8b615 gave 1.003 mA at tt, over the row again.
Halving the vbn and vbp diodes of the bias block (four units each to two,
same current density) gave 0.993 mA, but the settling time at tt rose
from 5.84 to 6.65 us with the slower bias lines, and the macro bench at
tt then stopped with "timestep too small" at the end of the preset (note
3.16). That change was dropped. The four followers of the refdrv timer
now carry half a unit each and its two comparator tails one unit each,
in place of one and two. The followers drive only comparator gates and
the sample switches, and the comparators decide once a clock period.
The wake bench at tt (its signoff deck run by hand with ngspice) then
gives 0.993 mA, settling in 5.80 us, vc 1.635 V and the master at -88.99
degrees, as before. With the timer change, signoff sim gives clock_pause
0 to 2.75 us over tt, ss_cold and ff_hot, wake_late 11.05 us and
wake_pulse 12.43 us at ss_cold, and ipd 0.034 uA at ff_hot.

1.14 Gain moved by drawn cmfb and clamp
---------------------------------------
The whole run on commit 2f8b615, the first with cmfb and the clamp
extracted, gave gain_2m -2.798 dB (tt), -3.007 dB (ss_cold) and
-2.482 dB (ff_hot), about 0.2 dB above the earlier runs, and ff_hot came
within 0.08 dB of the row. Master node B now has 36 units in place of 37
(note 1.10), and cap_master then had columns of eight units, because a
column of one unit left its top plate off the strap (LVS) with a TopMetal1
notch (DRC). Both arrays are now one cell, cap_array (note 5.9). The macro bench then gives -3.025 dB at tt (its signoff
deck run by hand), and -3.232 dB at ss_cold and -2.710 dB at ff_hot
(signoff sim with the halved bias diodes of note 1.13, which leave the
gain at tt at -3.024 dB).

2 Bias
======

2.1 Weak start-up kick
----------------------
The power-down switch first sat between vdd and the start-up PMOS. At
release its rising source lifted the start node to about 1.05 V through
the gate capacitance, and the kick was weak. The kick PMOS now has its
source on vdd, so release pulls the start node below vss and the kick is
strongest when it is needed.

2.2 Slow ready clear
--------------------
ready first fell 4.4 to 5.2 ns after pd, because the timer reset drove a
long-L inverter. A NOR with the buffered pd now clears ready in under
1 ns at every corner.

2.3 Supply spike from the timer
-------------------------------
The slow timer ramp through short-L inverters drew a spike of about
200 uA for 20 ns. The first inverter now has L = 4 um and the output
stage is smaller.

2.4 Start-up bench passing a dead block
---------------------------------------
With the start-up removed, the leakage current settled within 5 % of its
own value of about 1e-14 A, and the startup bench printed 0.014 us. The
bench now requires both measured units to carry at least 0.5 uA before
it prints a start-up time. The dead-block deck and a deck with 8000 load
units both print no figure.

2.5 vcm against crossed passives
--------------------------------
vcm was first the gate-source voltage of an NMOS scaled by an rppd
ratio. With the resistor corner crossed against the MOS corner it
reached 1.600 V (ss, bcs, -20 C, 3.0 V) and 1.352 V (ff, wcs, 85 C,
3.6 V), outside the 1.40 to 1.55 V window. vcm is now (VGS(M51) +
I R53)(1 + R50/R51), with M51 in weak inversion and I four times the
current of a weak-inversion PTAT pair (M52, M53). Every resistor term is
a ratio of rppd, so the sheet corner drops out, and the PTAT drop cancels
the threshold drift with temperature. A separate PTAT pair cut the
spread from 74 to 83 mV to 65 mV. Without a kick the pair took 8 us to
start at ss_cold, so M59 kicks it from the start node and M48 gates that
off in power-down. The startup bench gives 1.406 to 1.535 V over the
corners and crossings, with 6 mV of margin at ff, -20 C, 3.6 V.

2.6 Headroom bench faults
-------------------------
The first headroom bench's cmc search moved the wrong way and ended at
its 0.2 V limit. In the first rewrite the output sources returned the
cell current into the generated vcm node, which then read 1.77 V. A
unity buffer now isolates vcm.

2.7 Start-up kick dead on a supply ramp
---------------------------------------
With pd held low while the supply ramped, nothing defined the start node,
which coupled up to 2.33 V with the supply. The kick PMOS M20 then had
0.67 V of drive and stayed off, and the core started from leakage 31 to
43 us after the supply at -20 C. The startup bench had not shown it,
because it releases pd at full supply. A 0.12 pF cap_cmim (9 um by 9 um)
from start to vss now holds the node low through the ramp, so the kick
fires, and M22 lets go of it once the core runs. The startup_ramp bench
ramps the supply in 5 ns, 10 us and 1 ms with pd low. With the former
bias it failed at ss_cold with the 5 ns ramp; with the capacitor it gives
at most 0.587 us over the three ramps and corners (signoff sim of
startup_ramp at tt, ss_cold and ff_hot, bias from its schematic). The
pd-release startup row moves from about 0.45 us to 0.54 to 0.65 us, and
ready now rises 0.43 to 0.84 us after pd, earlier than the 1.26 us at tt
before. Why the ready timer moves with the kick was not examined, and
the wake and power_on rows, which follow ready, are met.

3 Tuning loop
=============

3.1 Comparator output not a logic level
---------------------------------------
tune_vi's first reach comparator was a plain PMOS-input pair whose output
rose only to its tail voltage, about 1.6 V. An NMOS gain stage and an
inverter now follow it, with power-down pulls on both nodes.

3.2 Preset disturbed by detector ripple
---------------------------------------
A 5 uA follower driver let a 4 uA square wave on iin move vc by 60 mV.
The driver now carries 10 uA and is switched off while the loop runs.

3.3 Preset ending at once after a short pd pulse
------------------------------------------------
With ready and clk_ok held high through a 1 us power-down pulse, the
preset ended 68 ns after release with vc still at 0 V. The replica output
and vc both started at vss, so the comparator saw them equal. The replica
voltage is now pulled to vdd in power-down, so it settles from above.

3.4 Preset ending early while the replica settled
-------------------------------------------------
The preset then ended at -8 %. The replica and the driver share a gate
node, so vc followed a replica that was still settling, and the
comparator tripped early. A current limit in the driver's drain pushed
the replica 2.5 % high through the driver's gate-source capacitance, and
an RC filter on the driver's gate slowed the replica, so neither was
kept. A 50 kohm rppd now sits between the preset switch and vc. vc lags
(tau about 0.15 us) while the replica settles from above, and the
comparator can trip only once the replica has settled.

3.5 Comparator tail pulled below vss
------------------------------------
At ff_hot the replica's 2.8 V fall at release coupled through the pair's
gate capacitance into its tail and n-wells, driving the tail to -0.9 V,
and the comparator tripped with vc 53 % short. The pair's wells are now
tied to vdd.

3.6 Filter pole low at ss_cold
------------------------------
The first ripple filter pole was 247 kHz at ss_cold, because the
resistor's own capacitance adds to the nodes. R1 is now 640 kohm, which
gives 257 to 385 kHz over the corners and crossings.

3.7 Comparator threshold and crowbar current
--------------------------------------------
A 2:1 comparator pair tripped 19 to 24 mV below the replica, over the
20 mV aim when hot, so the ratio is now 3:2 (14 to 20 mV). Its output
inverter drew up to 17 uA while vc hovered at the trip point, and longer
devices now limit that.

3.8 Phase detector offset from the LO crossing
----------------------------------------------
The first phase_detect gave 18 nA at exact quadrature (0.8 degrees) with
complementary 2 ns LO pulses. The mean of the 0 and 180 degree currents
was only -3 nA, so the error was a phase shift, not a current offset.
The quad sources sat near 2.0 V, so both halves of the quad were off for
about 1 ns around each LO crossing. The RF pair discharged its drains in
that gap and the next half returned the charge, which moved the
effective commutation ahead of the LO midpoint. NMOS cascodes now hold
the quad sources near 1.1 V, the RF pair and quad are small, and
refdrv's cross-coupled NAND pair makes lo and lo_b overlap high by about
0.12 ns. The offset is now 0.3 nA with ideal pulses and 0.8 nA (0.03
degrees) with refdrv's LO.

3.9 Detector random offset
--------------------------
iout is the difference of two 2.5 uA mirror paths, so 1 degree at three
sigma needs about 0.3 % matching. The mirrors use 200 to 400 um2 per
device, and the NMOS output mirror is degenerated by 60 kohm rppd, which
keeps 0.5 V of compliance. A 200-sample DC mismatch run at tt gives
sigma = 6.96 nA, 0.79 degrees at three sigma. The cost is a mirror pole
near 0.6 MHz, which adds 6 to 10 degrees of lag at 60 to 100 kHz.

3.10 Reference steps from switch charge
---------------------------------------
refdrv's first reference stepped 60 mV the wrong way at each edge,
because the steering switches coupled gate charge into refp and refn.
Half-size dummy switches driven by the opposite phase removed it.

3.11 Reference common-mode error
--------------------------------
The first common-mode buffer of the reference, a five-transistor OTA at
1.25 uA per side, gave a 6.4 mV sigma common-mode error, because its
80 kohm closed-loop output resistance carried the mismatch between its
PMOS sources and NMOS tail. With the pair in weak inversion at 2.5 uA per
side the error is 2.7 mV sigma.

3.12 Lock short of quadrature at ff_hot
---------------------------------------
In the whole sign-off run the master locked at -83.77 degrees at ff_hot,
against -89.43 degrees at tt and ss_cold, and the slave gain at 2 MHz
was -2.22 dB. The loop capacitor ended at 0.38 V, below the detector
output's compliance of about 0.5 V, because the fast cells need less
tuning current than the V-to-I stage gives with vc above that level.
The range was re-centred, as note 3.13 gives.

3.13 Tuning range against the crossed corners
---------------------------------------------
The first V-to-I stage lifted vc by a PMOS follower into a degenerated NMOS
pair, with a floor of 2.2 bias units beside it. The follower ran out of
headroom near vc = 1.7 V at 3.0 V, and the floor and the preset current came
from the bias current, which is largest at ff_hot, where the cells need the
least. A master-only ac run (tuning current swept, phase at 2 MHz) put the
current for quadrature between 8.9 uA (ff, -20 C, bcs) and 13.0 uA (ff, 85 C,
wcs). vc now drives the NMOS pair M4 directly through an 80 kohm rppd, the
floor is 1.4 bias units, the preset replica is a half-scale copy of M4 and R2,
and the loop capacitor is 5.0 pF, which keeps the loop time constant where it
was. The ripple capacitor is 0.88 pF, so that the ripple pole stays at 251 to
376 kHz (ac scratch run over tt, ss_cold, ff_hot, ss_hot and ff_cold). The
detector output is linear from 0.6 to 2.5 V at 3.0 V and to 3.1 V at 3.6 V,
and the V-to-I from about 0.8 V.

3.14 Master short of quadrature at ss, 85 C, 3.0 V, wcs
--------------------------------------------------------
At this crossing the master's phase at 2 MHz reaches only -93 degrees near
16 uA of tuning current and falls back above it, so the loop passes the peak
and parks vc at 2.73 V (-130 degrees, gain_2m -12.9 dB). The cell's V_B
sources run out of headroom before G reaches the value that wcs capacitors
need. This case is open in the transconductor cell.

3.15 Wake figure from a parked loop
-----------------------------------
The wake benches took the settling time against the final vc alone, and a loop
parked at a range limit also holds vc still. The benches now also write the
reference and the master LP output, and the post script gives a settling time
only with the master within 3 degrees of quadrature over the final 2 us. The
output grid of the wake benches is 2 ns, because on a 10 ns grid the
reference edges alone moved the measured phase by up to 2.5 degrees.

3.16 Timestep too small at a clock edge
---------------------------------------
The macro bench stopped with "timestep too small" on node pd at sf (5.25 us)
and at ff, -20 C, 3.6 V, bcs (6.25 us). The same decks ran through with a
different print step, and the wake bench at tt stopped at 2.71875 us, within
1 ns of the end of the preset, with a 2.5 ns print step and ran through with
2 ns or 5 ns. The stop therefore follows the step sequence at a fast
regenerative event (the preset latch of tune_vi, the clock gate), not one
device. The pd and clk_ref pin routes now carry 20 fF and every logic node
of refdrv and tune_vi 3 to 5 fF. This case is open: no single cause was
found, and the configured options are unchanged.

3.17 Clock pause
----------------
With the clock held for 1.25 us, clk_ok stayed high, the detector kept
multiplying a static LO by the master's step response, and vc fell by 22 %
at tt, back within 1 % only 5.45 us after the first returning edge. refdrv now
carries a missing-edge timer. Two ramps run in the high and low half periods,
two more run six times faster, and the mean of those, taken through PMOS
followers, sits at 1.5 times the normal peak of the slow ramps whatever the
bias current, the capacitance and the clock period. A slow ramp that passes
the mean flags a stall about a quarter period after the missing edge (164 ns
at tt and ss_cold). lo and lo_b are then both held high, which balances the
quad of phase_detect and zeroes the reference. The first returning edge
resets the late ramp and releases lo within 20 ns. The timer alone still left
7.8 % at tt, because the detector had charged the ripple capacitor before the
flag. tune_vi therefore holds iin at vc with a unity buffer from the flag
until about 1 us after the clock returns. A first buffer with one bias unit
and 4 um channels was too slow and let vc fall 1 % during the hold, and the
buffer now runs at four units with 2 um channels (systematic offset 0.4 to
7 mV). A single switch between the averaging resistors and the mean
capacitor let the mean drift after a pause, because the long resistors kept
their own charge, so the switches now sit at the follower ends.

3.18 Power-down current of the missing-edge timer
-------------------------------------------------
The pd bench gave 4.99 uA at ff_hot against the 2 uA row, all of it in
refdrv (a scratch run with a separate supply for each block). In
power-down M69 pulls the timer's mean node to vdd, and the current ran
through the averaging rppd R3 and R4 and the sample switches M68 and
M78, which the running signal holds on, into the sense followers. A
first fix pulled the comparator outputs low in power-down, so that
running would fall and open the switches, but it drew 235 uA through
the LO hold path and was not kept. The mean must still start high,
because a mean near vss would flag a stall at release and the open
switches would then keep it from charging. A second switch driven by
pd_b (M79, M102) now sits in series with each sample switch, so the
path is open in power-down while mean stays at vdd and each sample node
is held low by its follower. The pd bench gives 0.027 uA at ff_hot and
0.014 uA at tt (signoff sim runs of single benches, as below, with
gm_cell and the capacitor arrays extracted). With this change alone the clock_pause bench at tt gives
2.40 us and the wake bench at tt 5.51 us and 1.022 mA, as before.

3.19 Crowbar current behind the timer comparators
-------------------------------------------------
A scratch copy of the wake bench at tt with a separate supply for each
block and for each section of refdrv gave 66 uA for refdrv after lock,
23 uA of it in the two inverters behind the timer comparators. The
comparator output rises only to its tail voltage, about 2 V, so the
inverter's PMOS stayed on for as long as the clock ran. The comparator
inputs are now swapped, so that the output sits near vss while the
clock runs, and an NMOS gain stage with a one-unit PMOS load (M77 with
M76, M87 with M86) turns it into a rail-to-rail level ahead of the
inverter. The gain stage draws its load current only during a stall. A
pull-up on pd_b holds its output high in power-down, so that late_a and
late_b stay low there as before. The share of refdrv after lock, from
the same scratch deck (average over 8 to 10 us), is given in the
following table.

==========================================  ==========  ==========
Section                                      Before      Now
==========================================  ==========  ==========
Reference sources (M23, M24)                 10.2 uA     10.2 uA
Common-mode buffer (M30, M31)                4.7 uA      4.7 uA
Timer ramps (M50, M52, M55, M57)             5.2 uA      5.2 uA
Timer followers (M60, M62, M64, M66)         10.2 uA     10.2 uA
Timer comparator tails (M70, M80)            10.1 uA     10.1 uA
Logic, LO drivers, clock flag and the rest   25.8 uA     2.5 uA
refdrv                                       66.2 uA     43.0 uA
Whole macro                                  1.017 mA    0.993 mA
==========================================  ==========  ==========

The sections left are biased at one to two units each and set the
reference amplitude, the buffer's output resistance and the timer's
ramps and speed, so they are not cut. With the new stage the
clock_pause bench at tt gives 2.47 us, the wake bench at tt
5.53 us and 0.993 mA (idd met), and the pd bench 0.027 uA at ff_hot and 0.014 uA at tt.

3.20 Lock against the reference clock duty cycle
------------------------------------------------
With clk_ref high for 40 % or 60 % of its period the locked gain at
2 MHz moves by about -0.3 dB at tt. lo follows clk, and the reference is
steered by lo, so the fundamentals of the LO and of the reference are
centred on the same instant of the high time and their phase relation
does not depend on duty. The duty instead gives both waveforms a DC
part of (2D - 1) times their swing. The master's lowpass output passes
the reference's DC part, and the detector multiplies it by the LO's DC
part, which adds a term in (2D - 1) squared to iout. The loop cancels
that term by moving the master off quadrature. The second harmonics of
both waveforms add a smaller term through the master's response at
4 MHz. Both terms are even in the duty error, so 40 % and 60 % shift
the lock the same way and the first-order dependence on duty is already
zero. At 40 % the macro_duty40 bench at tt gives a reference DC part of
-29.3 mV and a master output DC part of -30.1 mV over the final 10 us,
with 182 mV peak of reference fundamental.

Deriving the LO and the reference from one clock edge would also remove
the second-order term, but clk_ref is the only timing source at 2 MHz,
so it needs a half-period delay line or a duty-cycle correction loop.
Neither was built. The macro bench runs with the duty at both ends of
the range given in the following table, with clk_ref's edges at 2 ns
(macro_duty40 and macro_duty60 benches at tt, gm_cell and the capacitor
arrays extracted).

========  ==========  ========  ==========  =======
Duty      gain_2m     atten     Lock        vc
========  ==========  ========  ==========  =======
40 %      -3.291 dB   38.14 dB  -90.45 deg  1.570 V
60 %      -3.249 dB   38.12 dB  -90.49 deg  1.569 V
========  ==========  ========  ==========  =======

Against -2.996 dB at 50 % (macro bench at tt in the last whole run,
before the changes of notes 3.18 and 3.19), gain_2m moves by -0.29 dB at
40 % and -0.25 dB at 60 %. gain_2m and atten therefore hold at tt for a
duty cycle from 40 % to 60 %. The other rows and corners were run at
50 % only. At ss_cold, where gain_2m is -3.195 dB at 50 %, the same
shift would leave about 0.1 dB to the -3.6 dB limit. `make duty
DUTY_CORNERS=tt,ss_cold,ff_hot` runs both ends at the three corners and
writes the record. It has not been run.

make duty on commit 71428a0 (after the refdrv fixes, with cmfb and the
clamp drawn and extracted, three corners, three runs at a time beside
other work) gave at 40 % a gain_2m of -3.086 dB at tt, -3.315 dB at
ss_cold and -2.745 dB at ff_hot, the master within 0.5 degree of
quadrature at each. All three 60 % runs reached the 30 minute time-out
and gave no figure, so the 60 % end is shown only by the earlier tt run
above; it stays an open item.

make duty on commit 6ee7102 (merged netlists of note 4.1, 60 minutes for
each run) ran both ends at the three corners, each run taking about 7
minutes beside the other records. At 40 % gain_2m is -3.313 dB (tt),
-3.540 dB (ss_cold) and -2.972 dB (ff_hot), at 60 % -3.277, -3.496 and
-2.928 dB, against -3.022, -3.232 and -2.710 dB at 50 % in make mismatch
on 5dc119c; atten is at least 38.11 dB and the master sits at -90.43 to
-90.52 degrees. gain_2m and atten thus hold at both ends, with 0.06 dB to
the limit at ss_cold and 40 %.

3.21 Preset range against the corners
-------------------------------------
The wake bench gives a preset error of -33 % at ss_cold and +23 % at
ff_hot, against the start within 30 % of the wake budget, and -16.8 %,
-34.8 % and +17.2 % at tt, ss_cold and ff_hot with the lower bias unit
tried in note 1.13. In those runs the preset levels are 1.337, 1.305
and 1.418 V, while the locked vc is 1.607, 2.002 and 1.210 V. The replica
threshold rises at the slow cold corner as its current falls, so the
preset is already close to a fixed level, and the error comes from the
spread of the locked vc. The locked tuning current follows the capacitor
corner and the quad's K against the triode resistance, and the bias unit
follows its rppd and the NMOS mobility, which move the other way at
ss_cold with wcs passives. Even the best fixed level (1.51 V) would start
24.6 % off at both ends. A preset about 0.1 V higher would give about -30 % and +26 % from these
figures, but that was not run at the corners and the preset is
unchanged. A preset that tracks the
corner must sense the capacitors, for example a switched-capacitor
current from the reference clock, and that is a new block. The case
stays listed.

3.22 Supply rejection after the timer change
--------------------------------------------
The whole run of .ci/run on a clean clone at commit 1ebf414, the first
with the halved refdrv timer currents of note 1.13 and master node B at
36 units, gave a worst psrr of 44.93 dB (ff_hot), 45.41 dB (tt) and
47.22 dB (ss_cold), all from mismatch sample 1, against 53.21, 52.86 and
52.69 dB in the run on commit 2f8b615. The psrr row (at least 40 dB) is
still met and the psrr_stretch row (at least 50 dB) is missed in 6 of its
24 samples. The same seed is the worst at every corner, which first
pointed at the larger mismatch of the halved timer devices, where 50 mV of
supply ripple could reach the comparator threshold of the missing-edge
timer and stall the detector.

A run does not bear that out. The netlist of tt sample 1 from the .ci/run
on commit f04c8aa, run again by hand with only the timer followers
(M60, M62, M64, M66 at 8 um) and comparator tails (M70, M80 at 16 um) of
refdrv put back to their former widths, gives 45.35 dB against 45.41 dB
with the halved devices (psrr_post.py on both). The kit draws each
device's mismatch with agauss in netlist order from one seeded sequence,
and the flattened macro lists bias, refdrv, the master with cap_master,
tune and then the slave. The extracted cap_master has 146 capacitor
devices with master node B at 36 units against 148 at 37, so by this
reading every device after cap_master, the whole slave included, takes a
different draw of the same seed than in the run on commit 2f8b615, and
sample 1 is a new draw rather than the old one made worse. The 24 samples
of the f04c8aa run give 44.93 to 69.53 dB, mean 56.3 dB, sigma 6.6 dB, so
a worst of eight near 45 dB is within the spread of the draws. Which devices of sample 1 set its rejection was not found, and no
change was made.

With the merged netlists of note 4.1 the whole run of .ci/run on commit
ead554d gives 47.56 dB (tt), 48.67 dB (ss_cold) and 47.71 dB (ff_hot),
again all from sample 1, with 3 of the 24 samples below 50 dB. By the same
reading of the netlist order, the merge changes the draws of the master
and of everything after it, but not those of bias and refdrv, which come
first. That sample 1 stays the worst points at bias or refdrv rather than
at the slave, and so weakens the reading above that the drop on commit
1ebf414 came from the slave's new draw; neither was checked by a run.

The mirrored gm_cell lists its 25 merged devices in another order than the
former one. It gives 56.44 dB in tt sample 1 and 53.57 dB in sample 2,
against 47.56 and 53.20 dB for the former cell (signoff sim of the psrr
bench at tt, commits bbfb7e3 and 72ba1a6). A scratch copy of the mirrored
run with its device lines put back in the former order gives 46.68 and
52.62 dB, and the runs without mismatch give 66.50 dB against 65.55 dB.
The rise of sample 1 therefore follows the new draws and not the mirrored
wiring. The device count is unchanged, so if every device takes the same
number of draws only the gm_cells' own draws moved, and the low rejection
of sample 1 comes at least in part from gm_cell mismatch rather than from
bias or refdrv. No change was made for it.

With cap_array (note 5.9) the flattened macro lists the master's cells
without capacitors, then tune, the slave and the array last. By the same
reading the master keeps its draws, while tune, the slave and the
capacitors take new ones. The whole run of .ci/run on commit 5b2748a, on
this order, gives worst samples of 52.63 dB (tt), 52.66 dB (ss_cold) and
53.65 dB (ff_hot), none of the 24 below 50 dB. The earlier draws above
fall below 50 dB, so that one draw does not show that the design meets
the 50 dB stretch, and the datasheet does not claim it.

3.23 Power-on deadlock of the missing-edge timer
------------------------------------------------
With pd held low while the supply ramped, the mean capacitor of refdrv's
missing-edge timer started at 0 V. Both timer comparators then flagged a
stall, lo and lo_b were held high, the timer never ran and the mean was
never sampled. A 10 us supply ramp left vc at the preset (1.346 V against
1.611 V locked at tt) 40 us later, and the filter 17 to 35 % off its
cutoff. The mean is now held at vdd until ready rises: refdrv takes
ready as a port and the gate of M69 moves from pd_b to ready, so the
timer starts from a defined state after every power-on and every pd
release. The power_on bench ramps the supply in 10 us with pd low and the
clock running and is judged by the lock check of the wake post script.
With the former refdrv it ends with "the preset never ends"; with the
mended one it settles 1.81 us after the ramp at tt with the master at
-89.0 degrees (signoff sim of power_on at tt, gm_cell, cmfb and the
clamp extracted).

3.24 Supply drop between the tuning diode and the cells
-------------------------------------------------------
G moves 0.69 % per mV of vdd between the tune_vi diode and a cell's
mirror, about 0.09 dB of gain_2m per mV, so the supply drop between the
tuning section and the master or the slave must stay under 0.3 mV. The top
cell now feeds the bias, refdrv and tune sections, the master and the
slave each through an estimated TopMetal1 strap from the vdd pin, at
20 mohm per square. With straps of 0.3, 0.3 and 0.6 ohm (10 um wide) a
transient of the macro bench's netlist at tt, cut to 8 us, gives mean
drops of 0.030 mV (tuning), 0.091 mV (master) and 0.350 mV (slave) over
6 to 8 us, so the slave's drop exceeded the tuning section's by 0.32 mV,
just past the budget. The slave's strap is therefore 20 um wide
(0.3 ohm), which makes 0.18 mV from the same 0.58 mA, 0.15 mV above the
tuning section's, about 0.013 dB of gain_2m. The macro bench at tt gave
gain_2m -3.029 dB and atten 38.61 dB with the 0.6 ohm slave strap against
-3.023 dB and 38.61 dB without straps (signoff sim of macro at tt, no
mismatch); the 0.3 ohm strap was run in the whole run of .ci/run only.

4 Simulation
============

4.1 CPU time of the macro transients
------------------------------------
A whole-macro transient runs at about 5 to 8 s per simulated microsecond
on one thread with method gear and reltol 1e-3, depending on the load of
the machine, and about 1.6 to 2 times longer at reltol 1e-4 (scratch
runs of the wake bench at ss_cold: 3 min 50 s at 1e-3 against 6 min 22 s
at 1e-4, three runs sharing the machine). The benches therefore run at
reltol 1e-3. The two wake benches of the
second review first ran 70 and 55 us, and one wake_pulse run took 508 s
of one thread. They now end 33 and 34 us after their event, which still
covers more than twice the slowest settling time seen (12.2 us at
ss_cold), and the drift check of the final window fails a run that has
not settled.

The kit's solver KLU was tried against the default sparse solver on the
extracted macro bench at tt, cut to 6 us (same deck otherwise, two runs
side by side with ten runs sharing the machine): 2 min 11 s against
2 min 46 s, with vc, the reference and the output equal to seven digits
at 6 us. That is 1.26 times faster, not enough for the 5 minute aim, and
KLU gives no noise data (note 7.1) and broke the cmfb bench (note 4.2),
so the configuration keeps the sparse solver. One extracted macro run took 16 minutes in make mismatch with
nine runs sharing the machine.

The same 4 us cut of the deck with ngspice's rusage (sparse solver) spent
56.7 s of its 77.5 s of analysis loading the devices, 13.0 s factoring and
3.6 s solving, over 1679 accepted and 301 rejected time points, 3.8
iterations per point, with 10736 circuit equations. The device load is
thus the cost. The macro holds 1258 MOS devices, 888 of them in the twelve
extracted gm_cells: the extraction gives each finger its own device, 74
per cell, where the schematic has 25 devices with up to eight fingers.
The macro configuration therefore simulates gm_cell, cmfb and the clamp
from netlists of the project's own (the extracted key): signoff's
extraction, which it writes only for a layout that matches the schematic,
with the fingers that share gate, bulk, source/drain nets, W and L merged
into one device with ng fingers, the total width and the summed junction
areas and perimeters, and the all-vss dummies left out
(layout/merge_fingers.py). gm_cell goes from 74 devices to 25, cmfb from
20 to 14 and the clamp from 10 to 8, so the macro holds about 670 MOS
devices, and every wire capacitor is kept. On the same 4 us cut the merged
netlist took 42.7 s against 80.6 s, with 6620 circuit equations and 30.0 s
of device load, and gave vc 1.38020 V against 1.38034 V and the master's LP
output -165.14 mV against -165.18 mV at 4 us. The whole macro bench gives
gain_2m within 0.004 dB of the per-finger netlist at tt, ss_cold and five
crossings (make mismatch and make crossings on commit 5dc119c against the
same runs on f04c8aa, stopped after their nominal runs). A merged device
draws its threshold and mobility mismatch once over its whole area, as in
the schematic, and the sum of its fingers' draws has the same spread.
The kit's width and length errors are absolute, 3 nm a device, so a merged
device of n fingers draws a length error sqrt(n) times and a relative
width error 1/sqrt(n) times those of its fingers together. The device
count also changes the order in which the seeded draws are taken, so the
mismatch samples of every row are new draws of the same seeds. The slave's own
configuration keeps Magic's netlist as signoff extracts it.

4.2 Timestep too small at rising clock edges
--------------------------------------------
The first whole sign-off run at reltol 1e-3 lost 12 of its 54 runs, at
every corner, nominal and mismatch, with "timestep too small" 0.6 to
1.2 ns after a rising clock edge. The node named in each message (the pd
pin or the detector tail) was only the first matrix node to fail the
convergence test. A block deck of bias and refdrv alone failed in 4 of 8
tt mismatch seeds within 60 us, while refdrv with an ideal bias passed all
8, and removing any one section of either block did not remove the
failures. A 1 ohm supply resistance, 1 Mohm leaks on the floating stack
nodes of refdrv, a maximum step of 2 ns or 1 ns, gmin, itl4, rshunt,
abstol with vntol, method trap and the sparse solver each left failures.
reltol 1e-4 and 3e-4 passed the block deck but cost up to twice the time,
and 3e-4 still lost a wake run.

The failures follow the truncation-error control. trtol 1 to 4 passed
the block deck in all 8 seeds with 1.10 to 1.44 times the time points of
the default trtol of 7, and trtol 3 carried the eight failed macro, thd,
wake and psrr runs to the end at about their former run time (180 to
225 s, eight runs sharing the machine). The configuration now sets
trtol 3. The figures do not move with it: tt mismatch sample 5 of the
psrr bench gives 64.519 dB at trtol 3 and 64.519 dB at reltol 1e-4.

With the merged gm_cell, cmfb and clamp netlists (note 4.1), make
crossings on commit 5dc119c stopped the macro bench at ff, -20 C, 3.6 V,
bcs with "timestep too small" at 31.7509 us, 0.9 ns into a falling clock
edge, naming node pd; the unmerged netlist had run the same deck to the
end (-2.871 dB). A rerun of that deck by hand that saved every node from
31.5 us shows nothing out of range at the last accepted point: clk_ref at
2.07 V on its way down and refdrv's clk_n just starting to rise (88 mV).
The only node outside the rails is latch_q, the inner node of the stack
XM13/XM14 of refdrv's phase latch, which floats while clk is high and sits
at -0.23 V after the rising edge's charge through XM13's gate; it returns
to ground at each falling edge in the earlier periods, so it marks the
event without being shown to cause it. The same deck ran to the end with
trtol 1 (-2.857 dB, 1.29 times the time points) and with the KLU solver at
trtol 3 (-2.869 dB). KLU is not taken: in a signoff sim run of the short
benches at tt it broke the cmfb bench, whose operating point needed source
stepping and whose loop then showed no unity-gain crossing. trtol 1 for
every run would cost about 1.3 times the time and has not been run over
the corners, crossings and samples, so the options are unchanged and the
case stays listed.

On commit ca7e03d the macro bench at ff_cold no longer stops (signoff sim
crossings/crossings.toml macro --corner ff_cold --samples 0 -j 1). It
ended on the settled lock at 25 us with gain_2m -2.870 dB, atten 38.71 dB
and the master at -89.42 degrees. Because that run ends before 31.75 us,
the deck of commit 72ba1a6, which runs to 40 us with the probe from 20 us,
was run by hand with the same header and netlists. It also ran to the end
(-2.870 dB, 38.71 dB). The same deck with the bias and refdrv netlists of
commit 5dc119c stopped at 31.7509 us naming node pd, exactly as recorded,
so the design changes since then (C21 in bias, the gate of M69 in refdrv)
had only moved the step sequence away from the event.

A scratch block deck stops far more often and was used to find the cause.
It holds bias, refdrv and phase_detect with the clock and pd pins driven
as in the macro bench, 50 fF on refp and refn, and the detector inputs at
vcm, and runs 60 us at tt with the mismatch models, method gear, reltol
1e-3 and the default trtol of 7. It stopped in five of eight seeds (1, 2,
3, 4 and 6), each 0.9 to 1.2 ns into a falling clock edge, as the macro
did. In seed 1 the last accepted step was 603 ps long and ended where
clk_n had just left vss (0.30 V). With ngspice's debug output set, the
attempts that followed returned NaN, which the convergence test reports
at node pd only because pd is the first unknown it checks. In the ngspice
source the OSDI devices take their bias from the last Newton solution,
which a rejected step leaves in place, so once an attempt gives a value
that is not finite no shorter step recovers and the step falls to its
minimum.

The block deck was then changed one part at a time, always at trtol 7.
The following table gives the runs that stopped, over seeds taken from the
five that stopped before.

====================================  =============  =======
Change to the block deck              Seeds          Stopped
====================================  =============  =======
None                                  1 to 8         5
Gates of XM13 and XM14 swapped        1, 2, 3, 4, 6  5
100 fF on latch_q                     1, 2           1
Clock edges of 5 ns in place of 2 ns  1, 2           2
Clock pin driven without its 200 ohm  1, 2, 3, 4, 6  2
KLU solver                            1, 2, 3        3
1 pF on vbp and on vbn in refdrv      1, 2           2
clk_n and clk loads raised to 20 fF   1, 2, 3, 4, 6  0
clk_n load raised to 20 fF            1, 2, 3        0
====================================  =============  =======

latch_q therefore marks the event without causing it. clk_n, the output of
the clock NAND, drives the gates of M5, M6, M11, M13, M51 and M56 (5 um2
of thick-oxide gate) and had only the 2 fF wire estimate as linear load,
so its charge is almost all MOS gate charge, whose capacitance changes
several times as those gates cross threshold. The reading is that a long
step starting as clk_n leaves a rail is linearized on the wrong
capacitance and its Newton iterates run away. ngspice does not report the
iterates, so this is not shown directly, but a linear load on clk_n was
the only change that removed the stops in the seeds run.

A 20 fF MIM capacitor on clk_n alone (C38, 3.7 um square) left one stop in
tt seeds 1 to 16 and one in ff_cold seeds 1 to 8. In both the last
accepted point had clk_n halfway through its fall and clk, the inverter
output after it, just leaving vss. clk drives the gates of M7, M9, M53 and
M58 (3.4 um2) and had 5 fF of wire estimate, so it is the same kind of
node. refdrv now carries C38 on clk_n and C39, of the same size, on clk,
and the options are unchanged.

The following table counts the stops without the two capacitors (commit
ca7e03d), with C38 alone and with both (commit 673b5ec). The block decks,
the macro decks at trtol 7 and the 40 us decks are scratch runs with
signoff's header for the corner, and the macro deck at trtol 7 is the
macro bench's own deck with trtol left at its default.

=============================================  ==========  =======  =======  ========
Run                                            Seeds       Without  C38      C38, C39
=============================================  ==========  =======  =======  ========
Block deck, trtol 7, tt                        1 to 16     10       1        0
Block deck, trtol 7, ff_cold                   1 to 8      7        1        0
Macro deck, trtol 7, tt                        nominal, 1  2        not run  0
Macro deck, trtol 7, tt                        2, 3        1        not run  not run
Deck of 72ba1a6, ff_cold, netlists of 5dc119c  nominal     1        0        0
Deck of 72ba1a6, ff_cold, own netlists         nominal     0        0        0
=============================================  ==========  =======  =======  ========

The figures of the rows on refdrv's benches are given in the following
table, at tt from signoff sim signoff/dintaf.toml BENCH --corner tt
--samples 0 -j 1 on each commit, and at ff_cold from the 40 us deck of
72ba1a6.

==================  ===========  ==========  ==========
Figure              Bench        Without     C38, C39
==================  ===========  ==========  ==========
gain_2m             macro        -3.020 dB   -3.024 dB
atten               macro        38.61 dB    38.60 dB
Lock phase          macro        -89.09 deg  -89.03 deg
settle_us           wake         3.091 us    3.089 us
idd                 wake         0.9885 mA   0.9873 mA
settle_us           power_on     1.806 us    1.803 us
recover_us          clock_pause  2.440 us    2.432 us
ipd                 pd           0.02126 uA  0.02117 uA
gain_2m at ff_cold  40 us deck   -2.870 dB   -2.871 dB
atten at ff_cold    40 us deck   38.71 dB    38.71 dB
==================  ===========  ==========  ==========

At tt gain_2m and atten move by less than 0.01 dB, the lock phase by up
to 0.19 degrees and idd by 1.2 uA. The runs show the stop rate falling
from more than half of the block decks to none of the 24 run, at the
kit's default trtol and so with longer steps than the configuration
takes. They do not show that
no stop is left, so the configuration keeps trtol 3. make crossings on
commit 4ff4d18, with the capacitors, the redrawn cells and cap_array,
ran all 49 runs to the end, the macro bench at ff, -20 C, 3.6 V, bcs
included (-2.846 dB, 39.80 dB). make mismatch and make duty are not
rerun on this design.

4.3 Benches stopped on the settled lock
---------------------------------------
The macro, thd and psrr benches ran a fixed 40 to 60 us and measured a
late window, and one extracted macro run took about 7 minutes of one
thread in make mismatch. Their probes now start at 1 us, and ngspice
checks every microsecond from 8 us whether the 1 us means of vc 3 us
apart differ by less than 0.2 mV. The run then goes on for one DFT window
of whole periods of every tone and of the reference (5 us for macro, 4 us
for thd and psrr), and stops at 50 us at the latest. The post scripts
judge the lock over that window and fail a run whose master is not in
quadrature or whose vc drifts by more than 1 mV across it. The wake
benches end 3 us after their settling, checked first 7 us after their
event. At tt the macro bench gives gain_2m -3.0228 dB and atten 38.611 dB
against -3.023 dB and 38.61 dB from the fixed deck, and ends at about
24 us in 236 s of one thread against 364 s (signoff sim of macro at tt,
before the array and the straps).

The first whole run of .ci/run with the redrawn core (commit 01a5739)
lost psrr tt sample 1: its post script found vc drifting 1.05 mV across
the window from 9.0 us. The loop was ringing through its final value, and
the 1 us means of 5 to 6 us and 8 to 9 us happened to agree within
0.2 mV while vc fell from 1654.5 to 1652.7 mV over the next 2 us. The
check now asks three means, 1.5 us apart, to agree within 0.2 mV in
every pair. The same sample then runs on and gives 69.66 dB, and sample
2 gives 57.82 dB (signoff sim of psrr at tt, two samples, commit
8804a4a's decks).

4.4 Whole runs before the redrawn core
--------------------------------------
The whole run of .ci/run on a clean clone at commit ead554d, with the
separate capacitor arrays and the former gm_cell, cmfb and clamp, ended
SIGNOFF FAIL in the macro configuration for one reason only:
gain_2m_mismatch, then listed as pending, was met, and signoff asks for a
pending row under which nothing fails to be removed. The whole run on
commit f33fbaa gave the same figures with both configurations at SIGNOFF
PASS in 32.0 minutes (35.8 minutes at ead554d, on 8 cores). Its tt
mismatch samples locked within -88.88 to -89.38 degrees while their gain
spread from -3.250 to -2.778 dB, so the spread is master-to-slave tracking
error (note 1.5). The worst psrr came from mismatch sample 1 at every
corner (note 3.22). The slave configuration passed DRC, LVS and extraction
of gm_cell (7894 um2), cmfb (3624 um2), the clamp (2502 um2) and the two
arrays, and the planted faults were caught (quad_gate by LVS, cmfb_tail by
cmfb_pm, triode_side by model_offset).

5 Layout
========

5.1 Generator gate joint at short L
-----------------------------------
The device generator's own gate joint (conn_gates 1) breaks M2.b at
L = 0.5 um, so gm_cell joins its gates with metal3 bars. Isolated bottom
gate strips then failed M2.d (area 0.144 um2) at L = 0.5 um and are
lengthened. That lengthening once shorted vcp to vdd through a guard-ring
via stack, so the rings of the 0.5 um devices are contacted at their top
side.

5.2 rppd snake extracted as a short
-----------------------------------
The generator's snake rppd (w 0.5, 5 fingers of 38 um) extracted in Magic
with both terminals on one net and a negative width, so the long rppd of
cmfb and clamp are chains of straight segments of the generator's array,
joined across their heads. Each joint adds two heads, about 140 ohm, which
puts the chains 0.6 % (cmfb, 97.18 kohm against 96.62 kohm) and 0.7 %
(clamp, 174.06 kohm against 172.80 kohm) above one straight device of the
schematic's length (operating point at res_typ, scratch deck). The
drawn length of each chain equals the schematic's.

5.3 rppd missing from LVS
-------------------------
Magic writes rppd without EXTBlock (111/0), and LVS of the first clamp
found no resistor. layout/extblock.py now adds EXTBlock to the GDS. Its
first version covered only the poly heads (5/0), because the resistor
bodies are on PolyRes (128/0), and LVS still found none. The layer now
covers both, 0.2 um wider on every side and closed across the 0.48 um
gaps between segments.

5.4 Head metal2 under its minimum area
--------------------------------------
The generator's metal2 on an rppd head is 0.36 um by 0.37 um (0.133 um2),
and the first clamp failed M2.d on all 36 joined heads. Metal2 now runs
across each joint beside the metal1.

5.5 Ring contact beside a gate via in two-finger devices
--------------------------------------------------------
The top ring contacts of the clamp's two-finger MCp and MCn sat 0.9 um
from the device centre, 0.41 um from the via2 of the second gate, and
failed M2.b (space 0.01 um). They are now 1.2 um out, mirrored between
the halves.

5.6 Stubs crossing in a shared band
-----------------------------------
The layout script's stub check stopped the first cmfb. Gate stubs from
the error pair rose through the band above it while the followers' stubs
came down into the same band, and stubs of sr and vss came within the
metal4 space. Within each band the nets reached from below now lie under
those reached from above. The tail's ring contact, 0.6 um from its own
source stub, was moved onto that stub.

5.7 Singular matrix at the rppd joints
--------------------------------------
With the drawn clamp, every operating point of the ladder bench warned
of a singular matrix at the joints between rppd segments (for example
xslave.xclp1.net_n23_31_32_26) and went on by gmin stepping. At ss_cold
each took about 4 min, so the run reached its 30 minute time-out after 6
of its 20 ac analyses. The joints sit in a chain from the drain of MBp
through the rppd to the drain of MDp, and both devices are off at the
first guess, so the chain has no path to the rails there. The schematic
had one resistor in that place and converged. The slave configuration
now sets rshunt = 1e12 (1 pS on every node), and a scratch copy of the
ss_cold run finished in about 7 min with atten_db 38.56 dB. At tt the ladder bench gives 38.494 dB with the shunt and 38.49 dB without it.

5.8 Planted fault in a drawn cell
---------------------------------
Once cmfb was drawn, the cmfb_tail fault (tail of the error amplifier at
L = 1 um) patched only the schematic, so its extraction failed LVS
against the unchanged layout and the cmfb_pm row failed without a
figure. The patch now changes the layout script too, and the fault's
build draws the layout. With it the cmfb bench at tt gives a phase
margin of 39.86 degrees on node 1 against the row's 45 degrees (signoff
sim on a patched copy, cmfb extracted).

5.9 Wiring capacitance of the first common-centroid array
---------------------------------------------------------
The first drawing of cap_array gave each row of units its own channel,
with a TopMetal2 track for every net of the row running the full width
over the Metal5 plane, and the p and n tracks of different nodes side by
side. It extracted 2476 fF of wiring against 413 fF for cap_slave and
cap_master, with up to 96 fF between ap and bp and 23 fF between ap and
n3p, and the macro bench at tt gave gain_2m -5.091 dB, atten 35.78 dB and
vc 1.890 V (signoff sim, --samples 0, against -3.022 dB, 38.61 dB and
1.611 V before). Rows now work in pairs around one channel, so that a
node has tracks in two channels only, each channel holds the tracks of
one node (the master's a and b with a free slot between them), the
channels carry no Metal5, the
units are generated with 30 % contact coverage and the tracks lie 10 um
apart. The array then extracts 1141 fF and the same bench gives -2.777 dB
and 39.94 dB at tt with vc 1.703 V, and -2.462 dB at ff_hot, 0.062 dB
inside the row (commit b8b9268). The remaining shift of about 0.25 dB
comes from the master nodes, which carry about 1.3 % more of their own
capacitance in wiring than the slave nodes. Master node B now has 35
units a side, which gives -3.005 dB and 39.59 dB at tt with vc 1.662 V
(signoff sim of macro at tt, no mismatch; Capacitor array layout,
section 5).

5.10 Master tracks unequal between p and n
------------------------------------------
A version that swapped the order of the master's tracks in the upper
channel, to cancel the coupling across the free slot, gave 19 fF more
from bn to vss than from bp. The upper channel is now the exact image of
the lower one, with p and n exchanged, and both sides of every node
extract the same to within 0.1 fF. The coupling across the 20 um slot is
under 0.6 fF.

5.11 Array rules met on the way
-------------------------------
Three rules failed on trial versions of the array. TV1.d (TopMetal1
enclosure of TopVia1, 0.42 um) failed at the bridges' links, so the
TopVia1 on each tab is now 4.47 um from the unit centre and the link
keeps 1.66 um from the unit's own contact. MIM.e (TopMetal1 space to MIM,
0.6 um) failed at 476 places with the first track 1.5 um from the
capacitors, so it is now 2.5 um away. TM2.a (TopMetal2 width, 2.0 um)
failed where a track ended on a 1.9 um TopVia2 pad, so tracks now end
1.0 um past the centre of the last stub.

5.12 Supply coupling of the top track in the upper quad band
------------------------------------------------------------
Above the quad, each of xp, xn, yp, yn, f1 and f2 has a track of its own
beside t. In the first mirrored gm_cell (commit e871738) yn lay on the
band's top track and coupled 1.10 fF to vdd against 0.89 fF for yp. A
second order, with the gate tracks lower and the folding nodes on top,
equalised yp and yn but gave f2 10.20 fF to vdd against 9.54 fF for f1.
The top track is the one nearest band 5 and its vdd track, and it takes
0.4 to 0.6 fF more to vdd than the others, whichever net it carries. It
now carries t, which is common to both halves, and the vdd coupling of
each p and n pair is equal within 0.12 fF (layout/wire_caps.py on the
extraction of commit 0268637).

6 Model
=======

6.1 Triode law of the V_B source
--------------------------------
The first fit gave V_B the square law of a triode PMOS and the quad four
square-law devices sharing the 20 uA tail. It drove the triode overdrive
to about 4.6e5 V, and a later fit of the quad alone put K at 0.17 A/V2,
neither of them physical. G of the extracted cell at tt rises from 8.68
to 36.86 uS for 2.5 to 14 uA of tuning current, slower than the mirror
current, and the dc transfer compresses from about 0.3 V and peaks near
0.8 V at a current that scales with the tuning current, so the tail does
not set the limit. The model now takes ln V_B as a quadratic in the log
of the V_B source current, keeps the square-law split of the tail
between the offset and the follower devices for the excess phase, and
compresses the input with a tanh of a fitted input range. The rms error
of G at 20 kHz and 2 MHz over the six tuning currents fell from 2.13 %
to 1.19 % at tt, against the fit's limit of 3 %, and at ff_hot from
2.78 % to 1.56 % (signoff sim of the model bench, gm_cell extracted,
one power in the first cut of commit 3343604, the quadratic on commit
a147e36).

6.2 Common-mode slope doubled
-----------------------------
The first fit took g_cmc from the sum of both held output currents,
which is twice one side's sink. The test on a synthetic cell found it.
g_cmc is now half the slope of that sum. It sets only the common-mode
loop gain of the cmfb with the model.

6.3 Singular matrix at the drawn clamp in the model bench
---------------------------------------------------------
Without a shunt, the ladder runs of the model bench warn of a singular
matrix at the rppd joints of the drawn clamp (for example
xslave.xclp1.net_n24_29_n2_17), as in the ladder bench (note 5.7). The
bench's own decks now set rshunt = 1e12. At tt with the tuning current
held at 6 uA the transistor slave gives -3.1247 dB at 2 MHz relative to
200 kHz and a master lag of -89.074 degrees with the shunt, against
-3.1223 dB and -89.058 degrees without it, and one run takes 16 s
against 25 s (scratch ngspice runs of the bench's transistor deck).

6.4 Planted fault in the V_B source
-----------------------------------
The triode_side fault draws MRn, the n-side triode, at L = 1 um in
place of 1.5 um in the schematic and the layout. The two V_B sources of
every cell then differ, and the cell carries an output current at zero
input, which the symmetric model cannot follow. The model bench reports
that offset in % of the largest transfer current of the swept cell, and
the row model_offset holds it to at most 2 %. The figures below come
from signoff sim of the model bench with gm_cell and the capacitor
arrays extracted, on commit 4798bac and on a copy of it with the patch
applied.

The following table gives both figures with and without the fault.

=======  ===============  ===============  ==============  ==============
Corner   offset_pct       offset_pct       gain_err_db     gain_err_db
         without (%)      with (%)         without (dB)    with (dB)
=======  ===============  ===============  ==============  ==============
tt       6.2e-6           44.5             -0.028          +0.423
ss_cold  4.9e-5           41.4             -0.022          +0.344
ff_hot   5.8e-6           48.4             -0.038          +0.180
=======  ===============  ===============  ==============  ==============

The fault moves the transistor slave gain at tt from -3.253 to -3.964 dB
and the model's from -3.281 to -3.540 dB, so gain_err_db stays inside
the 0.5 dB of model_gain and the offset row is the one that fails. The
first form of the bench stopped at the cell sweeps on such an offset and
printed no figure. An L of 0.5 um, tried in a scratch copy with the
offset check lifted, gave a cell whose G at 2.5 uA of tuning current
was no longer positive, and the bench stopped at its data check there.

7 Noise and long sweeps
=======================

7.1 No noise data under KLU
---------------------------
ngspice on this machine solves with KLU by default. A .noise of a
resistor into a capacitor then ran without an error message and wrote no
noise vectors, and the output files of an earlier run stayed in place. The noise decks now set the sparse solver (.option sparse), and
the sweep driver deletes every output file before its run and fails when
one is not written again. The known-answer case tests/cases/noise_rc.sp
gives 12.87 nV/sqrt(Hz) for 10 kohm and the rppd resistor's own
4kTR density at 27 C, both within 0.1 % of the thermal value.

7.2 Noise sweep ending below 2 MHz
----------------------------------
A decade sweep from 10 kHz to 2 MHz at 50 points per decade ends at its
last point below the stop frequency, 1.995 MHz, so the 10 kHz to 2 MHz
integral had no upper end and the post script stopped. Both noise decks
now sweep to 3 MHz and the integral is taken between the exact limits.
Over the same span the script's integral of onoise_spectrum (386.99 uV)
agrees with ngspice's own onoise_total (386.96 uV) at tt.

7.3 Device noise totals that do not add up
------------------------------------------
With a summary requested, ngspice prints an integrated total for every
device. For the kit's PSP and r3_cmc devices these totals do not add up
to the output total (their root sum of squares is 645 uV against 387 uV
at tt). The cause was not traced. The record lists the largest totals only as printed and
takes every figure from onoise_spectrum. Every source is still checked,
because a fully-on switch can read negative in the kit, and none is
negative or nan with ready held high (every cmfb equaliser off). The
triode V_B devices (MRp, MRn) carry current and top the list at every
corner.

7.4 Model distortion above the transistors
------------------------------------------
The THD sweep on the fitted model cell reads about 8 dB worse than the
transistor slave at every corner. At 200 mVpp and 500 kHz, tuning held at
quadrature, the model gives -44.3, -42.9 and -45.4 dBc at tt, ss_cold and
ff_hot, against -52.9, -50.9 and -52.2 dBc on the transistors (make
sweep-thd on commit c845a43, and SWEEP_CELLS=transistor on commit
edabb20, gm_cell and the arrays extracted). The IM3 check at 100 mVpp per
tone shows the same 8 dB at tt (-35.4 against -43.4 dBc). The model
compresses its input as tanh(v_id / v_range), with v_range fitted to the
large-signal dc transfer, so the third-order term at small swing follows
from that range alone. The cross-coupled quad is linear to a higher order
within its range, which is the likely cause, but no other form of the
term was tried. Until the model's compression is fitted to a small-signal
distortion figure of the cell, the linearity figures of the datasheet are
taken from the transistor records, and the model sweeps stand as records
of the model.

7.5 Records marked dirty by their own output
--------------------------------------------
The first sweep targets sent their output straight into the tracked
record, so the shell emptied that file before git describe ran, and a
rerun on a clean tree named its commit with -dirty (the THD record of the
transistors, commit edabb20, where the record was the only changed file).
The record is now written under build/sweeps/ and copied into doc/records
when the run ends. The crossings, mismatch and duty targets still wrote
straight into their records, so the crossings record of commit f04c8aa
names it f04c8aa-dirty although the record itself was the only change;
they now write under build/records/ first.
