# ---------------------------------------------------------------------------
# sweeps.py   Noise and long sweeps of the slave at held tuning
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure
import sweep_measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# Sweep points
AMPLITUDES_MVPP = (50, 100, 150, 200, 250, 300, 350, 400)
AMPLITUDE_HZ    = 500e3
FREQUENCIES_HZ  = (100e3, 200e3, 300e3, 500e3, 700e3, 1.0e6)
FREQUENCY_MVPP  = 200
IM3_TONES_HZ    = (1.6e6, 1.8e6)
IM3_LEVELS_MVPP = (100, 200)

# Transient windows
# 10 us holds whole periods of every tone above, and of the 200 kHz IM3 grid.
SETTLE_S        = 5e-6
WINDOW_S        = 10e-6
STEP_S          = 5e-9

# Noise analysis
NOISE_POINTS    = 50           # per decade
NOISE_SPAN_HZ   = (10e3, 3.0e6)    # a dec sweep ends at its last point below the stop

CELL_MODES      = ("transistor", "model")
CHECK_CORNERS   = ("tt",)       # each transistor search takes about 5 minutes


class SweepError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
FIXTURE = """\
@TITLE@
.include @HEADER@
.include @NETLIST@
.include @SLAVE@
.include @MASTER@

* The clamps' rppd chains need a path at the first guess, as in the ladder bench.
.option rshunt=1e12 @OPTIONS@

.param vcm = 1.45

* Supply and bias
vdd   vdd 0 {vdd}
ibn   vdd vbn 2.5u
xdn   vbn vbn 0 0 sg13_hv_nmos w=2u l=4u
ibp   vbp 0 2.5u
xdp   vbp vbp vdd vdd sg13_hv_pmos w=8u l=2u
itune vtune 0 @ITUNE@
xdt   vtune vtune vdd vdd sg13_hv_pmos w=16u l=2u
vcm   vcm 0 {vcm}

* Drive
@DRIVE@
rsp   sp inp 1k
rsn   sn inn 1k

* Slave, ready high so that every cmfb equaliser is off
xslave inp inn outp outn n1p n1n n2p n2n vcm vtune vdd vbn vbp vdd 0 slave
clp   outp 0 200f
cln   outn 0 200f

* The capacitor array holds the master's nodes too, which stay unconnected
* when the master is left out.
xcap  n1p n1n n2p n2n outp outn ap an lpp lpn 0 cap_array
@MASTER_PART@
"""

MASTER_PART = """
* Master, driven in phase with the slave
vrp   rp 0 dc {vcm} ac 0.5
vrn   rn 0 dc {vcm} ac -0.5
rrp   rp refp 1k
rrn   rn refn 1k
xmaster refp refn lpp lpn ap an vcm vtune vdd vbn vbp vdd 0 master
"""

AC_DRIVE = """\
vsp   sp 0 dc {vcm} ac 0.5
vsn   sn 0 dc {vcm} ac -0.5"""

# Same searches as the ladder bench: the slave to -3.0 dB, then the master to
# quadrature within 30 % of it, which is the value the loop holds.
TUNE_CONTROL = """\
.control
set lo = 3e-6
set hi = 24e-6
repeat 10
  let it = sqrt($lo * $hi)
  alter itune dc = it
  ac lin 10 200k 2meg
  let resp = db(v(outp) - v(outn))
  let rel = resp[9] - resp[0]
  if rel > -3.0
    set hi = "$&it"
  else
    set lo = "$&it"
  end
end
let it = sqrt($lo * $hi)
set it_slave = "$&it"
let it_ua = it * 1e6
echo "itune_slave_ua = $&it_ua"

let lo_master = $it_slave / 1.3
let hi_master = $it_slave * 1.3
set lo = "$&lo_master"
set hi = "$&hi_master"
repeat 7
  let it = sqrt($lo * $hi)
  alter itune dc = it
  ac lin 1 2meg 2meg
  let lag = 180 / pi * ph((v(lpp) - v(lpn)) / (v(refp) - v(refn)))
  if lag < -90
    set lo = "$&it"
  else
    set hi = "$&it"
  end
end
let it = sqrt($lo * $hi)
alter itune dc = it
let it_ua = it * 1e6
echo "itune_ua = $&it_ua"
@AFTER@
.endc
.end
"""

GAIN_AT = """\
ac lin 1 @FREQ@ @FREQ@
let gain = mag(v(outp) - v(outn))
echo "gain_@INDEX@ = $&gain"
"""

