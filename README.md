<!-- ---------------------------------------------------------------------------
  README.md   Dintaf tuned gm-C lowpass macro
---------------------------------------------------------------------------- -->

# Dintaf

Dintaf is a tuned gm-C lowpass hard macro on IHP SG13G2 (sg13_hv devices,
cap_cmim capacitors, rppd resistors) for the receive baseband of a Bluetooth
Low Energy radio. The signal path is a fully differential third-order
inverse-Chebyshev leapfrog ladder with a 2.00 MHz cutoff. A master biquad of
the same transconductor cells is locked to a 2.00 MHz reference clock, and its
tuning current sets every cell of the slave. The macro runs from one 3.0 to
3.6 V rail over -20 to 85 C and has a power-down pin.

Every transconductor is a cross-coupled differential pair with bias offset.
Four equal NMOS form the input quad, and two floating V_B sources, each a PMOS
follower with a triode MOS below it that carries the mirrored tuning current,
offset the gates, so that in square law I_out = 2 K V_B V_id. A folded cascode
without gain boosting drives each integrating node.

The Dintaf datasheet, in doc/, gives every figure with its conditions.

## 1 Block diagram

The blocks of the macro and their main signals are shown below.

```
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
```

## 2 Results

The rows of the specification and of the project are given in the following
table, from the whole run of .ci/run on a clean clone at commit 5b2748a
(39.6 minutes on 8 cores). gm_cell, cmfb and the clamp are simulated from
signoff's extraction with the fingers of each device merged, cap_array from
its extraction, and bias, refdrv, phase_detect and tune_vi from their
schematics (ngspice, method gear, reltol 1e-3, trtol 3). psrr is the worst
of eight mismatch samples at each corner, and n/a marks a corner that a row
does not name. The table is printed from the run's report by
doc/run_figures.py.

| Row | Limit | tt | ss_cold | ff_hot | Unit | Status |
|---|---|---|---|---|---|---|
| function_tt | -3.6 to -2.4 | -3.007 | n/a | n/a | dB | met |
| gain_2m | -3.6 to -2.4 | -3.007 | -3.22 | -2.686 | dB | met |
| atten | at least 34 | 39.58 | 39.71 | 39.23 | dB | met |
| thd | at most -38 | -51.25 | -46.71 | -58.8 | dBc | met |
| thd_level | at least 200 | 214.1 | 215 | 212.7 | mVpp | met |
| thd_stretch | at most -46 | -51.25 | -46.71 | -58.8 | dBc | met (stretch) |
| psrr | at least 40 | 52.63 | 52.66 | 53.65 | dB | met |
| psrr_stretch | at least 50 | 52.63 | 52.66 | 53.65 | dB | met (stretch) |
| wake | at most 40 | 3.683 | 11.5 | 8.104 | us | met |
| idd | at most 1 | 0.9982 | n/a | n/a | mA | met |
| ipd | at most 2 | n/a | n/a | 0.02722 | uA | met |
| cmfb_pm | at least 45 | 57.18 | 60.15 | 53.89 | deg | met |
| startup | at most 5 | 0.6006 | 0.6508 | 0.5449 | us | met |
| model_gain | -0.5 to 0.5 | -0.02876 | -0.02165 | -0.03922 | dB | met |
| wake_pulse | at most 40 | n/a | 12.01 | n/a | us | met |
| wake_late_clock | at most 40 | n/a | 11.73 | n/a | us | met |
| power_on | at most 40 | 2.077 | 9.954 | 0 | us | met |
| startup_ramp | at most 5 | 0.5324 | 0.5867 | 0.4981 | us | met |
| gain_2m_mismatch | -3.6 to -2.4 | -3.754 to -2.455 | n/a | n/a | dB | missed, pending |
| overload_recover | at most 2 | 1.055 | 1.048 | 1.169 | us | met |
| overload_gain | -3.6 to -2.4 | -3.007 | -3.223 | -2.687 | dB | met |
| clock_pause | at most 5 | 2.39 | 0 | 2.767 | us | met |
| gm_tracking | at most 0.79 | 1.26 | n/a | n/a | % | missed (stretch) |
| model_offset | at most 2 | 6.171e-06 | 4.925e-05 | 5.789e-06 | % | met |

