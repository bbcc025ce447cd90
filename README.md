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

The slave's core is drawn: gm_cell with its V_B sources and a common-centroid
input quad, and the integrating capacitors of the slave and the master as
arrays of one unit cap_cmim. Both sign-off configurations simulate these cells
from their extracted netlists, in the master as in the slave. The other blocks
(cmfb, clamp, bias, refdrv, phase_detect, tune_vi) are schematics with
junction areas and estimated wire loads.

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
loop only when the clock toggles, so a late or stopped clock never drives the
loop to a rail. A short pause is caught sooner. About a quarter period after
a missing edge refdrv raises stall, holds lo and lo_b high and so balances the
detector, and tune_vi holds the detector output at vc until about 1 us after
the clock returns.

The rows hold for a clk_ref duty cycle of 50 %. At 40 % and 60 % the locked
gain at 2 MHz moves by about -0.3 dB at tt, and this is listed as open.

The leaf cells and their ports are listed in the following table, with the
ports that differ from the Dintaf architecture (section 3, Blocks and ports).

| Cell         | Ports                                                            | Differs from the architecture                         |
|--------------|------------------------------------------------------------------|-------------------------------------------------------|
| gm_cell      | inp inn outp outn cmc vtune vbn vbp vdd vss                      |                                                       |
| cmfb         | outp outn vcm cmc ready vbn vbp vdd vss                          | ready and vbp added (node equaliser, PMOS followers)  |
| bias         | pd pd_b ready vcm vbn vbp vdd vss                                | one vbn and one vbp line in place of ibias[]          |
| refdrv       | clk_ref pd_b vcm vbn vbp lo lo_b refp refn clk_ok stall vdd vss  | vcm, vbp, clk_ok and stall added                      |
| phase_detect | lo lo_b rfp rfn iout vbn vbp vdd vss                             |                                                       |
| tune_vi      | iin vc pd_b ready clk_ok stall vtune vbn vbp vdd vss             | clk_ok, stall and vbp added                           |
| clamp        | np nn vbn vbp vdd vss                                            | new, differential clamp on every integrating node     |
| cap_slave    | n1p n1n n2p n2n n3p n3n vss                                      | new, slave node and bridge capacitors (drawn)         |
| cap_master   | ap an bp bn vss                                                  | new, master node capacitors (drawn)                   |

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
| `make main`  | builds the netlists and the drawn cells, and runs the locked macro bench at the typical corner, printing its figures |
| `make check` | builds the netlists and the drawn cells, runs pytest, runs `signoff run` whole on every configuration in signoff/ and prints signoff/pending (this is what .ci/run calls) |

The two configurations are given in the following table.

| Configuration        | Kind   | What it judges                                                            |
|----------------------|--------|---------------------------------------------------------------------------|
| signoff/dintaf.toml  | models | every row of the macro, with gm_cell and the capacitor arrays extracted   |
| signoff/slave.toml   | analog | DRC and LVS of the drawn cells, and the ladder bench on the drawn slave   |

Other targets are given in the following table.

| Target                          | What it does                                                       |
|---------------------------------|--------------------------------------------------------------------|
| `make sim BENCH=wake CORNER=ss_cold` | one bench at one corner                                       |
| `make test`                     | pytest only                                                        |
| `make layout`                   | GDS of the drawn cells under build/gds/ from their Magic scripts   |
| `make doc-layout`               | the PNG pictures of the drawn cells in doc/                        |
| `make headroom`                 | cell headroom at ss_cold and at the crossed corners                |
| `make crossings`                | the block benches, macro, wake and overload at the crossed corners of crossings/crossings.toml, recorded in doc/records/crossings.txt |
| `make mismatch`                 | 30 fixed-seed samples of the macro bench at tt and ss_cold, recorded in doc/records/mismatch.txt |

The project needs these tools on the path: ngspice, xschem, Magic, Netgen,
KLayout, the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), Python 3 with
numpy and pytest, and `signoff`, the sign-off command of this machine.
signoff judges every row of signoff/dintaf.limits.toml and
signoff/slave.limits.toml, and its last line gives the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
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
| layout/   | Magic scripts of the drawn cells and their picture scripts       |
| benches/  | ngspice decks and their Python post scripts                      |
| signoff/  | sign-off configurations, locked limits, pending list             |
| crossings/| configuration of the crossed corners, run outside CI             |
| doc/      | design review, design notes, layout pictures, run records        |
| tests/    | pytest tests of the measurements, cases in tests/cases/          |
