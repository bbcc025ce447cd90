.. ---------------------------------------------------------------------------
.. design_review.rst   Review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=======================
Dintaf design review
=======================

1 Findings of the plan review
=============================

The plan was reviewed before any circuit was drawn, by hand calculation
against the specification. Each finding is listed in the following table
with its failing case, its severity, the fix taken and the run that
covers it. Runs are `signoff sim signoff/dintaf.toml BENCH --corner
CORNER` on the schematic netlists; their figures are in section 3.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Loop capacitor starting at vss at ss_cold: the detector drive far
       below lock is a tenth of its linear value, settling about 70 us
     - Serious
     - tune_vi presets vc from a replica of its input stage at the
       nominal tuning current until ready, clk_ok and vc at the replica
       all hold
     - wake bench at every corner (settle_us, preset_err_pct)
   * - DR2
     - A plain loop capacitor carries 1/(8 f Q tau) of G ripple, 2.7 to
       2.9 % of vc at ff_hot
     - Serious
     - Detector drives 1 pF, a 640 kohm rppd passes it to the 3 pF loop
       capacitor, pole 257 to 385 kHz
     - wake bench (ripple_pct) at every corner
   * - DR3
     - rppd sensing on the integrating nodes adds 0.66 uS or more per
       side at 2 MHz, 3.3 % of a cell
     - Serious
     - Resistors sense through PMOS followers
     - cmfb bench (gload_us)
   * - DR4
     - Quad tail or follower source out of saturation at ss_cold with
       vcm 1.4 or 1.7 V
     - Serious
     - PMOS follower with the triode MOS below it, vcm 1.40 to 1.55 V
     - headroom bench at ss_cold (sat_margin_v, lin_range_v)
   * - DR5
     - One 300 MHz pole per cell moves the locked gain by 1.4 % of
       cutoff, and the budget sums to 5.1 %
     - Serious
     - Master capacitors centred at tt on the simulated locked gain
     - macro bench at every corner, lock_phase_deg and the split in
       section 3.1
   * - DR6
     - Detector harmonic error varies from -0.45 to +0.65 % with
       amplitude
     - Minor
     - Centred with the master capacitors, 0.5 % budgeted
     - macro bench (lock_phase_deg, ref_mvpk)
   * - DR7
     - An 80 us wake run and 39 macro transients fill the CI time
     - Minor
     - Benches of 35 to 70 us, reltol 1e-3 with trtol 3
     - CI time in section 3
   * - DR8
     - 150 mV per line overdrives the master cells
     - Minor
     - 150 mV differential peak from refdrv
     - macro bench (ref_mvpk)
   * - DR9
     - 300 fF output load moves the gain by 0.46 dB
     - Minor
     - 200 fF per side on every bench, taken out of C3
     - every macro-level bench
   * - DR10
     - Probes starting as vc enters its band can see G 5 % off
     - Minor
     - Probes start at 20 us, three loop time constants after the
       slowest settling time
     - macro, thd and psrr benches against wake
   * - DR11
     - Rail-driven gates see 3.6 V
     - Minor
     - L of at least 0.6 um (NMOS) and 0.5 um (PMOS) on such gates
     - cell schematics, no automated check
   * - DR12
     - An ungated clock inverter draws 1.6 uA in power-down at ff_hot
     - Minor
     - clk_ref meets a NAND with pd_b first
     - pd bench at ff_hot (ipd_ua)
   * - DR13
     - 1 uA V_B sources give a phase lead worth 0.6 dB
     - Minor
     - 6 uA per V_B source at lock, never below 3.4 uA at the floor
     - macro bench

2 Cases from the second review
==============================

