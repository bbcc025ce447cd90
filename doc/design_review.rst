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
       section 2
   * - DR6
     - Detector harmonic error varies from -0.45 to +0.65 % with
       amplitude
     - Minor
     - Centred with the master capacitors, 0.5 % budgeted
     - macro bench (lock_phase_deg, ref_mvpk)
   * - DR7
     - An 80 us wake run and 39 macro transients fill the CI time
     - Minor
     - Benches of 35 to 70 us, reltol 1e-3, at most 5 ns steps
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
     - CASE1
     - CASE1COV
   * - 2
     - The cmfb phase margin is taken on the most loaded node, while
       node 1 has four cells on 1.5 pF and the smallest margin
     - Serious
     - The cmfb bench breaks the loop on all five nodes with their own
       cells, capacitors and loads and prints the smallest margin.
       Node 1 is the weakest, as the case says
     - cmfb bench (pm_deg, pm_node1 to pm_node5)
   * - 3
     - After a 1 us pd pulse the loop could restart near vss without
       its preset
     - Serious
     - CASE3
     - wake_pulse bench and row
   * - 4
     - With clk_ref static after release the detector drives vc to the
       floor
     - Serious
     - refdrv raises clk_ok only while clk_ref toggles (low about 2 us
       after the clock stops), and tune_vi holds the preset until clk_ok
       is high and restores it when clk_ok falls. The 40 us wake-up holds
       from the later of pd release and the first clock edge
     - wake_late bench and row
