# ---------------------------------------------------------------------------
# bench.py   Model bench: gm_cell model against the transistors
# ---------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit
from fit import FitError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Bench conditions
ITUNES            = [2.5e-6, 3.5e-6, 5e-6, 7e-6, 10e-6, 14e-6]
TUNE_SWEEP        = "2u 16u 0.25u"
LOCK_GUESS        = 6e-6
VCM               = 1.45
RSHUNT            = "1e12"
NGSPICE_TIMEOUT_S = 1200


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
BIAS = """\
* Supply and bias
* Bias currents into the macro's own diode units, as bias and tune_vi give
vdd   vdd   0     {{vdd}}
ibn   vdd   vbn   2.5u
xdn   vbn   vbn   0     0     sg13_hv_nmos w=2u l=4u
ibp   vbp   0     2.5u
xdp   vbp   vbp   vdd   vdd   sg13_hv_pmos w=8u l=2u
itune vtune 0     {itune}
xdt   vtune vtune vdd   vdd   sg13_hv_pmos w=16u l=2u
"""

CELL_DECK = """\
Sweeps of one gm_cell for the model fit
.include {header}
.include {netlist}

.param vcm = {vcm}

{bias}
* Differential input
vic   ic    0     {{vcm}}
vid   id    0     dc 0 ac 1
eip   ip    ic    id    0     0.5
ein   in    ic    id    0     -0.5
vmp   ip    inp   dc 0
vmn   in    inn   dc 0

* Cell with its outputs held at vcm
vcmc  cmc   0     dc {vcmc}
xcell inp   inn   outp  outn  cmc   vtune vbn   vbp   vdd   0     gm_cell
voc   oc    0     {{vcm}}
vop   outp  oc    dc 0 ac 0
von   outn  oc    dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

{analyses}.endc
.end
"""

COMMON_ANALYSIS = """\
* Common-mode sink against cmc
dc vcmc 0.3 1.5 0.01
wrdata cell_cm v(cmc) i(vop) i(von)
"""

TUNE_ANALYSIS = """\
* Tuning diode
dc itune {tune_sweep}
wrdata cell_tune v(vdd) v(vtune)

* Transfer and admittances at each tuning current
"""

SWEEP_ANALYSIS = """\
alter itune dc = {itune:g}
dc vid -1.5 1.5 0.05
wrdata cell_dc_{k} v(id) i(vop) i(von)
alter @vid[acmag] = 1
alter @vop[acmag] = 0
alter @von[acmag] = 0
ac dec 5 20k 20meg
wrdata cell_acin_{k} i(vop) i(von) i(vmp) i(vmn)
alter @vid[acmag] = 0
alter @vop[acmag] = 0.5
alter @von[acmag] = -0.5
ac dec 5 20k 20meg
wrdata cell_acout_{k} i(vop) i(von) i(vmp) i(vmn)
"""


def cell_deck(header, netlist, vcmc=None):
    """The cmc sweep alone, or with vcmc given every other sweep at that cmc."""
    if vcmc is None:
        analyses = COMMON_ANALYSIS
    else:
        analyses = TUNE_ANALYSIS.format(tune_sweep=TUNE_SWEEP) + "".join(
            SWEEP_ANALYSIS.format(itune=value, k=k) for k, value in enumerate(ITUNES))
    return CELL_DECK.format(header=header, netlist=netlist, vcm=VCM, vcmc=0.8 if vcmc is None else f"{vcmc:.6f}",
                            bias=BIAS.format(itune=f"{LOCK_GUESS:g}"), analyses=analyses)


