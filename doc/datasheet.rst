.. ---------------------------------------------------------------------------
.. datasheet.rst   Dintaf tuned gm-C lowpass macro, datasheet
.. ---------------------------------------------------------------------------

=================
Dintaf datasheet
=================

1 Description
=============

Dintaf is a tuned gm-C lowpass hard macro on IHP SG13G2 for the receive
baseband of a Bluetooth Low Energy radio. The signal path is a fully
differential third-order inverse-Chebyshev leapfrog ladder with a 2.00 MHz
cutoff and at least 34 dB of attenuation from 7 to 40 MHz. A master biquad
of the same transconductor cells is locked to a 2.00 MHz reference clock,
and its tuning current sets every cell of the slave, so the cutoff needs no
trim. The macro runs from one 3.0 to 3.6 V rail over -20 to 85 C and has a
power-down pin.

Every transconductor is a cross-coupled differential pair with bias offset.
Four equal sg13_hv NMOS form the input quad, and two floating V_B sources,
each a PMOS follower above a triode MOS that carries the mirrored tuning
current, offset its gates, so that in square law I_out = 2 K V_B V_id. A
folded cascode without gain boosting drives each cap_cmim integrating node.
Resistors are rppd.

The macro has no synthesised logic. Its control (the clock gate, the ready
timer, the missing-edge timer and the preset control) is built from sg13_hv
transistors on the 3.0 to 3.6 V rail inside the analog blocks, so the logic
checks, the OpenROAD flow and the logic fault of the specification do not
apply.

The slave's core is drawn. gm_cell, cmfb, the node clamp and the
capacitor array (cap_array, which holds the capacitors of the slave and
of the master) are simulated from their extracted netlists, in the master
as in the slave. bias, refdrv, phase_detect and tune_vi are schematics
with junction areas and estimated wire loads. Every figure below names
its view and the run that made it.

2 Block diagram
===============

The blocks of the macro and their main signals are shown below.

::

    clk_ref --->+----------+  lo, lo_b  +---------------+
                |  refdrv  |----------->| phase_detect  |
                |          |  clk_ok    |      |        |
                |          |-------+    |      | iout   |
                +----------+       |    |      v        |
                    | refp, refn   +--->|   tune_vi     |  tune
                    v                   |  loop cap,    |
                +----------+  lpp, lpn  |  preset, V-I  |
                |  master  |----------->|               |
                |  biquad  |            +---------------+
                +----------+                   | vtune
                    ^ vtune                    |
                    +--------------------------+
                                               v
    inp, inn -->+---------------------------------------+--> outp, outn
                |  slave ladder (8 gm_cell, 3 cmfb)     |
                +---------------------------------------+

    pd -------->+----------+  pd_b, ready, vcm, vbn, vbp to every block
                |   bias   |
                +----------+

refdrv turns clk_ref into the LO pair and a square-wave reference of about
150 mV differential peak around vcm. The master's lowpass output is in
quadrature with the reference when the slave cutoff is 2.00 MHz. The Gilbert
detector's output current is filtered onto the 5.0 pF loop capacitor (vc),
and the V-to-I stage of tune_vi turns vc into the tuning current (vtune) of
all 12 cells. Each integrating node has its own cmfb and a differential
clamp.

3 Pins
======

The top cell dintaf has the pins given in the following table.

=======  =========  ==========================================================
Pin      Direction  Description
=======  =========  ==========================================================
inp      input      positive signal input, common mode at vcm
inn      input      negative signal input
outp     output     positive filter output, rated for 200 fF load
outn     output     negative filter output, rated for 200 fF load
clk_ref  input      2.00 MHz reference clock, rail to rail
pd       input      power-down, active high
vdd      supply     3.0 to 3.6 V
vss      supply     ground
=======  =========  ==========================================================

4 Operating conditions
======================

The rows of section 5 are stated for the conditions in the following table.
The benches run at the typical values and at the corners below.