A second reading of the plan gave four more cases. Each was run on the
schematic, and the result is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - 1
     - Random cell mismatch between master and slave is not in the
       cutoff budget, and no gain run has mismatch
     - Serious
     - Holds. Eight fixed-seed mismatch samples of the whole macro at
       tt give gain_2m from -3.43 to -2.66 dB, a sigma of 0.245 dB, so
       three sigma (0.74 dB) alone exceeds the 0.6 dB window. The budget
       needs an allotment for random cell and mirror mismatch and larger
       quads and V_B sources to meet it. Still open and listed
     - gain_2m_mismatch row (macro bench, eight samples at tt, three
       sigma about the mean)
   * - 2
     - The cmfb phase margin is taken on the most loaded node, while
       node 1 has four cells on 1.5 pF and the smallest margin
     - Serious
     - The cmfb bench breaks the loop on all five nodes with their own
       cells, capacitors and loads and prints the smallest margin.
       Node 1 is the weakest, as the case says, but its margin is
       55.5 to 62.0 degrees over the corners, not the 24 degrees that
       the case estimated
     - cmfb bench (pm_deg, pm_node1 to pm_node5)
   * - 3
     - After a 1 us pd pulse the loop could restart near vss without
       its preset
     - Serious
     - ready is cleared by pd within 1 ns, and the replica voltage is
       pulled to vdd in power-down, so at release the comparator cannot
       find vc and the replica equal. The preset ends only when ready,
       clk_ok and vc at the replica all hold. The cmfb equaliser keeps
       every integrating node balanced until ready, so no master node
       can latch during the restart. Settling after the second release
       is 4.23, 12.17 and 7.84 us at tt, ss_cold and ff_hot
     - wake_pulse bench and row
   * - 4
     - With clk_ref static after release the detector drives vc to the
       floor
     - Serious
     - refdrv raises clk_ok only while clk_ref toggles (low about 2 us
       after the clock stops), and tune_vi holds the preset until clk_ok
       is high and restores it when clk_ok falls. The 40 us wake-up holds
       from the later of pd release and the first clock edge. With the
       clock starting 10 us after release, settling from the first edge
       is 4.85, 10.67 and 6.32 us at tt, ss_cold and ff_hot
     - wake_late bench and row

3 Findings of the first-cut review
=================================

The first transistor-level macro was reviewed on its netlists, benches
and one whole sign-off run. Each finding is listed in the following
table with its failing case, its severity, the fix taken and the run
that covers it. Runs named here are on the schematic unless they say
extracted, which means the drawn cells (gm_cell, cmfb, clamp and the
capacitor arrays) put back from their extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The tuning range does not cover the crossings. vc ends at 0.38 V
       at ff_hot (master at -83.8 degrees, gain -2.22 dB) and at 2.75 V
       at ss, 85 C, 3.0 V, wcs (gain -8.58 dB)
     - Serious
     - vc drives the V-to-I pair directly through an 80 kohm rppd, the floor
       is 1.4 bias units, the preset is a half-scale replica, the loop
       capacitor is 5.0 pF, and the cell's V_B was lowered so that it
       reaches the G of ss, 85 C, 3.0 V (design notes 1.6, 3.13)
     - gain_2m row at every corner (macro bench, vc_v and
       lock_phase_deg), crossings record (make crossings on commit
       5dc119c, vc 1.23 to 2.06 V and lock within 1.2 degrees at the six
       crossings whose macro run finished)
   * - R2
     - The wake bench printed a settling time on a loop parked at its
       range limit
     - Serious
     - settle_us is given only with the master within 3 degrees of
       quadrature over the last 2 us of the run, otherwise no figure
       (design notes 3.15)
     - wake, wake_pulse and wake_late rows; tests of wake_post.py with
       a parked and a locked case
   * - R3
     - Runs stop with "timestep too small" at sf (node pd in tune_vi)
       and at tt, -20 C (detector tail)
     - Serious
     - Pin routes and logic nodes carry wire loads. sf and ff, -20 C,
       3.6 V finished on the per-finger netlists, but a wake run at tt
       stopped at the end of the preset on one output grid and ran on
       others, and with the merged netlists the macro run at ff, -20 C,
       3.6 V stopped 0.9 ns into a falling clock edge (case C9), after
       which C38 and C39 were added on refdrv's clk_n and clk (design
       notes 3.16, 4.2)
     - crossings, mismatch and duty records: one stop in 117 runs
   * - R4
     - After a 1.0 V peak 500 kHz burst, node 1 of the slave holds near
       -2 V for 0.6 to 5.45 us, and stays latched at ss, 85 C, 3.0 V
     - Serious
     - A differential clamp leaf (clamp) on every slave node, onset
       about 0.35 V and referenced through a replica so that it tracks
       the threshold, with the same leaf on each master node as a
       matching load (design notes 1.7 to 1.9)
     - overload_recover and overload_gain rows (overload bench)
   * - R5
     - Random master-to-slave mismatch is not in the budget, sigma
       0.245 dB at tt
     - Serious
     - Quad, triode and the cell's tuning mirror resized by device
       group from a cell-level mismatch run (design notes 1.5, 1.12).
       Three attempts are recorded; the row is still listed
     - gain_2m_mismatch row (eight samples at tt), gm_tracking stretch
       row (gm_mismatch bench), mismatch record (make mismatch on commit
       5dc119c: 30 samples, three sigma -3.504 to -2.422 dB at tt and
       -3.709 to -2.637 dB at ss_cold; design notes 1.5)
   * - R6
     - Two missing clock edges drive vc down by 29 to 38 %
     - Minor
     - A missing-edge timer of ramps compared against their own mean holds
       lo and lo_b high about a quarter period after a missing edge,
       and tune_vi holds iin at vc until about 1 us after the clock
       returns (design notes 3.17)
     - clock_pause row and bench
   * - R7
     - Folded-cascode sources 79 to 98 mV over vdsat at ss_cold; vcm
       1.600 V and 1.352 V at two crossings
     - Minor
     - MD4 lengthened and the cell's V_B lowered, at least 0.167 V of
       margin on every signal-path device at ss_cold and the
       crossings. vcm from a weak-inversion PTAT pair and a threshold
       multiplier, 1.406 to 1.535 V (design notes 1.6, 2.5)
     - make headroom (ss_cold and the crossings, at least 0.167 V on
       the extracted gm_cell), startup bench (vcm_v) at the corners and
       crossings
   * - R8
     - Output noise 473 uVrms from 10 kHz to 2 MHz at tt, no row bounds
       it
     - Minor
     - Not changed here. The noise estimate belongs to the datasheet
     - none yet, listed with the model and the datasheet
   * - R9
     - The cmfb bench kept its own copy of the node capacitors
     - Minor
     - The node capacitors are the array leaf cap_array, which the
       macro, the ladder bench and the cmfb bench all instantiate
     - cmfb_pm row (cmfb bench)
   * - R10
     - At 40/60 duty the master locks at -91.0 degrees, -0.30 dB at tt
     - Minor
     - The duty adds a DC part to the reference and to the LO, and the
       detector multiplies the two, so the lock moves with the square of
       the duty error (design notes 3.20). The rows are stated for 40 to
       60 % duty. The sensitivity is not removed and is listed
     - duty record (make duty on commit 6ee7102: gain_2m -3.540 to
       -2.928 dB at 40 and 60 % over tt, ss_cold and ff_hot)

