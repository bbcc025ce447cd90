# ---------------------------------------------------------------------------
# fit.py   Parameter fit of the gm_cell Verilog-A model
# ---------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
from scipy.optimize import least_squares

# Bench conditions
# The tuning diode of the sweeps is one 16 um / 2 um unit against the 32 um
# of each V_B source's mirror PMOS, so the V_B source carries twice itune.
MIRROR_RATIO = 2.0
V_SMOOTH     = 5e-3
VOUT_CM      = 1.45
FIT_HZ_MAX   = 10e6
I_REF        = 10e-6
I_TAIL       = 20e-6
CUTOFF_HZ    = 2e6
LOW_INDEX    = 0          # index of the lowest ac frequency, 20 kHz

# Acceptance of a fit
MAX_RMS_PCT        = 3.0
MAX_PHASE_ERR_DEG  = 0.3
MAX_SLOPE_DIFF_PCT = 5.0

# Physical ranges of the fitted parameters
RANGES = {
    "beta_mirror": (1e-6,   1e-2),
    "vt_mirror":   (0.2,    1.5),
    "r_vb":        (1e3,    1e6),
    "n_vb":        (0.3,    1.5),
    "m_vb":        (-0.3,   0.3),
    "c_vb":        (0.0,    2e-12),
    "k_quad":      (1e-6,   1e-3),
    "v_range":     (0.05,   2.0),
    "tau_out":     (0.0,    5e-9),
    "g_out":       (0.0,    5e-6),
    "c_out":       (0.0,    1e-12),
    "c_in":        (0.0,    1e-12),
    "g_cmc":       (1e-7,   1e-3),
    "v_cmc0":      (0.2,    2.0),
}


class FitError(Exception):
    pass