=====================  ======  ======  ======  ====  ============================================
Parameter              Min     Typ     Max     Unit  Condition
=====================  ======  ======  ======  ====  ============================================
Supply (vdd)           3.0     3.3     3.6     V
Temperature            -20     27      85      C
clk_ref frequency              2.00            MHz   the cutoff is stated at this frequency only
clk_ref duty cycle     40      50      60      %     rows run at 50 %, ends in section 7.3
clk_ref edges                  2               ns    rail to rail, through 200 ohm
pd levels              0               vdd     V     high powers the macro down
Input common mode              1.45            V     through 1 kohm per side
Generated vcm          1.40            1.55    V     over the corners and the crossings
Output load                    200             fF    each of outp and outn to vss
=====================  ======  ======  ======  ====  ============================================

The corners of every row are given in the following table. The crossings of
section 5.5 are run once outside CI.

=======  =======  =====  =====  =========  ==========
Corner   Process  vdd    temp   Resistors  Capacitors
=======  =======  =====  =====  =========  ==========
tt       tt       3.3 V  27 C   typical    typical
ss_cold  ss       3.0 V  -20 C  wcs        wcs
ff_hot   ff       3.6 V  85 C   bcs        bcs
=======  =======  =====  =====  =========  ==========

5 Electrical characteristics
============================

Gain and attenuation are taken from the transient that locks the loop, with
probe tones on the slave from 20 us, because an operating point cannot lock
a phase loop. Supply rejection comes only from fixed-seed mismatch samples,
because an ac analysis of the matched circuit shows almost unlimited
rejection. Every run uses ngspice with method gear, reltol 1e-3 and trtol 3.

5.1 Rows at the corners
-----------------------

The rows of the specification and of the project are given in the following
table with their limits and their figures at each corner. The figures and
verdicts come from the whole run of .ci/run on a clean clone, commit
5b2748a, with the redrawn gm_cell, cmfb and clamp extracted with the
fingers of each device merged, cap_array extracted and every other block
schematic. The table is printed from that run's report by
doc/run_figures.py. A cell marked n/a is a corner that the row does not
name. The macro configuration's verdict in that run is SIGNOFF OPEN:
gain_2m_mismatch is missed (three sigma of eight tt samples -3.754 to
-2.455 dB, each sample inside the limits) and stands in the pending list.

================  ============  ================  =========  =========  ====  ================
Row               Limit         tt                ss_cold    ff_hot     Unit  Status
================  ============  ================  =========  =========  ====  ================
function_tt       -3.6 to -2.4  -3.007            n/a        n/a        dB    met
gain_2m           -3.6 to -2.4  -3.007            -3.22      -2.686     dB    met
atten             at least 34   39.58             39.71      39.23      dB    met
thd               at most -38   -51.25            -46.71     -58.8      dBc   met
thd_level         at least 200  214.1             215        212.7      mVpp  met
thd_stretch       at most -46   -51.25            -46.71     -58.8      dBc   met (stretch)
psrr              at least 40   52.63             52.66      53.65      dB    met
psrr_stretch      at least 50   52.63             52.66      53.65      dB    met (stretch)
wake              at most 40    3.683             11.5       8.104      us    met
idd               at most 1     0.9982            n/a        n/a        mA    met
ipd               at most 2     n/a               n/a        0.02722    uA    met
cmfb_pm           at least 45   57.18             60.15      53.89      deg   met
startup           at most 5     0.6006            0.6508     0.5449     us    met
model_gain        -0.5 to 0.5   -0.02876          -0.02165   -0.03922   dB    met
wake_pulse        at most 40    n/a               12.01      n/a        us    met
wake_late_clock   at most 40    n/a               11.73      n/a        us    met
power_on          at most 40    2.077             9.954      0          us    met
startup_ramp      at most 5     0.5324            0.5867     0.4981     us    met
gain_2m_mismatch  -3.6 to -2.4  -3.754 to -2.455  n/a        n/a        dB    missed, pending
overload_recover  at most 2     1.055             1.048      1.169      us    met
overload_gain     -3.6 to -2.4  -3.007            -3.223     -2.687     dB    met
clock_pause       at most 5     2.39              0          2.767      us    met
gm_tracking       at most 0.79  1.26              n/a        n/a        %     missed (stretch)
model_offset      at most 2     6.171e-06         4.925e-05  5.789e-06  %     met
================  ============  ================  =========  =========  ====  ================