RESPONSE_AFTER = """\
ac dec 100 10k 100meg
let magnitude = mag(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata response.txt magnitude
"""

# KLU gives no .noise, so the noise deck names the sparse solver.
NOISE_AFTER = """\
noise v(outp, outn) vsp dec @POINTS@ @LOW@ @HIGH@ 1
setplot noise2
print all > noise_devices.txt
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
"""

TRAN_CONTROL = """\
.tran @STEP@ @STOP@ 0 @STEP@
.control
save v(outp) v(outn)
run
set wr_singlescale
set wr_vecnames
let vout = v(outp) - v(outn)
linearize vout
wrdata tone.txt vout
.endc
.end
"""


def _fill(text, **fields):
    for name, value in fields.items():
        text = text.replace(f"@{name.upper()}@", str(value))
    if re.search(r"@[A-Z_]+@", text):
        raise SweepError(f"deck template left a field unfilled: {re.search(r'@[A-Z_]+@', text).group()}")
    return text


def fit_model(folder):
    """Sweeps and fit of one gm_cell at this corner, as the model bench makes them.

    Returns a netlist with the fitted model in place of gm_cell, and the fit quality.
    """
    sys.path.insert(0, str(ROOT / "model"))
    import bench
    import fit

    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        bench.run_ngspice(str(folder), "cell_cm", bench.cell_deck(header, netlist))
        common = fit.read_table(str(folder / "cell_cm"), ["v-sweep", "v(cmc)", "i(vop)", "i(von)"])
        vcmc = fit.fit_common_mode({"cm_vcmc": common[:, 1], "cm_current": common[:, 2] + common[:, 3]})["v_cmc0"]
        bench.run_ngspice(str(folder), "cell", bench.cell_deck(header, netlist, vcmc))
        parameters, quality = fit.fit(fit.read_sweeps(str(folder), bench.ITUNES))
        others = bench.strip_subckt(Path(netlist).read_text(), "gm_cell")
    except (bench.BenchError, fit.FitError, OSError) as error:
        raise SweepError(f"model fit: {error}") from None
    path = folder / "model_cells.spice"
    path.write_text(others + "\n" + bench.MODEL_CELL.format(card=fit.model_card(parameters)))
    return path, quality


class Cells:
    """The slave's and master's cells: the transistors as signoff gives them, or the fitted model."""

    def __init__(self, mode, folder):
        if mode not in CELL_MODES:
            raise SweepError(f"cell mode {mode!r} is not one of {', '.join(CELL_MODES)}")
        self.mode = mode
        self.quality = {}
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        if mode == "model":
            self.netlist, self.quality = fit_model(folder / "fit")