4 Findings of the revised-plan review
====================================

The revised plan was read once more against its own figures. The
findings and their handling are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Corner errors were added as a root sum of squares, so the worst
       corner came to 6.0 % of cutoff
     - Serious
     - Corner rows add linearly (1.7 %), only detector offset and
       mismatch as a root sum of squares (2.7 %)
     - gain_2m at every corner, gain_2m_mismatch
   * - F2
     - Five times the quad area slows the V_B sources five times
     - Serious
     - Only the dominant groups grew, the quad 3.8 times, and the cell's
       2 MHz phase was held near its first value (design notes 1.5)
     - gm_mismatch bench (phase_deg), macro bench
   * - F3
     - The cell folds back over a 1.0 V burst at 3.0 V whatever the
       quad's range
     - Serious
     - Node clamps (R4)
     - overload_recover row
   * - F4
     - A 40 us overload bench leaves no room after a slow wake
     - Minor
     - Burst at 16 us after the slowest wake settling, 50 us run, no
       figure when a node has not returned before the probes
     - overload bench, tests of overload_post.py
   * - F5
     - The ladder row resets the cutoff before it reads attenuation
     - Minor
     - Cutoff accuracy of the drawn slave is judged by gain_2m in the
       models configuration on the extracted cells. The ladder bench
       also prints the slave gain where the extracted master is in
       quadrature (gain_2m_tracked_db)
     - slave configuration (ladder bench), gain_2m

5 Cases found while drawing the core
====================================