gain_2m is the locked slave gain at 2.00 MHz relative to 200 kHz, and
atten the lowest attenuation from 7 to 40 MHz relative to 200 kHz. psrr is
the worst of eight mismatch samples at each corner. model_gain is the
Verilog-A model's locked gain at 2.00 MHz less the transistors' (ac lock of
both views by a search for master quadrature), and model_offset the output
current of the swept gm_cell at zero input, in % of its largest transfer
current.

The psrr_stretch row is missed (stretch) over mismatch and is not
claimed, although the table, printed from the run's report, marks it met;
section 5.2 gives the samples. The psrr row of 40 dB is met. The nominal
gain_2m of -3.007 dB at tt comes with cap_array, whose master node B has
35 units a side to centre it (Dintaf capacitor array layout, section 5).

5.2 Mismatch
------------

The rows that take fixed-seed mismatch samples are given in the following
table, from the same run (commit 5b2748a).

================  ======  =======  =====================================================  ================
Row               Corner  Samples  Figure                                                 Status
================  ======  =======  =====================================================  ================
gain_2m_mismatch  tt      8        -3.754 to -2.455 dB, three sigma about the mean        missed, pending
psrr              each    8        worst sample 52.63 dB (tt)                             met
psrr_stretch      each    8        worst sample 52.63 dB (tt), none of 24 below 50 dB     missed (stretch)
gm_tracking       tt      2        sigma(G)/G 1.26 %, worst of two, 64 extracted cells    missed (stretch)
================  ======  =======  =====================================================  ================

The eight gain samples spread from -3.457 to -2.826 dB (mean -3.105 dB,
sigma 0.217 dB), each inside the row's limits, while three sigma about the
mean passes the -3.6 dB limit, so the row is missed and stands in the
pending list. In the first whole run on the redrawn core (commit 01a5739,
three sigma -3.754 to -2.457 dB) the master locked within -88.74 to
-89.58 degrees in every sample, so the spread is random tracking error
between master and slave cells. doc/run_figures.py --samples macro tt
reads the sample figures from a run's own output.

The 50 dB stretch of supply rejection is met by the eight samples per
corner of this run (worst 52.63 dB at tt), but other fixed-seed samples
fall below it. The whole runs on commits ead554d and 1ebf414, before the
core was redrawn, gave worst samples of 47.56 dB (3 of 24 below 50 dB)
and 44.93 dB (6 of 24), and the psrr bench at tt on the redrawn gm_cell
with its device lines put back in the former order gave 46.68 dB in
sample 1 (Dintaf design notes, section 3.22). Each netlist order draws new
samples of the same seeds, so one set of eight that clears 50 dB does not
show that the design does, and the stretch is not claimed. The psrr row
of 40 dB is met in every one of these samples.

The runs before the redrawn core, with the former gm_cell, cmfb and clamp
and the separate capacitor arrays, name their commits. make mismatch on
commit 5dc119c (doc/records/mismatch.txt) ran 30 merged samples at tt and
at ss_cold: three sigma about the mean is -3.504 to -2.422 dB at tt and
-3.709 to -2.637 dB at ss_cold, where the row is not applied and the tail
passes the -3.6 dB limit by 0.11 dB. 16 per-finger tt samples (runs on
commits 1ebf414 and 5dc119c) gave sigma 0.250 dB and three sigma -3.758
to -2.259 dB against sigma 0.150 dB for the same seeds merged; the cause
of the difference was not found. On the redrawn gm_cell, make merge-stats
gives sigma(G)/G of 1.205 % merged and 1.257 % per finger over 8 and 8 tt
samples (doc/records/merge_stats.txt), so one cell's spread is the same in
both netlists. make mismatch was not rerun on the redrawn core. The three
attempts on the row are listed in the Dintaf design notes (section 1.5).