# ---------------------------------------------------------------------------
# Sweep files
# ---------------------------------------------------------------------------
def read_table(path, columns):
    """Read a wrdata file whose header names exactly the given columns."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: sweep file missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise FitError(f"{path}: no data rows")
    if lines[0] != list(columns):
        raise FitError(f"{path}: columns {lines[0]} where {list(columns)} were expected")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise FitError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(columns):
        raise FitError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: value not finite")
    return data


def ac_columns(names):
    """wrdata writes the real and imaginary part of each complex vector."""
    columns = ["frequency"]
    for name in names:
        columns += [name, name]
    return columns


def complex_columns(data, count):
    return [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def read_sweeps(folder, itunes):
    """Read every sweep of the cell bench into plain arrays."""
    sweeps = {"itune": np.asarray(itunes, dtype=float)}

    common = read_table(os.path.join(folder, "cell_cm"), ["v-sweep", "v(cmc)", "i(vop)", "i(von)"])
    sweeps["cm_vcmc"] = common[:, 1]
    sweeps["cm_current"] = common[:, 2] + common[:, 3]

    tune = read_table(os.path.join(folder, "cell_tune"), ["i-sweep", "v(vdd)", "v(vtune)"])
    sweeps["tune_current"] = tune[:, 0]
    sweeps["tune_vsg"] = tune[:, 1] - tune[:, 2]

    transfers = []
    for k in range(len(itunes)):
        table = read_table(os.path.join(folder, f"cell_dc_{k}"), ["v-sweep", "v(id)", "i(vop)", "i(von)"])
        transfers.append((table[:, 1], table[:, 2] - table[:, 3]))
    sweeps["transfer"] = transfers

    names = ["i(vop)", "i(von)", "i(vmp)", "i(vmn)"]
    frequency = None
    g_list, yin_list, yout_list = [], [], []
    for k in range(len(itunes)):
        driven_in = read_table(os.path.join(folder, f"cell_acin_{k}"), ac_columns(names))
        driven_out = read_table(os.path.join(folder, f"cell_acout_{k}"), ac_columns(names))
        if frequency is None:
            frequency = driven_in[:, 0]
        if driven_in.shape[0] != frequency.size or not np.allclose(driven_in[:, 0], frequency) \
                or not np.allclose(driven_out[:, 0], frequency):
            raise FitError(f"sweep {k}: frequency grids differ")
        outp, outn, inp, inn = complex_columns(driven_in, 4)
        g_list.append(outp - outn)
        yin_list.append(inp - inn)
        outp, outn, _, _ = complex_columns(driven_out, 4)
        yout_list.append(-(outp - outn))
    sweeps["frequency"] = frequency
    sweeps["g"] = np.array(g_list)
    sweeps["y_in"] = np.array(yin_list)
    sweeps["y_out"] = np.array(yout_list)
    return sweeps


# ---------------------------------------------------------------------------
# Model equations
# ---------------------------------------------------------------------------
def softplus(x, smooth=V_SMOOTH):
    x = np.asarray(x, dtype=float)
    return np.where(x > 0, x + smooth * np.log1p(np.exp(-np.abs(x) / smooth)),
                    smooth * np.log1p(np.exp(-np.abs(x) / smooth)))


def square_law(k, overdrive):
    return k * softplus(overdrive) ** 2


def mirror_current(p, vsg):
    return square_law(0.5 * p["beta_mirror"], np.asarray(vsg) - p["vt_mirror"])


def vb_source(p, current):
    """V_B and its small-signal resistance at a V_B source current.

    ln V_B is a quadratic in ln I, which follows the triode and the
    follower over the tuning range better than one power does.
    """
    current = np.maximum(np.asarray(current, dtype=float), 1e-12)
    x = np.log(current / p["i_ref"])
    v_b = p["r_vb"] * p["i_ref"] * np.exp(p["n_vb"] * x + p["m_vb"] * x * x)
    return v_b, (p["n_vb"] + 2 * p["m_vb"] * x) * v_b / current


def quad_gm(p, v_b):
    """gm of an offset device and of a follower device at balance.

    In square law the four devices share the tail, so the follower side
    runs at an overdrive a with 2 (a + V_B)^2 + 2 a^2 = I_tail / K.
    """
    spread = np.maximum(p["i_tail"] / p["k_quad"] - np.square(v_b), np.square(v_b))
    overdrive = 0.5 * (np.sqrt(spread) - v_b)
    gm_follower = 2 * p["k_quad"] * overdrive
    return gm_follower + 2 * p["k_quad"] * v_b, gm_follower


def cell_g(p, current, frequency):
    """Complex G of the cell at a V_B source current and frequencies."""
    v_b, r_vb_small = vb_source(p, current)
    gm_offset, gm_follower = quad_gm(p, v_b)
    s = 2j * np.pi * np.asarray(frequency)
    lag = 1 / (1 + s * p["c_vb"] * r_vb_small)
    return (gm_offset * lag - gm_follower) / (1 + s * p["tau_out"])


def cell_transfer(p, current, vid):
    """Large-signal differential output current at dc."""
    v_b, _ = vb_source(p, current)
    return 2 * p["k_quad"] * v_b * p["v_range"] * np.tanh(np.asarray(vid) / p["v_range"])


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------
def fit_mirror(sweeps):
    current = MIRROR_RATIO * sweeps["tune_current"]
    vsg = sweeps["tune_vsg"]
    if np.any(current <= 0) or np.any(np.diff(vsg) <= 0):
        raise FitError("tuning diode voltage does not rise with its current")
    slope, intercept = np.polyfit(vsg, np.sqrt(current), 1)
    if slope <= 0:
        raise FitError("tuning mirror fit has no positive slope")
    return {"beta_mirror": 2 * slope ** 2, "vt_mirror": -intercept / slope}


def fit_common_mode(sweeps):
    vcmc, current = sweeps["cm_vcmc"], sweeps["cm_current"]
    crossings = np.nonzero(np.diff(np.sign(current)) != 0)[0]
    if crossings.size != 1:
        raise FitError(f"common-mode current crosses zero {crossings.size} times over the cmc sweep")
    k = crossings[0]
    slope = (current[k + 1] - current[k]) / (vcmc[k + 1] - vcmc[k])
    v_zero = vcmc[k] - current[k] / slope
    # i(vop) + i(von) is the current pushed into both held outputs, and a
    # higher cmc sinks more, so each side's g_cmc is minus half the slope.
    return {"g_cmc": -0.5 * slope, "v_cmc0": v_zero}


def cutoff_index(sweeps):
    k = int(np.argmin(np.abs(sweeps["frequency"] - CUTOFF_HZ)))
    if abs(sweeps["frequency"][k] / CUTOFF_HZ - 1) > 1e-3:
        raise FitError("the ac grid has no point at 2 MHz")
    return k


def check_data(sweeps):
    g_low = sweeps["g"][:, LOW_INDEX].real
    if np.any(g_low <= 0):
        raise FitError("G at low frequency is not positive")
    if np.any(np.diff(g_low) <= 0):
        raise FitError("G does not rise with the tuning current")
    for k, (vid, current) in enumerate(sweeps["transfer"]):
        zero = int(np.argmin(np.abs(vid)))
        if abs(vid[zero]) > 1e-9:
            raise FitError(f"transfer {k} has no point at zero input")
        if zero == 0 or zero == vid.size - 1:
            raise FitError(f"transfer {k} does not span zero input")
        slope = (current[zero + 1] - current[zero - 1]) / (vid[zero + 1] - vid[zero - 1])
        difference = 100 * (slope / g_low[k] - 1)
        if abs(difference) > MAX_SLOPE_DIFF_PCT:
            raise FitError(f"sweep {k}: dc slope and G at low frequency differ by {difference:.1f} %")


def offset_pct(sweeps):
    """Largest output current at zero input, in % of its transfer's largest.

    The model is symmetric and has no offset, so it holds only where this
    is small.
    """
    worst = 0.0
    for vid, current in sweeps["transfer"]:
        zero = int(np.argmin(np.abs(vid)))
        worst = max(worst, 100 * abs(current[zero]) / np.max(np.abs(current)))
    return worst


def fit_core(sweeps, mirror):
    """V_B source law from G at low frequency."""
    currents = mirror_current(mirror, np.interp(sweeps["itune"], sweeps["tune_current"], sweeps["tune_vsg"]))
    g_low = sweeps["g"][:, LOW_INDEX].real
    m_vb, n_vb, log_g = np.polyfit(np.log(currents / I_REF), np.log(g_low), 2)
    return {"n_vb": float(n_vb), "m_vb": float(m_vb), "g_ref": float(math.exp(log_g))}, currents


def with_quad(p, k_quad):
    """K and the V_B source resistance that keep G at the reference current."""
    return dict(p, k_quad=k_quad, r_vb=p["g_ref"] / (2 * k_quad * p["i_ref"]))


def fit_dynamics(sweeps, p, currents):
    """K, the lag of the offset gates and the output pole from the complex G.

    K sets how the tail splits between the offset and the follower devices,
    and so how much of G lags, which the phase over the tuning range shows.
    """
    frequency = sweeps["frequency"]
    use = frequency <= FIT_HZ_MAX

    def model(vector):
        return dict(with_quad(p, math.exp(vector[0])), c_vb=math.exp(vector[1]), tau_out=math.exp(vector[2]))

    def residual(vector):
        q = model(vector)
        parts = []
        for k, current in enumerate(currents):
            measured = sweeps["g"][k, use]
            modelled = cell_g(q, current, frequency[use])
            ratio = modelled / cell_g(q, current, frequency[:1]) / (measured / measured[0])
            parts += [np.log(np.abs(ratio)), np.angle(ratio)]
        return np.concatenate(parts)

    best = None
    for k_start in (10e-6, 40e-6, 160e-6):
        vector = np.log([k_start, 50e-15, 0.3e-9])
        result = least_squares(residual, vector, method="trf", xtol=1e-12, ftol=1e-12, max_nfev=2000)
        if best is None or result.cost < best.cost:
            best = result
    q = model(best.x)
    return {name: q[name] for name in ("k_quad", "r_vb", "c_vb", "tau_out")}


def fit_range(sweeps, p, currents):
    """Input range of the tanh compression, up to the peak of each transfer."""
    def residual(vector):
        q = dict(p, v_range=math.exp(vector[0]))
        parts = []
        for k, (vid, measured) in enumerate(sweeps["transfer"]):
            peak = np.abs(vid[np.argmax(np.abs(measured) * (vid > 0))])
            use = np.abs(vid) <= peak
            parts.append((cell_transfer(q, currents[k], vid[use]) - measured[use]) / np.max(np.abs(measured)))
        return np.concatenate(parts)

    result = least_squares(residual, [math.log(0.4)], method="trf")
    return {"v_range": math.exp(result.x[0])}


def fit_ports(sweeps):
    """Output conductance and capacitance, and input capacitance, each side."""
    frequency = sweeps["frequency"]
    k = cutoff_index(sweeps)
    omega = 2 * np.pi * frequency[k]
    # Each side is driven with 0.5 V, so one side's admittance is half the
    # difference current over 0.5 V.
    y_out = sweeps["y_out"] / 2 / 0.5
    y_in = sweeps["y_in"] / 2 / 0.5
    return {
        "g_out": float(np.mean(y_out[:, 0].real)),
        "c_out": float(np.mean(y_out[:, k].imag) / omega),
        "c_in":  float(np.mean(y_in[:, k].imag) / omega),
    }


def fit_quality(sweeps, p, currents):
    frequency = sweeps["frequency"]
    k = cutoff_index(sweeps)
    errors, phase_errors = [], []
    for n, current in enumerate(currents):
        modelled = cell_g(p, current, frequency[[LOW_INDEX, k]])
        measured = sweeps["g"][n, [LOW_INDEX, k]]
        errors += list(np.abs(modelled) / np.abs(measured) - 1)
        phase_errors.append(math.degrees(np.angle(modelled[1] / measured[1])))
    rms_pct = 100 * math.sqrt(float(np.mean(np.square(errors))))
    return rms_pct, max(abs(e) for e in phase_errors)


def check_ranges(p):
    for name, (low, high) in RANGES.items():
        if not (low <= p[name] <= high):
            raise FitError(f"fitted {name} = {p[name]:.4g} outside its physical range {low:g} to {high:g}")


def fit(sweeps):
    """Every model parameter from the sweeps, with its fit quality."""
    check_data(sweeps)
    p = {"v_smooth": V_SMOOTH, "vout_cm": VOUT_CM, "i_ref": I_REF, "i_tail": I_TAIL}
    mirror = fit_mirror(sweeps)
    p.update(mirror)
    p.update(fit_common_mode(sweeps))
    core, currents = fit_core(sweeps, mirror)
    p.update(core)
    p.update(fit_dynamics(sweeps, p, currents))
    p.update(fit_range(sweeps, p, currents))
    p.update(fit_ports(sweeps))
    check_ranges(p)
    rms_pct, phase_err = fit_quality(sweeps, p, currents)
    if rms_pct > MAX_RMS_PCT:
        raise FitError(f"G fit error {rms_pct:.2f} % rms, more than {MAX_RMS_PCT} %")
    if phase_err > MAX_PHASE_ERR_DEG:
        raise FitError(f"phase fit error {phase_err:.3f} degrees at 2 MHz, more than {MAX_PHASE_ERR_DEG}")
    quality = {"fit_rms_pct": rms_pct, "fit_phase_err_deg": phase_err, "offset_pct": offset_pct(sweeps)}
    return p, quality


# ---------------------------------------------------------------------------
# Model card
# ---------------------------------------------------------------------------
MODEL_PARAMETERS = ["beta_mirror", "vt_mirror", "r_vb", "n_vb", "m_vb", "i_ref", "c_vb", "k_quad",
                    "i_tail", "v_range", "v_smooth", "tau_out", "g_out", "c_out", "vout_cm", "g_cmc",
                    "v_cmc0", "c_in"]


def model_card(p, name="gm_cell_fit"):
    lines = [f".model {name} gm_cell"]
    for key in MODEL_PARAMETERS:
        lines.append(f"+ {key:<12} = {p[key]:.8e}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) < 2:
        print("usage: fit.py FOLDER ITUNE...", file=sys.stderr)
        return 2
    itunes = [float(value) for value in arguments[1:]]
    try:
        p, quality = fit(read_sweeps(arguments[0], itunes))
    except FitError as error:
        print(f"fit.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(model_card(p))
    for key, value in quality.items():
        print(f"* {key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