LADDER_DECK = """\
Slave and master at one tuning current, {view}
.include {header}
.include {netlist}
.include {root}/spice/slave.sp
.include {root}/spice/master.sp

* 1 pS on every node gives the drawn clamp's rppd chain a dc path at the
* first guess, where ngspice otherwise finds a singular matrix.
.option rshunt={rshunt}

.param vcm = {vcm}

{bias}vcm   vcm   0     {{vcm}}

* Slave and master, each input through 1 kohm
vsp   sp    0     dc {{vcm}} ac 0.5
vsn   sn    0     dc {{vcm}} ac -0.5
rsp   sp    inp   1k
rsn   sn    inn   1k
xslave inp inn outp outn n1p n1n n2p n2n vcm vtune vdd vbn vbp vdd 0 slave
clp   outp  0     200f
cln   outn  0     200f

vrp   rp    0     dc {{vcm}} ac 0.5
vrn   rn    0     dc {{vcm}} ac -0.5
rrp   rp    refp  1k
rrn   rn    refn  1k
xmaster refp refn lpp lpn ap an vcm vtune vdd vbn vbp vdd 0 master
xcap  n1p n1n n2p n2n outp outn ap an lpp lpn 0 cap_array

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac lin 10 200k 2meg
let slave = v(outp) - v(outn)
let lp = v(lpp) - v(lpn)
let ref = v(refp) - v(refn)
wrdata {output} slave lp ref
.endc
.end
"""

MODEL_CELL = """\
* gm_cell on the fitted Verilog-A model
.subckt gm_cell inp inn outp outn cmc vtune vbn vbp vdd vss
n1 inp inn outp outn cmc vtune vbn vbp vdd vss gm_cell_fit
{card}.ends gm_cell
"""


def strip_subckt(text, name):
    """Netlist text without one subcircuit, which must be there exactly once."""
    pattern = re.compile(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n", re.S | re.M | re.I)
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} subcircuits {name} in the netlist, one expected")
    return pattern.sub("", text)


def ladder_deck(view, header, netlist, itune, output, rshunt):
    return LADDER_DECK.format(view=view, header=header, netlist=netlist, root=ROOT, rshunt=rshunt,
                              vcm=VCM, bias=BIAS.format(itune=f"{itune:.9g}"), output=output)


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------
def run_ngspice(folder, name, text):
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder,
                                stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                                timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    if not os.path.isfile(log):
        raise BenchError(f"{name}: no ngspice log")
    with open(log, errors="replace") as handle:
        text = handle.read()
    # ngspice -b exits 0 when a control analysis fails
    for line in text.splitlines():
        if re.match(r"\s*(Error|Fatal|ERROR)", line):
            raise BenchError(f"{name}: {line.strip()}")
    return text


# ---------------------------------------------------------------------------
# Tuning search
# ---------------------------------------------------------------------------
LOCK_TOLERANCE_DEG = 0.02
MAX_STEPS = 8


def ladder_point(folder, view, header, netlist, itune, step):
    name = f"{view}_{step}"
    run_ngspice(folder, name, ladder_deck(view, header, netlist, itune, name + ".txt", RSHUNT))
    table = fit.read_table(os.path.join(folder, name + ".txt"), fit.ac_columns(["slave", "lp", "ref"]))
    frequency = table[:, 0]
    if table.shape[0] != 10 or abs(frequency[0] - 200e3) > 1 or abs(frequency[-1] - 2e6) > 1:
        raise BenchError(f"{name}: ac grid is not 200 kHz to 2 MHz")
    slave, lp, ref = fit.complex_columns(table, 3)
    lag = math.degrees(np.angle(lp[-1] / ref[-1]))
    gain = 20 * math.log10(abs(slave[-1]) / abs(slave[0]))
    if not (-180 < lag < 0) or abs(slave[0]) <= 0:
        raise BenchError(f"{name}: master lag {lag:.2f} degrees at 2 MHz")
    return lag, gain