5.3 Drawn slave alone
---------------------

The slave configuration judges the drawn slave by itself, with its tuning
current set for -3.0 dB at 2.00 MHz. Its row is given in the following
table from signoff run signoff/slave.toml on commit 02df3b0, with
gm_cell, cmfb, clamp and cap_array extracted (Magic's netlists, a device
for each finger). The configuration's verdict is SIGNOFF PASS. The whole
run of .ci/run on commit ead554d, with the earlier separate arrays, gave
atten 38.49, 38.56 and 38.29 dB and gain_2m_tracked -3.493, -3.687 and
-3.220 dB.

===============  ===========  ======  =======  ======  ====  ==========
Row              Limit        tt      ss_cold  ff_hot  Unit  Status
===============  ===========  ======  =======  ======  ====  ==========
atten            at least 34  39.85   39.81    39.78   dB    met
gain_2m_tracked  none         -3.238  -3.480   -2.974  dB    diagnostic
===============  ===========  ======  =======  ======  ====  ==========

gain_2m_tracked is the slave gain at 2.00 MHz at the tuning current for
which the extracted master alone is in quadrature. It is printed by the
ladder bench (ac analysis, without the loop) and gates nothing, since the
locked gain is judged by gain_2m on the whole macro.

5.4 Benches and views
---------------------

Each row is measured by one bench, and the view of each bench is given in
the following table. Extracted means the drawn cells from their extracted
netlists and every other block as schematic. In the macro configuration
gm_cell, cmfb and the clamp are signoff's extraction with the fingers of
each device merged (Dintaf design notes, section 4.1); the slave
configuration's ladder bench takes Magic's netlists as extracted, with a
device for each finger.

===========  =============================================  ===============================================================
Bench        Rows                                           View
===========  =============================================  ===============================================================
macro        function_tt, gain_2m, atten, gain_2m_mismatch  whole macro, extracted
thd          thd, thd_level, thd_stretch                    whole macro, extracted
psrr         psrr, psrr_stretch                             whole macro, extracted
wake         wake, idd                                      whole macro, extracted
wake_pulse   wake_pulse                                     whole macro, extracted
wake_late    wake_late_clock                                whole macro, extracted
clock_pause  clock_pause                                    whole macro, extracted
overload     overload_recover, overload_gain                whole macro, extracted
pd           ipd                                            whole macro, extracted
cmfb         cmfb_pm                                        cmfb with the cells and capacitors of all five nodes, extracted
startup      startup                                        bias alone, schematic
gm_mismatch  gm_tracking                                    64 gm_cell, extracted
ladder       atten (slave configuration)                    drawn slave alone, extracted
===========  =============================================  ===============================================================

5.5 Crossings
-------------

The crossings that the specification's ranges allow were run once outside
CI by make crossings on commit 4ff4d18 (crossings record), with gm_cell,
cmfb and the clamp extracted with their fingers merged, cap_array
extracted and every other block schematic. Its figures
are given in the following table.

===========  =========  =====  =====  =====  =====  =======  =======  ========  ========  =====
Crossing     gain_2m    atten  wake   idd    ipd    cmfb_pm  startup  overload  headroom  vcm
===========  =========  =====  =====  =====  =====  =======  =======  ========  ========  =====
ss_hot       -3.092     39.38  10.30  1.064  0.017  60.56    0.658    1.059     0.178     1.535
ff_hot_low   -2.682     39.19  5.676  1.186  0.023  54.10    0.534    1.165     0.247     1.413
ff_cold      -2.846     39.80  6.679  0.988  0.011  53.38    0.536    1.048     0.175     1.406
ss_cold_bcs  -2.866     39.72  1.731  1.006  0.007  55.63    0.505    1.051     0.200     1.522
ff_hot_wcs   -3.070     39.39  7.277  1.034  0.027  58.59    0.700    1.057     0.198     1.420
sf           -3.112     39.76  4.609  1.033  0.012  57.79    0.597    1.057     0.199     1.512
fs           -2.886     39.40  4.668  0.963  0.011  56.54    0.604    1.053     0.188     1.434
Unit         dB         dB     us     mA     uA     deg      us       us        V         V
===========  =========  =====  =====  =====  =====  =======  =======  ========  ========  =====