The cases met while the remaining cells were drawn, the supply
currents were brought back within their rows and the model was fitted are
given in the following table. Each is described in the Dintaf design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - In power-down the missing-edge timer passed 4.99 uA at ff_hot
       through its averaging path into the sense followers
     - Serious
     - A pd_b switch in series with each sample switch opens the path
       (design notes 3.18)
     - ipd row (pd bench)
   * - C2
     - The timer comparators drove inverters from a 2 V output, a
       crowbar current of 23 uA while the clock ran, and idd stood at
       1.022 mA
     - Serious
     - An NMOS gain stage restores a full logic level ahead of the
       inverters (design notes 3.19). A lower bias unit was tried first
       and not kept, because it moved the gain and the wake time
       (design notes 1.13)
     - idd row (wake bench), clock_pause row
   * - C3
     - The headroom bench named the schematic's devices and failed on
       the extracted gm_cell
     - Minor
     - The bench writes the operating point of every device and its
       post script takes the smallest margin of the conducting devices
       other than the V_B triode devices
     - make headroom, tests of headroom_post.py
   * - C4
     - Every operating point of the ladder bench fell back to gmin
       stepping on the drawn clamp's rppd chain, and the ss_cold run
       reached its time-out
     - Serious
     - 1 pS on every node in the slave configuration (design notes 5.7)
     - slave configuration (ladder bench at every corner)
   * - C5
     - The cmfb_tail fault patched the schematic of a drawn cell, so it
       failed on LVS of the extraction and not on its row
     - Minor
     - The patch changes the layout script too, and the fault's build
       draws the layout (design notes 5.8)
     - cmfb_tail fault, caught by cmfb_pm
   * - C6
     - With cmfb and the clamp extracted, idd stood at 1.003 mA at tt
     - Serious
     - The refdrv timer followers carry half a unit and its comparator
       tails one unit. Halving the bias diodes was tried first and not
       kept, because the macro run at tt then stopped at the end of the
       preset (design notes 1.13)
     - idd row (wake bench), clock_pause row
   * - C7
     - With cmfb and the clamp extracted, gain_2m rose by about 0.2 dB at
       every corner, to -2.482 dB at ff_hot
     - Moderate
     - Master node B has 36 units in place of 37, in columns of eight
       (design notes 1.14)
     - gain_2m row (macro bench), slave configuration (DRC and LVS of
       cap_master)
   * - C8
     - The Verilog-A model's THD is about 8.6 dB above the transistors'
       at 200 mVpp, 500 kHz, tt
     - Moderate
     - Open. The linearity figures of the datasheet come from the
       transistor sweeps, and the model's compression needs a fit to a
       small-signal distortion figure of the cell (design notes 7.4)
     - make sweep-thd, on the model and with SWEEP_CELLS=transistor
   * - C9
     - With the merged netlists the macro run at ff, -20 C, 3.6 V, bcs
       stopped with "timestep too small" at 31.75 us, 0.9 ns into a
       falling clock edge, where the per-finger netlist had run through
     - Moderate
     - 20 fF MIM capacitors (C38, C39) load refdrv's clk_n and clk,
       whose loads were almost all MOS gate charge. The recorded stop
       and block decks that stopped in 17 of 24 seeds at trtol 7 now run to the
       end, with the options unchanged. The crossings, mismatch and duty
       records are not rerun yet (design notes 4.2)
     - 40 us macro decks at ff_cold and the block deck of design notes
       4.2, macro bench at tt
   * - C10
     - One extracted macro run took 12 to 16 minutes of one thread, 73 %
       of it in loading the MOS models, 888 of whose 1258 devices were
       the per-finger devices of the twelve gm_cells
     - Moderate
     - The macro configuration simulates gm_cell, cmfb and the clamp
       from signoff's extraction with the fingers of each device merged
       (layout/merge_fingers.py), 1.89 times faster on a 4 us cut with
       the same waveforms to four digits (design notes 4.1)
     - tests of merge_fingers.py; every row of the macro configuration;
       crossings and mismatch records, whose nominal runs agree with the
       per-finger runs within 0.004 dB in gain_2m (seven nominal runs)

6 Findings of the drawn-core review
===================================