def deck(cells, title, drive, control, itune="6u", master=False, options=""):
    return _fill(FIXTURE, title=title, header=os.environ["SIGNOFF_HEADER"], netlist=cells.netlist,
                 slave=ROOT / "spice" / "slave.sp", master=ROOT / "spice" / "master.sp",
                 options=options, itune=itune,
                 drive=drive, master_part=MASTER_PART if master else "") + control


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
DEVICE_TOTAL = re.compile(r"\.(nsg13_hv_nmos|nsg13_hv_pmos|nr\d+)$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)", re.IGNORECASE | re.MULTILINE)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def simulate(folder, text, outputs):
    """Run one deck in its own folder; return the figures it echoed."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(text)
    # The kit's .spiceinit must not sit here, because signoff's own loads the devices.
    result = subprocess.run(["ngspice", "-b", "-o", "deck.log", "deck.sp"], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = (folder / "deck.log").read_text(errors="replace") if (folder / "deck.log").exists() else ""
    if result.returncode != 0:
        raise SweepError(f"{folder.name}: ngspice exited {result.returncode}")
    error = ERROR_LINE.search(log)
    if error:
        line = log[error.start():].splitlines()[0].strip()
        raise SweepError(f"{folder.name}: {line}")
    for name in outputs:
        if not (folder / name).is_file():
            raise SweepError(f"{folder.name}: ngspice wrote no {name}")
    figures = {}
    for name, field in FIGURE_LINE.findall(log):
        try:
            figures[name] = float(field)
        except ValueError:
            raise SweepError(f"{folder.name}: {name} = {field} is not a number") from None
    return figures


def tune(folder, cells, frequencies=(), after="", outputs=(), options=""):
    """Tuning searches, then gains at the frequencies and whatever follows."""
    gains = "".join(_fill(GAIN_AT, freq=f"{freq:.6g}", index=index)
                    for index, freq in enumerate(frequencies))
    text = deck(cells, "Slave and master, tuning held at quadrature", AC_DRIVE,
                _fill(TUNE_CONTROL, after=gains + after), master=True, options=options)
    figures = simulate(folder, text, outputs)
    for name in ["itune_slave_ua", "itune_ua"] + [f"gain_{index}" for index in range(len(frequencies))]:
        if name not in figures:
            raise SweepError(f"{folder.name}: the search printed no {name}")
    itune = figures["itune_ua"]
    if not 1.0 < itune < 50.0:
        raise SweepError(f"{folder.name}: tuning current of {itune:.4g} uA is out of range")
    gains = [figures[f"gain_{index}"] for index in range(len(frequencies))]
    if not all(gain > 0 for gain in gains):
        raise SweepError(f"{folder.name}: a gain reads zero")
    return itune, gains


def tone_drive(parts):
    """Sources for tones given as (frequency, differential peak volts)."""
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        node = f"s{side}"
        for index, (freq, peak) in enumerate(parts):
            lower = f"s{side}{index + 1}"
            lines.append(f"vs{side}{index + 1}  {node} {lower} dc 0 sin(0 {sign * peak / 2:.6g} {freq:.6g})")
            node = lower
        lines.append(f"vs{side}0  {node} 0 dc {{vcm}}")
    return "\n".join(lines)


def run_tone(folder, cells, itune, parts):
    text = deck(cells, "Slave at held tuning, tone drive", tone_drive(parts),
                _fill(TRAN_CONTROL, step=f"{STEP_S:.6g}", stop=f"{SETTLE_S + WINDOW_S:.6g}"),
                itune=f"{itune:.6g}u")
    simulate(folder, text, ["tone.txt"])
    return folder / "tone.txt"


def parallel(jobs):
    """Run (key, call) pairs, SWEEP_JOBS (1 or 2) at a time; return key -> result or exception."""
    results = {}
    jobs_allowed = os.environ.get("SWEEP_JOBS", "2")
    if jobs_allowed not in ("1", "2"):
        raise SweepError(f"SWEEP_JOBS={jobs_allowed} is not 1 or 2")
    with ThreadPoolExecutor(max_workers=int(jobs_allowed)) as pool:
        futures = {key: pool.submit(call) for key, call in jobs}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (SweepError, MeasureError) as error:
                results[key] = error
    return results


# ---------------------------------------------------------------------------
# Sweeps
# ---------------------------------------------------------------------------
class Record:
    """Figures for signoff and the table of every point, failures included."""

    def __init__(self, folder, kind, cells):
        self.folder = folder
        self.kind = kind
        self.lines = [f"{kind} sweep, corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
                      f"cells: {cells.mode}"]
        self.figures = {}
        for name, value in cells.quality.items():
            self.lines.append(f"model fit {name:<18} {value:10.4g}")
            self.figures[name] = value
        self.failed = []
        self.data = []

    def row(self, text):
        self.lines.append(text)

    def miss(self, point, error):
        self.failed.append(point)
        self.lines.append(f"{point:<28} failed: {error}")

    def finish(self):
        (self.folder / f"{self.kind}_table.txt").write_text("\n".join(self.lines) + "\n")
        if self.data:
            (self.folder / f"{self.kind}_points.txt").write_text("\n".join(self.data) + "\n")
        print("\n".join(self.lines), file=sys.stderr)
        for name, value in self.figures.items():
            print(f"{name} = {value:.6g}")
        if self.failed:
            print(f"sweeps.py: {len(self.failed)} point(s) failed: {', '.join(self.failed)}", file=sys.stderr)
            return 1
        return 0


def check_cells(cells, folder, record):
    """Transistor cells for the check points, or None where none are run."""
    if cells.mode == "transistor":
        record.row("transistor check not run: the sweep itself runs on the transistors")
        return None
    if os.environ.get("SIGNOFF_CORNER") not in CHECK_CORNERS:
        record.row(f"transistor check not run at this corner, only at {', '.join(CHECK_CORNERS)}")
        return None
    return Cells("transistor", folder)


def sweep_noise(folder, cells, record):
    if cells.mode != "transistor":
        raise SweepError("the noise estimate runs on the transistors only")
    itune, _ = tune(folder / "tune", cells)

    # Slave alone, so that no master device reaches the output through the shared bias lines
    control = ".control\n" + _fill(NOISE_AFTER, points=NOISE_POINTS, low=f"{NOISE_SPAN_HZ[0]:.6g}",
                                    high=f"{NOISE_SPAN_HZ[1]:.6g}") + ".endc\n.end\n"
    run = folder / "noise"
    simulate(run, deck(cells, "Slave output noise at held tuning", AC_DRIVE, control,
                       itune=f"{itune:.6g}u", options="sparse"),
             ["noise.txt", "noise_devices.txt"])
    freq, density = sweep_measure.read_spectrum(run / "noise.txt", ("frequency", "onoise_spectrum"))
    figures = sweep_measure.noise_figures(freq, density)

    # Device shares, and any that the kit makes negative (nan in the rms)
    shares = []
    broken = []
    for line in (run / "noise_devices.txt").read_text().splitlines():
        if " = " not in line or not line.startswith("onoise_total_"):
            continue
        name, field = line.rsplit(" = ", 1)
        try:
            value = float(field)
        except ValueError:
            broken.append(name)
            continue
        if not value >= 0:
            broken.append(name)
        elif DEVICE_TOTAL.search(name):
            shares.append((value, name[len("onoise_total_"):]))
    if not shares:
        raise SweepError("noise_devices.txt: no device contributions")

    record.figures["itune_ua"] = itune
    record.figures.update(figures)
    record.figures["noise_bad_devices"] = len(broken)
    record.row(f"tuning held at {itune:.4g} uA (master in quadrature at 2.00 MHz)")
    for name, value in figures.items():
        record.row(f"{name:<28} {value:10.4g}")
    record.row("largest device totals as ngspice prints them (uVrms), which do not add up to the output total:")
    for value, name in sorted(shares, reverse=True)[:8]:
        record.row(f"  {name:<40} {1e6 * value:8.2f}")
    for name in broken:
        record.miss(name, "negative or nan noise contribution")


def sweep_thd(folder, cells, record):
    frequencies = sorted(set(FREQUENCIES_HZ) | {AMPLITUDE_HZ})
    itune, gains = tune(folder / "tune", cells, frequencies)
    gain = dict(zip(frequencies, gains))
    record.figures["itune_ua"] = itune
    record.row(f"tuning held at {itune:.4g} uA (master in quadrature at 2.00 MHz)")

    points = [(AMPLITUDE_HZ, level) for level in AMPLITUDES_MVPP]
    points += [(freq, FREQUENCY_MVPP) for freq in FREQUENCIES_HZ if freq != AMPLITUDE_HZ]

    def job(freq, level, use=cells, tag=""):
        name = f"thd{tag}_{level}mvpp_{freq / 1e3:g}khz"
        peak = level / 2e3 / gain[freq]
        return lambda: sweep_measure.tone_figures(run_tone(folder / name, use, itune, [(freq, peak)]),
                                                  freq, WINDOW_S)

    results = parallel([((freq, level), job(freq, level)) for freq, level in points])
    record.row(f"{'point':<28} {'vout (mVpp)':>12} {'THD (dBc)':>10}")
    for freq, level in points:
        point = f"{level} mVpp, {freq / 1e3:g} kHz"
        result = results[(freq, level)]
        if isinstance(result, Exception):
            record.miss(point, result)
            continue
        record.row(f"{point:<28} {result['vout_mvpp']:12.1f} {result['thd_dbc']:10.2f}")
        record.data.append(f"{freq:.6g} {level} {result['vout_mvpp']:.6g} {result['thd_dbc']:.6g}")
        record.figures[f"thd_{level}mvpp_{freq / 1e3:g}k_dbc"] = result["thd_dbc"]
        record.figures[f"vout_{level}mvpp_{freq / 1e3:g}k_mvpp"] = result["vout_mvpp"]

    # Check point on the transistors
    check = check_cells(cells, folder, record)
    if check is None:
        return
    freq, level = AMPLITUDE_HZ, FREQUENCY_MVPP
    try:
        itune_check, gains_check = tune(folder / "tune_check", check, [freq])
        peak = level / 2e3 / gains_check[0]
        path = run_tone(folder / "thd_check", check, itune_check, [(freq, peak)])
        result = sweep_measure.tone_figures(path, freq, WINDOW_S)
    except (SweepError, MeasureError) as error:
        record.miss("transistor check", error)
        return
    model = results[(freq, level)]
    record.row(f"transistor check at {level} mVpp, {freq / 1e3:g} kHz: THD {result['thd_dbc']:.2f} dBc")
    if not isinstance(model, Exception):
        record.figures["check_thd_diff_db"] = model["thd_dbc"] - result["thd_dbc"]
        record.row(f"  model less transistors: {model['thd_dbc'] - result['thd_dbc']:+.2f} dB")


def sweep_im3(folder, cells, record):
    low, high = IM3_TONES_HZ
    itune, gains = tune(folder / "tune", cells, IM3_TONES_HZ)
    record.figures["itune_ua"] = itune
    record.row(f"tuning held at {itune:.4g} uA (master in quadrature at 2.00 MHz)")

    def job(level, use, run_gains, run_itune, tag=""):
        parts = [(freq, level / 2e3 / gain) for freq, gain in zip(IM3_TONES_HZ, run_gains)]
        return lambda: sweep_measure.im3_figures(
            run_tone(folder / f"im3{tag}_{level}mvpp", use, run_itune, parts), low, high, WINDOW_S)

    results = parallel([(level, job(level, cells, gains, itune)) for level in IM3_LEVELS_MVPP])
    record.row(f"tones {low / 1e6:g} and {high / 1e6:g} MHz, equal at the output")
    record.row(f"{'level per tone':<28} {'tone (mVpp)':>12} {'2f1-f2':>8} {'2f2-f1':>8} {'IM3 (dBc)':>10}")
    for level in IM3_LEVELS_MVPP:
        result = results[level]
        point = f"{level} mVpp"
        if isinstance(result, Exception):
            record.miss(point, result)
            continue
        record.row(f"{point:<28} {result['tone_mvpp']:12.1f} {result['im3_low_dbc']:8.2f} "
                   f"{result['im3_high_dbc']:8.2f} {result['im3_dbc']:10.2f}")
        record.figures[f"im3_{level}mvpp_dbc"] = result["im3_dbc"]
        record.figures[f"tone_{level}mvpp_mvpp"] = result["tone_mvpp"]

    check = check_cells(cells, folder, record)
    if check is None:
        return
    level = IM3_LEVELS_MVPP[-1]
    try:
        itune_check, gains_check = tune(folder / "tune_check", check, IM3_TONES_HZ)
        result = job(level, check, gains_check, itune_check, tag="_check")()
    except (SweepError, MeasureError) as error:
        record.miss("transistor check", error)
        return
    record.row(f"transistor check at {level} mVpp per tone: IM3 {result['im3_dbc']:.2f} dBc")
    model = results[level]
    if not isinstance(model, Exception):
        record.figures["check_im3_diff_db"] = model["im3_dbc"] - result["im3_dbc"]
        record.row(f"  model less transistors: {model['im3_dbc'] - result['im3_dbc']:+.2f} dB")


def _response(folder, cells):
    tune(folder, cells, after=RESPONSE_AFTER, outputs=["response.txt"])
    freq, magnitude = sweep_measure.read_spectrum(folder / "response.txt", ("frequency", "magnitude"))
    return freq, magnitude, sweep_measure.response_figures(freq, magnitude)


def sweep_response(folder, cells, record):
    freq, magnitude, figures = _response(folder / "response", cells)
    record.figures.update(figures)
    record.row(f"ideal: order {sweep_measure.ORDER}, {sweep_measure.STOPBAND_DB:g} dB stopband, "
               f"edge {sweep_measure.ideal_edge_hz() / 1e6:.4g} MHz")
    for name, value in figures.items():
        record.row(f"{name:<28} {value:10.4g}")

    check = check_cells(cells, folder, record)
    if check is None:
        return
    try:
        _, _, reference = _response(folder / "response_check", check)
    except (SweepError, MeasureError) as error:
        record.miss("transistor check", error)
        return
    for name in ("gain_2m_db", "gain_7m_db"):
        difference = figures[name] - reference[name]
        record.figures[f"check_{name[:-3]}_diff_db"] = difference
        record.row(f"transistor check {name}: {reference[name]:.3f} dB, model less transistors {difference:+.3f} dB")


SWEEPS = {"noise": sweep_noise, "thd": sweep_thd, "im3": sweep_im3, "response": sweep_response}


def main(argv):
    if len(argv) != 2 or argv[1] not in SWEEPS:
        print(f"usage: sweeps.py {'|'.join(SWEEPS)}", file=sys.stderr)
        return 2
    kind = argv[1]
    try:
        folder = measure.signoff_dir()
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(name):
                raise SweepError(f"{name} is not set")
        cells = Cells(os.environ.get("SWEEP_CELLS", "transistor"), folder)
        record = Record(folder, kind, cells)
        SWEEPS[kind](folder, cells, record)
    except (SweepError, MeasureError, OSError) as error:
        print(f"sweeps.py: {error}", file=sys.stderr)
        return 1
    return record.finish()


if __name__ == "__main__":
    sys.exit(main(sys.argv))