The crossings are defined in the following table.

===========  =======  ======  =====  ==================
Crossing     Process  vdd     temp   Passives
===========  =======  ======  =====  ==================
ss_hot       ss       3.0 V   85 C   wcs
ff_hot_low   ff       3.0 V   85 C   bcs
ff_cold      ff       3.6 V   -20 C  bcs
ss_cold_bcs  ss       3.0 V   -20 C  bcs
ff_hot_wcs   ff       3.6 V   85 C   wcs
sf           sf       3.3 V   27 C   typical
fs           fs       3.3 V   27 C   typical
===========  =======  ======  =====  ==================

The master locks within 1.2 degrees of quadrature at every crossing, and
every run finished. idd passes 1 mA at five crossings; its row holds at
the typical corner only. headroom is the smallest margin over vdsat of the
conducting signal-path devices of gm_cell.

6 Supply and power-down
=======================

Most of the supply current is in the 12 cells, each of which takes 16 bias
units and two V_B sources that carry the locked tuning current. The supply
figures are given in the following table.

======  ==============  =======  ========  =============================================
Figure  Limit           Corner   Value     Run
======  ==============  =======  ========  =============================================
idd     at most 1.0 mA  tt       0.988 mA  whole run, commit ead554d
idd     none            ss_cold  0.868 mA  whole run, commit ead554d
idd     none            ff_hot   1.202 mA  whole run, commit ead554d
ipd     at most 2 uA    ff_hot   0.034 uA  whole run, commit ead554d
idd     at most 1.0 mA  tt       1.003 mA  whole run, commit 2f8b615, before the timer change
ipd     at most 2 uA    ff_hot   0.035 uA  whole run, commit 2f8b615
======  ==============  =======  ========  =============================================

idd is the supply current after lock with the clock running and no signal,
and ipd the supply current in power-down with the clock running. The whole
run has every drawn cell extracted, and its idd at ss_cold and ff_hot comes
from the same wake runs, where the row does not apply. With cmfb and clamp
extracted, idd at tt was 1.003 mA on commit 2f8b615. The four followers of
the refdrv missing-edge timer now carry half a bias unit each and its two
comparator tails one unit each, which brought idd to 0.988 mA (Dintaf design
notes, section 1.13).

pd high clears ready within 1 ns, turns every bias off and holds the loop
capacitor at vss. clk_ref first meets a NAND gate with pd_b, so a running
clock toggles no gate behind it in power-down. At release the self-biased
reference starts by itself (startup row), and bias raises ready about 1 to
1.5 us later.

7 Wake-up and clock conditions
==============================

7.1 Wake-up
-----------

The wake-up time is counted from the later of the pd release and the first
clk_ref edge, and ends when vc stays within 1 % of its final value. At
release, tune_vi holds vc at a preset from a replica of its own input stage
while bias settles. The cmfb equaliser holds every integrating node balanced
until ready. The loop takes over once ready is high, clk_ok is high and vc
has reached the replica, and it then only trims the corner spread of G. A
settling time counts only with the master within 3 degrees of quadrature
over the last 2 us of the run.

The wake-up of one run at tt is shown below. vc settles 5.84 us after the
release, at 1.635 V with the master at -88.99 degrees, and the preset ends
18.4 % below the locked vc. The record of the picture
(doc/records/wake_plot.txt) gives the command, the commit and every figure
of the run.