The psrr_stretch row is missed (stretch) over mismatch and is not claimed,
although the table, printed from the run's report, marks it met. The
eight samples per corner of this run clear 50 dB (worst 52.63 dB), but
other fixed-seed samples fall below it: the whole runs on commits ead554d
and 1ebf414, before the core was redrawn, gave worst samples of 47.56 dB
(3 of 24 below 50 dB) and 44.93 dB (6 of 24), the redrawn gm_cell with
its devices in the former order 46.68 dB (tt sample 1), and each netlist
order draws new samples (Dintaf design notes, section 3.22). The psrr row
of 40 dB is met.

The macro configuration ends SIGNOFF OPEN: gain_2m_mismatch is missed and
stands in signoff/pending. Its eight tt samples (-3.457 to -2.826, mean
-3.105, sigma 0.2166) are each inside the row's limits. The slave
configuration ends SIGNOFF PASS, with DRC and LVS clean on gm_cell, cmfb,
the clamp and cap_array. Every row not met stands in signoff/pending with
its figures and reasons, the review findings in the Dintaf design review,
and the failures met on the way in the Dintaf design notes.

## 3 Ports

The top cell dintaf has the following pins.

| Pin     | Direction | Description                                                     |
|---------|-----------|-----------------------------------------------------------------|
| inp     | input     | positive signal input, common mode 1.45 V through 1 kohm per side |
| inn     | input     | negative signal input                                            |
| outp    | output    | positive filter output, rated for 200 fF load                    |
| outn    | output    | negative filter output, rated for 200 fF load                    |
| clk_ref | input     | 2.00 MHz reference clock, rail to rail                           |
| pd      | input     | power-down, active high                                          |
| vdd     | supply    | 3.0 to 3.6 V                                                     |
| vss     | supply    | ground                                                           |

The inputs and outputs sit at vcm, the common mode that the bias block
generates inside the macro (1.40 to 1.55 V over the corners and the
crossings). vcm is not a pin, so the driving stage sets its own output
common mode near 1.45 V, and the output common mode is held at vcm by the
slave's cmfb.

The wake-up time is counted from the later of the pd release and the first
clk_ref edge. tune_vi holds the loop capacitor at its preset voltage while
clk_ref is static (clk_ok low, about 2 us after the last edge) and starts the
loop only when the clock toggles, so a late or stopped clock never drives the
loop to a rail. A short pause is caught sooner. About a quarter period after
a missing edge refdrv raises stall, holds lo and lo_b high and so balances the
detector, and tune_vi holds the detector output at vc until about 1 us after
the clock returns.

The rows are stated for a clk_ref duty cycle of 40 to 60 %. The duty adds a
DC part to the reference and to the LO, and the lock moves with the square of
the duty error, by about -0.25 to -0.3 dB of gain at 2 MHz at the ends of that
range. The figures at the ends are in the duty record (make duty on commit
6ee7102): gain_2m -3.540 to -2.928 dB over tt, ss_cold and ff_hot at 40 and
60 %, inside its row.

The leaf cells and their ports are listed in the following table, with the
ports that differ from the Dintaf architecture (section 3, Blocks and ports).

| Cell         | Ports                                                            | Differs from the architecture                         |
|--------------|------------------------------------------------------------------|-------------------------------------------------------|
| gm_cell      | inp inn outp outn cmc vtune vbn vbp vdd vss                      |                                                       |
| cmfb         | outp outn vcm cmc ready vbn vbp vdd vss                          | ready and vbp added (node equaliser, PMOS followers)  |
| bias         | pd pd_b ready vcm vbn vbp vdd vss                                | one vbn and one vbp line in place of ibias[]          |
| refdrv       | clk_ref pd_b ready vcm vbn vbp lo lo_b refp refn clk_ok stall vdd vss | ready, vcm, vbp, clk_ok and stall added          |
| phase_detect | lo lo_b rfp rfn iout vbn vbp vdd vss                             |                                                       |
| tune_vi      | iin vc pd_b ready clk_ok stall vtune vbn vbp vdd vss             | clk_ok, stall and vbp added                           |
| clamp        | np nn vbn vbp vdd vss                                            | new, differential clamp on every integrating node     |
| cap_array    | n1p n1n n2p n2n n3p n3n ap an bp bn vss                          | new, slave and master node capacitors (drawn)         |

