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

This release is the first cut on transistors. Every block is a schematic, no
block is drawn yet, and every figure below comes from the schematic netlists
with junction areas and estimated wire loads.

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

## 2 Ports

The top cell dintaf has the following pins.

| Pin     | Direction | Description                                                     |
|---------|-----------|-----------------------------------------------------------------|
| inp     | input     | positive signal input, common mode at vcm (about 1.45 V)       |
| inn     | input     | negative signal input                                            |
| outp    | output    | positive filter output, rated for 200 fF load                    |
| outn    | output    | negative filter output, rated for 200 fF load                    |
| clk_ref | input     | 2.00 MHz reference clock, rail to rail                           |
| pd      | input     | power-down, active high                                          |
| vdd     | supply    | 3.0 to 3.6 V                                                     |
| vss     | supply    | ground                                                           |

The wake-up time is counted from the later of the pd release and the first
clk_ref edge. tune_vi holds the loop capacitor at its preset voltage while
clk_ref is static (clk_ok low, about 2 us after the last edge) and starts the
loop only when the clock toggles, so a late or paused clock never drives the
loop to a rail.

The leaf cells and their ports are listed in the following table, with the
ports that differ from the Dintaf architecture (section 3, Blocks and ports).

| Cell         | Ports                                                            | Differs from the architecture                         |
|--------------|------------------------------------------------------------------|-------------------------------------------------------|
| gm_cell      | inp inn outp outn cmc vtune vbn vbp vdd vss                      |                                                       |
| cmfb         | outp outn vcm cmc ready vbn vbp vdd vss                          | ready and vbp added (node equaliser, PMOS followers)  |
| bias         | pd pd_b ready vcm vbn vbp vdd vss                                | one vbn and one vbp line in place of ibias[]          |
| refdrv       | clk_ref pd_b vcm vbn vbp lo lo_b refp refn clk_ok vdd vss        | vcm, vbp and clk_ok added                             |
| phase_detect | lo lo_b rfp rfn iout vbn vbp vdd vss                             |                                                       |
| tune_vi      | iin vc pd_b ready clk_ok vtune vbn vbp vdd vss                   | clk_ok and vbp added                                  |

## 3 Results

The results of the last whole sign-off run, `signoff run
signoff/dintaf.toml` as .ci/run calls it on a clean clone, are given in the
following table. Every figure is from
the schematic view (ngspice, method gear, reltol 1e-3, trtol 3) and names its
bench and corner. The mismatch rows take eight fixed-seed samples at each of
their corners.

| Row              | Limit             | tt      | ss_cold | ff_hot  | Unit | Bench      | Status            |
|------------------|-------------------|---------|---------|---------|------|------------|-------------------|
| function_tt      | -3.6 to -2.4      | -3.053  |         |         | dB   | macro      | met               |
| gain_2m          | -3.6 to -2.4      | -3.053  | -3.137  | -2.220  | dB   | macro      | missed at ff_hot  |
| atten            | at least 34       | 39.13   | 39.30   | 38.86   | dB   | macro      | met               |
| thd              | at most -38       | -55.9   | -49.3   | -67.5   | dBc  | thd        | met               |
| thd_level        | at least 200      | 214.1   | 217.1   | 213.0   | mVpp | thd        | met               |
| psrr (worst of 8)| at least 40       | 55.18   | 53.37   | 53.60   | dB   | psrr       | met               |
| wake             | at most 40        | 4.22    | 12.15   | 8.04    | us   | wake       | met               |
| idd              | at most 1.0       | 0.777   |         |         | mA   | wake       | met               |
| ipd              | at most 2         |         |         | 0.014   | uA   | pd         | met               |
| cmfb_pm          | at least 45       | 58.95   | 61.96   | 55.48   | deg  | cmfb       | met               |
| startup          | at most 5         | 0.438   | 0.458   | 0.408   | us   | startup    | met               |
| model_gain       | -0.5 to 0.5       |         |         |         | dB   | model      | no model yet      |
| wake_pulse       | at most 40        | 4.23    | 12.17   | 7.84    | us   | wake_pulse | met               |
| wake_late_clock  | at most 40        | 4.85    | 10.67   | 6.32    | us   | wake_late  | met               |
| gain_2m_mismatch | -3.6 to -2.4      | -3.72 to -2.25 |  |         | dB   | macro      | missed (3 sigma of 8 samples) |
| thd_stretch      | at most -46       | -55.9   | -49.3   | -67.5   | dBc  | thd        | met (stretch)     |
| psrr_stretch     | at least 50       | 55.18   | 53.37   | 53.60   | dB   | psrr       | met (stretch)     |

Rows that are not met stand in signoff/pending with their best figure and
reason. The slave gain is 0.8 dB high at ff_hot, where the tuning loop stops
short of quadrature, and the spread from random master-to-slave mismatch
(sigma 0.245 dB at tt) is too wide for the gain window at three sigma. The
review table and the split of the cutoff error are in the Dintaf design
review (sections 1 to 3), and the failures met on the way in the Dintaf
design notes.

## 4 Use

Two commands do all the set-up.

| Command      | What it does                                                                 |
|--------------|-------------------------------------------------------------------------------|
| `make main`  | builds the netlists and runs the locked macro bench at the typical corner, printing its figures |
| `make check` | builds the netlists, runs pytest, runs `signoff run signoff/dintaf.toml` whole and prints signoff/pending (this is what .ci/run calls) |

Other targets are `make sim BENCH=wake CORNER=ss_cold` (one bench at one
corner), `make test` (pytest only) and `make headroom` (cell headroom at
ss_cold).

The project needs these tools on the path: ngspice, xschem, the IHP SG13G2
kit under PDK_ROOT (default /opt/pdk), Python 3 with numpy and pytest, and
`signoff`, the sign-off command of this machine. signoff judges every row of
signoff/dintaf.limits.toml, and its last line gives the verdict. Only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failure stands in
signoff/pending. The measurement scripts need only numpy, so scipy is not
installed.

The macro has no synthesised logic. The kit's standard cells are 1.2 V core
cells and the macro has one 3.0 to 3.6 V rail, so the clock gate, the ready
timer and the preset control are transistor-level sg13_hv circuits inside the
analog blocks, and the logic checks of the specification do not apply.

## 5 Tree

| Folder    | Contents                                                         |
|-----------|------------------------------------------------------------------|
| cells/    | xschem schematics of the leaf cells                              |
| spice/    | slave, master, tune and the top cell dintaf                      |
| benches/  | ngspice decks and their Python post scripts                      |
| signoff/  | sign-off configuration, locked limits, pending list              |
| doc/      | design review table and design notes                             |
| tests/    | pytest tests of the measurements, cases in tests/cases/          |