.. figure:: wake.png
   :width: 100%

   Wake bench at tt (signoff sim signoff/dintaf.toml wake --corner tt
   --samples 0 -j 1, commit 2f8b615, drawn cells extracted). The upper
   trace is vc, the lower the phase of the master's lowpass output against
   the reference in windows of two clock periods. The picture is made by
   doc/plot_wake.py (make doc-plots).

In the whole run of section 5.1 the preset lands -17.4 % (tt), -34.7 %
(ss_cold) and +14.8 % (ff_hot) from the locked vc. At ss_cold that is
outside the 30 % of the wake budget, because the preset follows the bias
current while the locked vc follows the capacitor corner. The wake row is
met with this start at every corner.

7.2 Power-down pulse, late clock and clock pause
------------------------------------------------

The wake rows under special conditions are given in the following table,
from the run of section 5.1.

===============  ==========  ====  =======  ======  =======================================================
Row              Limit (us)  tt    ss_cold  ff_hot  Condition
===============  ==========  ====  =======  ======  =======================================================
wake             at most 40  5.57  12.43    5.77    pd release with the clock running
wake_pulse       at most 40  n/a   12.43    n/a     1 us pd pulse from lock, from the second release
wake_late_clock  at most 40  n/a   11.05    n/a     clock starting 10 us after release, from its first edge
clock_pause      at most 5   2.44  0        2.75    1.25 us pause held high and held low, from the return
===============  ==========  ====  =======  ======  =======================================================

wake_pulse and wake_late_clock are rows at ss_cold only, where the loop
settles slowest. A clock_pause of 0 means that vc stayed within its 1 % band
from the first returning edge. In the earlier whole run, before these two
rows were limited to ss_cold, wake_pulse gave 5.48 us (tt) and 5.80 us
(ff_hot), and wake_late_clock 4.23 us (tt) and 4.84 us (ff_hot).

While clk_ref is static, refdrv holds clk_ok low (about 2 us after the last
edge) and tune_vi holds vc at its preset, so a late or stopped clock never
drives the loop to a rail. A shorter pause is caught by the missing-edge
timer. About a quarter period after a missing edge refdrv raises stall and
holds lo and lo_b high, which balances the detector, and tune_vi holds the
detector output at vc until about 1 us after the clock returns.

7.3 Clock duty cycle
--------------------

The duty cycle of clk_ref gives the reference and the LO a DC part, and the
detector multiplies the two, so the lock moves with the square of the duty
error. The gain_2m figures of the macro bench at the ends of the duty range
are given in the following table (make duty on commit 6ee7102, drawn cells
extracted, doc/records/duty.txt).

====  ============  ======  =======  ======  ====
Duty  Limit         tt      ss_cold  ff_hot  Unit
====  ============  ======  =======  ======  ====
40 %  -3.6 to -2.4  -3.313  -3.540   -2.972  dB
50 %  -3.6 to -2.4  -3.022  -3.232   -2.710  dB
60 %  -3.6 to -2.4  -3.277  -3.496   -2.928  dB
====  ============  ======  =======  ======  ====

The 50 % figures are the nominal runs of make mismatch on commit 5dc119c.
atten is at least 38.11 dB and the master sits within -90.43 to -90.52
degrees in every 40 % and 60 % run. The other rows were run at 50 % only.

8 Output noise
==============

ngspice has no periodic noise analysis, and its devices are silent in a
transient. The output noise is therefore an estimate from a .noise analysis
of the slave alone, with the tuning current held where the master is in
quadrature at 2.00 MHz and ready held high, so that every cmfb equaliser is
off. The noise of the clocked tuning loop is not in it. The estimate is
given in the following table (make noise on commit e4dddf8, transistors,
every drawn cell extracted). The dynamic range is taken at 200 mVpp
differential output over the noise from 10 kHz to 2 MHz.