## 4 Use

Two commands do all the set-up.

| Command      | What it does                                                                 |
|--------------|-------------------------------------------------------------------------------|
| `make main`  | builds the netlists and the drawn cells, and runs the locked macro bench once at the typical corner with no mismatch, printing its rows (3 min 48 s of one thread on commit 27faf91, with six other runs sharing the 8 cores) |
| `make check` | builds the netlists and the drawn cells, runs pytest, runs `signoff run` whole on every configuration in signoff/ and prints signoff/pending (this is what .ci/run calls) |

The macro bench prints these figures.

| Figure         | Meaning                                                                          |
|----------------|----------------------------------------------------------------------------------|
| gain_2m_db     | slave gain at 2.00 MHz relative to its gain at 200 kHz, after lock              |
| atten_db       | least attenuation of the 13 stopband tones from 7 to 40 MHz, relative to 200 kHz |
| atten_worst_mhz| tone at which that attenuation is least                                          |
| gain_200k_db   | slave gain at 200 kHz, outputs against inputs (0 dB nominal)                     |
| lock_phase_deg | master's lowpass output against the reference at 2.00 MHz, -90 at exact lock    |
| ref_mvpk       | half the peak-to-peak of the reference refp - refn that refdrv feeds the master, in mV |
| vc_v           | mean loop-capacitor voltage over the last 5 us, which sets the tuning current    |

The two configurations are given in the following table.

| Configuration        | Kind   | What it judges                                                            |
|----------------------|--------|---------------------------------------------------------------------------|
| signoff/dintaf.toml  | models | every row of the macro, with every drawn cell extracted                   |
| signoff/slave.toml   | analog | DRC and LVS of the drawn cells, and the ladder bench on the drawn slave   |

Each row simulates the views given in the following table.

| Cells                                   | View in the macro configuration                     | View in the slave configuration |
|-----------------------------------------|-----------------------------------------------------|---------------------------------|
| gm_cell, cmfb, clamp                    | extracted by signoff, fingers merged (build/merged/) | extracted by signoff            |
| cap_array                               | extracted by signoff                                | extracted by signoff            |
| bias, refdrv, phase_detect, tune_vi     | schematic with estimated wire loads                 | not used                        |

signoff names a row of the macro configuration "met on the schematic"
because bias, refdrv, phase_detect and tune_vi enter it as schematics. The
drawn cells inside the same run are the extracted netlists of the table.
`-D netlists=extracted` runs Magic's per-finger netlists of gm_cell, cmfb
and the clamp instead of the merged ones.

### Drawn cells and model