def tuning_search(folder, view, header, netlist, guess):
    """Tuning current with the master LP output in quadrature at 2 MHz.

    The lag falls smoothly with the log of the tuning current, so a secant
    step on it converges in a few runs. The slave gain is interpolated
    between the last two runs to exactly -90 degrees.
    """
    points = []
    for step, itune in enumerate((guess / 1.15, guess * 1.15)):
        lag, gain = ladder_point(folder, view, header, netlist, itune, step)
        points.append((math.log(itune), lag, gain))
    for step in range(2, MAX_STEPS):
        (x0, lag0, gain0), (x1, lag1, gain1) = points[-2], points[-1]
        if abs(lag1 + 90) < LOCK_TOLERANCE_DEG:
            break
        if lag1 == lag0:
            raise BenchError(f"{view}: master lag does not move with the tuning current")
        x2 = x1 + (-90 - lag1) * (x1 - x0) / (lag1 - lag0)
        x2 = min(max(x2, x1 - 0.7), x1 + 0.7)
        lag, gain = ladder_point(folder, view, header, netlist, math.exp(x2), step)
        points.append((x2, lag, gain))
    else:
        raise BenchError(f"{view}: no quadrature within {MAX_STEPS} runs")
    (x0, lag0, gain0), (x1, lag1, gain1) = points[-2], points[-1]
    share = (-90 - lag0) / (lag1 - lag0)
    return math.exp(x0 + share * (x1 - x0)), gain0 + share * (gain1 - gain0), len(points)


def main():
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    start = time.time()

    # Cell sweeps and fit
    # The outputs are held, so cmc moves only their common-mode current, but
    # the other sweeps still run at the cmc that the cmfb would set.
    run_ngspice(folder, "cell_cm", cell_deck(header, netlist))
    common = fit.read_table(os.path.join(folder, "cell_cm"), ["v-sweep", "v(cmc)", "i(vop)", "i(von)"])
    vcmc = fit.fit_common_mode({"cm_vcmc": common[:, 1], "cm_current": common[:, 2] + common[:, 3]})["v_cmc0"]
    run_ngspice(folder, "cell", cell_deck(header, netlist, vcmc))
    p, quality = fit.fit(fit.read_sweeps(folder, ITUNES))

    # Model netlist: the fitted cell in place of the transistor cell
    with open(netlist) as handle:
        others = strip_subckt(handle.read(), "gm_cell")
    model_netlist = os.path.join(folder, "model_cells.spice")
    with open(model_netlist, "w") as handle:
        handle.write(others + "\n" + MODEL_CELL.format(card=fit.model_card(p)))

    # Both views locked by the master
    itune_model, gain_model, runs_model = tuning_search(folder, "model", header, model_netlist, LOCK_GUESS)
    itune_cell, gain_cell, runs_cell = tuning_search(folder, "transistors", header, netlist, itune_model)

    figures = {
        "gain_err_db":          gain_model - gain_cell,
        "gain_model_db":        gain_model,
        "gain_transistor_db":   gain_cell,
        "itune_model_ua":       1e6 * itune_model,
        "itune_transistor_ua":  1e6 * itune_cell,
        "fit_rms_pct":          quality["fit_rms_pct"],
        "fit_phase_err_deg":    quality["fit_phase_err_deg"],
        "offset_pct":           quality["offset_pct"],
        "k_quad_ua_v2":         1e6 * p["k_quad"],
        "r_vb_kohm":            1e-3 * p["r_vb"],
        "n_vb":                 p["n_vb"],
        "m_vb":                 p["m_vb"],
        "c_vb_ff":              1e15 * p["c_vb"],
        "tau_out_ns":           1e9 * p["tau_out"],
        "g_out_ns":             1e9 * p["g_out"],
        "c_out_ff":             1e15 * p["c_out"],
        "c_in_ff":              1e15 * p["c_in"],
        "v_range_v":            p["v_range"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.5g}")

    # Run time and search length, kept beside the runs
    with open(os.path.join(folder, "bench_time.txt"), "w") as handle:
        handle.write(f"{time.time() - start:.1f} s, {runs_model} model and {runs_cell} transistor ladder runs\n")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError) as error:
        print(f"bench.py: {error}", file=sys.stderr)
        sys.exit(1)