==============================================  =======  =======  =======  ===========
Figure                                          tt       ss_cold  ff_hot   Unit
==============================================  =======  =======  =======  ===========
Output noise density at 200 kHz                 259      229      296      nV/sqrt(Hz)
Output noise density at 1 MHz                   264      231      304      nV/sqrt(Hz)
Integrated output noise, 10 kHz to 1 MHz        263      232      301      uVrms
Integrated output noise, 10 kHz to 2 MHz        387      339      447      uVrms
Dynamic range at 200 mVpp, 10 kHz to 2 MHz      45.2     46.4     44.0     dB
==============================================  =======  =======  =======  ===========

9 Linearity and response
========================

The long sweeps hold the tuning current where the master is in quadrature
at 2.00 MHz and run on the slave. Each runs once on the Verilog-A model of
gm_cell, fitted at its corner, and once on the transistors, and both records
are kept. The model follows the transistors' response within 0.1 dB but
overstates their THD by about 8.6 dB (tt, 200 mVpp, 500 kHz), because its
compression is fitted to the large-signal dc transfer only. The linearity
tables below are therefore the transistor runs (make sweep-thd and make
sweep-im3 with SWEEP_CELLS=transistor, commits edabb20 and 04eb35a, every
drawn cell extracted).

THD of the slave against output amplitude at 500 kHz is given in the
following table. At ff_hot the output reaches only 384 mVpp at the 400 mVpp
point.

=================  =======  =======  =======  ====
Output (mVpp)      tt       ss_cold  ff_hot   Unit
=================  =======  =======  =======  ====
50                 -77.2    -75.3    -78.3    dBc
100                -65.2    -63.2    -66.0    dBc
200                -52.9    -50.9    -52.2    dBc
300                -45.3    -43.5    -41.3    dBc
400                -39.0    -37.8    -31.3    dBc
=================  =======  =======  =======  ====

THD of the slave at 200 mVpp against tone frequency is given in the
following table.

=================  =======  =======  =======  ====
Tone (kHz)         tt       ss_cold  ff_hot   Unit
=================  =======  =======  =======  ====
100                -67.5    -65.8    -57.9    dBc
200                -61.7    -59.8    -56.8    dBc
500                -52.9    -50.9    -52.2    dBc
700                -51.7    -49.8    -52.0    dBc
1000               -53.5    -51.5    -55.2    dBc
=================  =======  =======  =======  ====

Two-tone intermodulation with tones at 1.6 and 1.8 MHz is given in the
following table. At 200 mVpp per tone the output tones are compressed to
165 to 181 mVpp.

======================================  =======  =======  =======  ====
Figure                                  tt       ss_cold  ff_hot   Unit
======================================  =======  =======  =======  ====
IM3, output-referred, 100 mVpp a tone   -43.4    -41.4    -41.7    dBc
IM3, output-referred, 200 mVpp a tone   -23.1    -24.9    -20.7    dBc
======================================  =======  =======  =======  ====

The response from 10 kHz to 100 MHz is compared with the ideal third-order
inverse Chebyshev of 40 dB stopband, scaled to -3 dB at 2.00 MHz (stopband
edge 6.02 MHz). The figures are given in the following table (make
sweep-response on commit edabb20, model cells, with transistor check points
at tt).

============================================  =======  =======  =======  ====
Figure                                        tt       ss_cold  ff_hot   Unit
============================================  =======  =======  =======  ====
Largest deviation from the ideal in band      +0.46    -0.45    +0.59    dB
Least attenuation from 7 to 40 MHz            38.55    38.62    38.36    dB
Model less transistors at 2 MHz               -0.067   not run  not run  dB
Model less transistors at 7 MHz               -0.090   not run  not run  dB
Model less transistors, THD at 200 mVpp       +8.57    not run  not run  dB
============================================  =======  =======  =======  ====

The response of the slave and the ideal are drawn in doc/response.png, and
THD against output amplitude in doc/thd_amplitude.png. Both pictures are
drawn by benches/sweep_plots.py from the transistor runs named above.

10 Layout
=========

The drawn leaf cells are made by Magic scripts (make layout), which place
the kit's device generators and draw the wiring between them. The cells are
given in the following table with their size from the written GDS on commit
ead554d. No top-level layout exists yet, and bias, refdrv, phase_detect and
tune_vi are not drawn.