The slave's core is drawn: gm_cell with its V_B sources and a common-
centroid input quad, cmfb, the node clamp, and the integrating capacitors of
the slave and the master as one common-centroid array of one unit cap_cmim
(cap_array). Both sign-off configurations simulate these cells from their
extracted netlists, in the master as in the slave. The macro configuration
takes gm_cell, cmfb and the clamp from signoff's extraction (`signoff
extract`, which writes nothing for a layout that does not match its
schematic) with the fingers of each MOS device merged into one by
layout/merge_fingers.py (`make merged`), which halves the time of a macro
transient; every wire capacitor is kept. The other blocks (bias, refdrv,
phase_detect, tune_vi) are schematics with junction areas and estimated wire
loads.

A Verilog-A model of gm_cell (model/gm_cell.va, compiled by OpenVAF) has the
cell's ports. Its output current is 2 K V_B V_id at low frequency, with V_B
set by the mirrored tuning current, and its offset gates lag the input
through the V_B source, which gives the cell's excess phase. It also has a
folded-cascode pole, tanh compression, output conductance and input and
output capacitance, and its output common mode is held by the real cmfb. At
each corner the model bench sweeps one extracted gm_cell, fits the model
(model/fit.py), locks the slave and master on both views by a search for
master quadrature at 2.00 MHz and prints the model's gain error. The long
sweeps run on the model, with transistor check points.

Other targets are given in the following table.

| Target                          | What it does                                                       |
|---------------------------------|--------------------------------------------------------------------|
| `make sim BENCH=wake CORNER=ss_cold` | one bench at one corner                                       |
| `make test`                     | pytest only                                                        |
| `make layout`                   | GDS of the drawn cells under build/gds/ from their Magic scripts   |
| `make merged`                   | the extracted netlists of gm_cell, cmfb and the clamp with their fingers merged, under build/merged/, which the macro configuration simulates (part of `make all`) |
| `make doc-layout`               | the PNG pictures of the drawn cells in doc/                        |
| `make headroom`                 | cell headroom at ss_cold and at the crossed corners                |
| `make crossings`                | the block benches, macro, wake and overload at the crossed corners of crossings/crossings.toml, recorded in doc/records/crossings.txt |
| `make mismatch`                 | 30 fixed-seed samples of the macro bench at tt and ss_cold, recorded in doc/records/mismatch.txt |
| `make merge-stats`              | sigma(G) of 64 gm_cells on the merged and on the per-finger netlist at tt (MERGE_SAMPLES, default 8), recorded in doc/records/merge_stats.txt |
| `make duty`                     | the macro bench with clk_ref at 40 % and 60 % duty, recorded in doc/records/duty.txt (DUTY_CORNERS, default tt,ss_cold,ff_hot) |
| `make model`                    | the Verilog-A model of gm_cell compiled by OpenVAF into build/gm_cell.osdi (part of `make all`) |
| `make noise`                    | the .noise estimate of the slave at tt, ss_cold and ff_hot, tuning held where the master is in quadrature, recorded in doc/records/noise.txt |
| `make sweeps`                   | the THD, IM3 and response sweeps of the slave on the fitted model cell, with transistor check points at tt, recorded in doc/records/, then doc/response.png and doc/thd_amplitude.png |
| `make sweep-thd`, `make sweep-im3`, `make sweep-response` | one sweep each; SWEEP_CELLS=transistor runs it on the transistors into a record ending in _transistor |
| `make doc-plots`                | one wake run at tt and its picture doc/wake.png, recorded in doc/records/wake_plot.txt |

The project needs these tools on the path: ngspice, xschem, Magic, Netgen,
KLayout, OpenVAF, the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk),
Python 3 with numpy, scipy and pytest, and `signoff`. signoff is the
sign-off command of this machine, installed under /opt/signoff with
/usr/local/bin/signoff on the path, and is not part of the project; a
machine without it cannot sign the macro off. It judges every row of
signoff/dintaf.limits.toml and signoff/slave.limits.toml, and its last line
gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure stands in signoff/pending. The measurement scripts need only
numpy. The model fit (model/fit.py), the sweeps and their tests need scipy,
which .ci/run installs at 1.17.1.

The macro has no synthesised logic. The kit's standard cells are 1.2 V core
cells and the macro has one 3.0 to 3.6 V rail, so the clock gate, the ready
timer and the preset control are transistor-level sg13_hv circuits inside the
analog blocks, and the logic checks, the OpenROAD flow and the logic fault
of the specification do not apply.

## 5 Tree

| Folder    | Contents                                                         |
|-----------|------------------------------------------------------------------|
| cells/    | xschem schematics of the leaf cells                              |
| spice/    | slave, master, tune and the top cell dintaf                      |
| layout/   | Magic scripts of the drawn cells, their picture scripts and the finger merge of the extracted netlists |
| benches/  | ngspice decks and their Python post scripts                      |
| signoff/  | sign-off configurations, locked limits, pending list             |
| crossings/| configuration of the crossed corners, run outside CI             |
| model/    | Verilog-A model of gm_cell, its fit and the model bench          |
| sweeps/   | configuration of the noise estimate and the long sweeps, run outside CI |
| doc/      | datasheet, design review, design notes, pictures, run records    |
| tests/    | pytest tests of the measurements, cases in tests/cases/          |