The drawn core, the benches and the model were read once more against the
specification. The findings and their handling are given in the following
table. D3 (the model's linearity) and D6 (the cutoff's margin over the
corners and mismatch) are open. D3 stands in signoff/pending as
model_thd, and the mismatch part of D6 as gain_2m_spread.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ``make main`` ran the macro bench with its eight mismatch samples
       and printed nothing for half an hour
     - Minor
     - ``make main`` runs the macro bench once at tt with no mismatch and
       prints its rows. The README gives its time and the meaning of each
       figure
     - ``make main``: 3 min 48 s of one thread on commit 27faf91
   * - D2
     - CI took 32 to 34 minutes and one extracted macro transient about
       7 minutes of one thread, against 30 and 5 minutes
     - Moderate
     - The macro-length benches start their probes at 1 us and stop once
       three 1 us means of vc, 1.5 us apart, agree within 0.2 mV (bound
       50 us), with DFT windows of whole periods (5 us macro, 4 us thd
       and psrr). The wake benches end 3 us after their settling (design
       notes 4.3)
     - .ci/run on a clean clone: 39.6 minutes on commit 5b2748a, over the
       30 minute aim and listed as run_time; one macro run 3 min 48 s of
       one thread (make main)
   * - D4
     - The merged and per-finger netlists gave sigma 0.150 and 0.250 dB
       of gain_2m over 16 tt samples, while one cell's spread was the same
     - Moderate
     - ``make merge-stats`` compares sigma(G) of 64 cells on both
       netlists. merge_fingers.py states how the kit's absolute width and
       length draws differ for a merged device. More per-finger macro
       samples were not run, and gain_2m_spread stays listed
     - merge-stats record: ratio 0.959 (95 % interval 0.878 to 1.046)
       over 8 and 8 tt samples of the redrawn gm_cell
   * - D5
     - The macro bench at ff, -20 C, 3.6 V, bcs stopped with "timestep
       too small" 0.9 ns into a falling clock edge
     - Moderate
     - C38 and C39, 20 fF MIM capacitors, load refdrv's clk_n and clk,
       whose loads were almost all MOS gate charge. Block decks that
       stopped in 17 of 24 seeds at trtol 7 run to the end, and the
       options are unchanged (design notes 4.2)
     - crossings record (make crossings on commit 4ff4d18: all 49 runs
       of seven benches at seven crossings finish), every run of .ci/run
   * - D7
     - The input quad was common-centroid to first order only
     - Moderate
     - Rows M1 M3 M4 M2 / M2 M4 M3 M1 in one orientation, dummies at the
       row ends, so each pair shares its centroid and its second moments
       (gm_cell layout, section 3)
     - LVS of gm_cell (slave configuration), quad_gate fault
   * - D8
     - The quad had no substrate ring; the nearest tap was 14 um away
     - Moderate
     - A p+ ring round the quad and its dummies with two vss straps of
       its own (gm_cell layout, section 4)
     - DRC and LVS of gm_cell (slave configuration)
   * - D9
     - The halves of gm_cell were copied, not mirrored: outp 14.56 fF
       against outn 18.80 fF, outp to vdd 4.50 fF against 2.73 fF
     - Moderate
     - The n half is the mirror of the p half, trunks at mirrored x.
       outp and outn extract 10.87 and 11.02 fF, 1.48 fF each to vdd
       (gm_cell layout, section 5). psrr at tt moved with the new draws,
       not with the wiring (design notes 3.22)
     - layout/wire_caps.py on the extraction; psrr bench at tt
   * - D10
     - The capacitor arrays were solid blocks per node with no common
       centroid and no dummy ring, the master in a separate cell
     - Serious
     - One cell cap_array with the slave's nodes, the bridge and the
       master's nodes interleaved, p and n together, the bridge in the
       middle rows, a ring of dummies and places for a second bank
       (Capacitor array layout). Master node B has 35 units a side to
       take up the array's wiring (design notes 5.9)
     - DRC and LVS of cap_array and the ladder bench (slave
       configuration); gain_2m at every corner (macro bench)
   * - D11
     - layout/analog_rows.tcl was a generator library shared by cmfb,
       the clamp and copies in gm_cell
     - Minor
     - Each drawn cell has its own placement and wiring script; the
       library is gone
     - ``make layout``, DRC and LVS of every drawn cell
   * - D12
     - With pd low on a supply ramp the missing-edge timer deadlocked
       and the loop never locked
     - Serious
     - refdrv holds its mean at vdd until ready (design notes 3.23)
     - power_on row at every corner; the former refdrv fails the bench
   * - D13
     - The bias start-up kick did not fire on a supply ramp at -20 C
     - Serious
     - 0.12 pF from the start node to vss (design notes 2.7)
     - startup_ramp row (5 ns, 10 us and 1 ms ramps) at every corner
   * - D14
     - The tuning mirror is referenced to vdd across the macro, 0.09 dB
       of gain_2m per mV of drop, with no grid resistance in any bench
     - Moderate
     - Estimated straps to the tuning, master and slave sections in the
       top cell; the slave's drop is 0.15 mV above the tuning section's
       (design notes 3.24)
     - every macro-level row
   * - D15
     - idd held for the nominal part only
     - Moderate
     - Not changed. Eight tt samples give 0.945 to 1.032 mA, two of them
       over the 1.0 mA row, which is stated at the typical corner; listed
       as idd_mismatch
     - wake bench at tt with eight samples
   * - D16
     - psrr_post.py passed a dead filter, and the macro and clock_pause
       posts did not check the lock
     - Serious
     - A 750 kHz in-band probe whose gain is checked, and the lock check
       of the macro post in every post of a macro-length bench
     - tests of the posts with dead and unlocked records
   * - D17
     - psrr_stretch stated met from one draw of eight samples per corner;
       earlier draws (ead554d, 1ebf414) gave 47.56 and 44.93 dB
     - Minor
     - Stated as missed over mismatch, not claimed; psrr of 40 dB met
     - Dintaf datasheet, sections 5.1, 5.2 and 11