==========  =========  ================  ==========  =================
Cell        Instances  Size (um)         Area (um2)  Picture
==========  =========  ================  ==========  =================
gm_cell     12         81.80 by 96.50    7894        doc/gm_cell.png
cmfb        5          69.02 by 52.50    3624        doc/cmfb.png
clamp       5          62.52 by 40.02    2502        doc/clamp.png
cap_array   1          425.62 by 346.27  147379      doc/cap_array.png
==========  =========  ================  ==========  =================

gm_cell's input quad is a common-centroid cross-quad with dummies, and the
capacitor array is made of one unit cap_cmim in a common-centroid pattern
with a dummy ring, so that the master and slave capacitors track over the
process. Its pattern, the places of the second bank and its wiring are
described in the Dintaf capacitor array layout. The checks of the slave
configuration in signoff run signoff/slave.toml on commit 02df3b0 are
given in the following table. gm_cell, cmfb and clamp give the same
figures as in the whole run of .ci/run on commit ead554d.

==========  ============  ==============================  ================
Cell        DRC           LVS                             Extracted wiring
==========  ============  ==============================  ================
gm_cell     no violation  25 devices and 10 ports match   470.4 fF
cmfb        no violation  16 devices and 9 ports match    223.0 fF
clamp       no violation  10 devices and 6 ports match    165.5 fF
cap_array   no violation  468 devices and 11 ports match  1141.0 fF
==========  ============  ==============================  ================

DRC runs the kit deck without the antenna and density rules, and the
extraction takes capacitance only. The planted layout fault (quad_gate, one
half of a quad device gated from the wrong V_B node) is caught by LVS in the
same run.

11 Open items
=============

The release is held by the items below. Each stands in the project's
pending list, except the psrr_stretch row, as its paragraph says.

The gain_2m_mismatch row, judged at tt, is missed in the whole run on
commit 5b2748a: three sigma about the mean of its eight samples is -3.754
to -2.455 dB, past the -3.6 dB limit, although each sample is inside the
limits. The runs before the redrawn core also missed it with per-finger
netlists (-3.758 to -2.259 dB over 16 samples) and, at ss_cold where the
row is not applied, with 30 merged samples (-3.709 to -2.637 dB); the
cause of the per-finger difference was not found (section 5.2).

The psrr_stretch row (at least 50 dB) is missed over mismatch: the eight
samples per corner of the run on commit 5b2748a clear it (worst
52.63 dB), but other fixed-seed samples fall below it (worst 47.56 dB in
the whole run on commit ead554d), so it is not claimed (section 5.2). It
is not in the pending list, because the run on commit 5b2748a fails none
of its samples. The psrr row of 40 dB is met. The gm_tracking stretch row
is missed (1.26 % against 0.79 % in the run on commit 5b2748a).

The Verilog-A model overstates the THD of the transistors by about 8.6 dB,
because its compression is fitted to the large-signal dc transfer only.
Section 9 therefore takes its linearity figures from the transistor sweeps.

The lock depends on the clock duty cycle: in make duty on commit 6ee7102
(section 7.3), before the core was redrawn, gain_2m holds at 40 and 60 %
at the three corners, with 0.06 dB to its limit at ss_cold and 40 %, and
removing the dependence needs a half-period delay or a duty-cycle loop,
which is not built. make duty and make mismatch were not rerun on the
redrawn core.

The wake preset lands -34.7 % (ss_cold) and +14.8 % (ff_hot) from the
locked value in the whole run on commit ead554d, and -31.7 % and -30.2 %
at the two hot crossings with wcs passives; these ends are outside the
30 % of the plan, because the preset is close to a fixed level while the
locked vc spreads with the capacitor corner.

One extracted macro run at tt takes 3 min 48 s of one thread (make main on
commit 27faf91), inside the 5 minute aim, and .ci/run on a clean clone
took 39.6 minutes on 8 cores on commit 5b2748a, over the 30 minute aim.