7 Figures
=========

The figures of this section come from one whole run of .ci/run on a clean
clone at commit ead554d, with gm_cell, cmfb and the clamp extracted with
the fingers of each device merged, the capacitor arrays extracted and the
other blocks schematic, method gear, reltol 1e-3 and trtol 3.

7.1 Split of the cutoff error
-----------------------------
The macro bench prints the master's lock phase (the LP output against
the reference at 2.00 MHz, -90 degrees at exact lock) and the final
loop-capacitor voltage beside the slave's gain, so that a gain error can
be assigned to the master lock or to the master-to-slave tracking. The
split is given in the following table. A lock phase error of 1 degree
moves the master by about 0.9 % of its cutoff in a Q = 1 biquad.

.. list-table::
   :header-rows: 1

   * - Corner
     - lock_phase_deg
     - vc_v
     - gain_2m_db
     - atten_db
   * - tt
     - -89.09
     - 1.611
     - -3.022
     - 38.61
   * - ss_cold
     - -89.06
     - 1.990
     - -3.232
     - 38.78
   * - ff_hot
     - -89.19
     - 1.228
     - -2.708
     - 38.19

The master locks within 1 degree of quadrature at every corner, and vc
stays inside the 0.9 to 2.2 V range in which the detector output and the
V-to-I are linear at 3.0 V. The 0.52 dB between ss_cold and ff_hot is
the corner spread of master-to-slave tracking on the extracted cells,
about 3.7 % of cutoff against the 1.7 % that the accuracy budget of the
Dintaf architecture (section 5) allots to corner errors. The master
capacitors are centred at tt on the extracted cells (design notes 1.11
and 1.14).

7.2 Regressions of this release
-------------------------------
idd (1.022 mA) and ipd (4.99 uA) of the earlier whole runs are met (0.988 mA
at tt, 0.034 uA at ff_hot). The psrr_stretch row, met at 52.69 dB or more
in the run on commit 2f8b615, is missed at 47.56 dB (tt, mismatch sample 1)
here and was missed at 44.93 dB (ff_hot, sample 1) on commit 1ebf414, while
the psrr row of 40 dB is met. A rerun of tt sample 1 on 1ebf414's netlist
with the refdrv timer put back to its former widths gave 45.35 dB against
45.41 dB, so the timer change is not the cause (design notes 3.22). It
stands in signoff/pending. gain_2m_mismatch, missed on commit 1ebf414
with the per-finger netlists (three sigma -3.88 to -2.20 dB), is met here
(-3.482 to -2.438 dB), but 16 per-finger samples still miss it (-3.758 to
-2.259 dB) while one cell's spread is the same in both netlists, and at
ss_cold 30 merged samples pass the -3.6 dB limit at three sigma (design
notes 1.5, pending gain_2m_spread).

7.3 CI time
-----------
.ci/run on a clean clone took 35.8 minutes on 8 cores (32.0 minutes on
commit f33fbaa, both configurations SIGNOFF PASS), with the slave
configuration beside the macro's, against 73 minutes on commit 1ebf414
before the fingers of the extracted MOS cells were merged. One extracted
macro run takes about 7 minutes of one thread with eight runs sharing the
machine. The 30 minute aim for CI and the 5 minute aim for one run are
missed and listed.
