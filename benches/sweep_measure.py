# ---------------------------------------------------------------------------
# sweep_measure.py   Noise, distortion and response figures of the sweeps
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
from scipy import optimize, signal

import measure
from measure import MeasureError

BOLTZMANN   = 1.380649e-23
MIN_POINTS  = 3

# Filter targets
REFERENCE_HZ   = 200e3
CUTOFF_HZ      = 2.0e6
CUTOFF_DB      = -3.0
ORDER          = 3
STOPBAND_DB    = 40.0          # prototype of the ladder
STOPBAND_SPAN  = (7e6, 40e6)
PASSBAND_SPAN  = (10e3, 2.0e6)

# Noise
DENSITY_HZ     = (200e3, 1.0e6)
NOISE_SPANS    = ((10e3, 1.0e6), (10e3, 2.0e6))
FULL_SCALE_VPP = 0.2


# ---------------------------------------------------------------------------
# Frequency tables
# ---------------------------------------------------------------------------
def read_spectrum(path, columns):
    """Read a wrdata file whose first column is a rising frequency."""
    path = Path(path)
    lines = measure.read_lines(path)

    # Header
    _, header = lines[0]
    if [name.lower() for name in header] != [name.lower() for name in columns]:
        raise MeasureError(f"{path}: header names {' '.join(header)}, expected {' '.join(columns)}")

    # Rows
    data = measure.parse_rows(path, lines[1:], len(columns))
    if not (data[0, 0] > 0 and np.all(np.diff(data[:, 0]) > 0)):
        raise MeasureError(f"{path}: frequency does not rise from above zero")
    return tuple(data[:, column].copy() for column in range(len(columns)))


def _inside(freq, low, high):
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9):
        raise MeasureError(f"span {low:.6g} to {high:.6g} Hz is not inside the table, "
                           f"{freq[0]:.6g} to {freq[-1]:.6g} Hz")


def log_interpolate(freq, values, at):
    """Value at one frequency, straight on log-log axes between table points."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    _inside(freq, at, at)
    if np.any(values <= 0):
        raise MeasureError("a value to interpolate on a log scale is not positive")
    return float(np.exp(np.interp(math.log(at), np.log(freq), np.log(values))))


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def integrated_rms(freq, density, low, high):
    """rms of a density in V/sqrt(Hz) from low to high, power summed in linear frequency."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    _inside(freq, low, high)
    if not high > low:
        raise MeasureError(f"noise span {low:.6g} to {high:.6g} Hz is empty")
    if np.any(density <= 0):
        raise MeasureError("noise density is not positive")

    # Power density is taken as a power law between points, exact for white and 1/f^n parts.
    inner = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inner], [high]))
    power = np.array([log_interpolate(freq, density, point) for point in points]) ** 2
    total = 0.0
    for first, second, start, end in zip(points[:-1], points[1:], power[:-1], power[1:]):
        slope = math.log(end / start) / math.log(second / first)
        if abs(slope + 1) < 1e-9:
            total += start * first * math.log(second / first)
        else:
            total += start * first / (slope + 1) * ((second / first) ** (slope + 1) - 1)
    return math.sqrt(total)


def _label(freq):
    return f"{freq / 1e6:g}m" if freq >= 1e6 else f"{freq / 1e3:g}k"


def noise_figures(freq, density):
    results = {}
    for at in DENSITY_HZ:
        results[f"vn_{_label(at)}_nv"] = 1e9 * log_interpolate(freq, density, at)
    for low, high in NOISE_SPANS:
        results[f"vn_{_label(low)}_{_label(high)}_uv"] = 1e6 * integrated_rms(freq, density, low, high)
    widest = 1e-6 * results[f"vn_{_label(NOISE_SPANS[-1][0])}_{_label(NOISE_SPANS[-1][1])}_uv"]
    results["dr_db"] = measure.db20(FULL_SCALE_VPP / (2 * math.sqrt(2)) / widest)
    return results


def thermal_density(resistance, kelvin):
    return math.sqrt(4 * BOLTZMANN * kelvin * resistance)


def rc_rms(resistance, capacitance, kelvin, low, high):
    """rms output noise of a resistor into a capacitor from low to high."""
    corner = 1 / (2 * math.pi * resistance * capacitance)
    power = 4 * BOLTZMANN * kelvin * resistance * corner * (math.atan(high / corner) - math.atan(low / corner))
    return math.sqrt(power)


# ---------------------------------------------------------------------------
# Ideal inverse Chebyshev
# ---------------------------------------------------------------------------
def _prototype(edge_hz):
    return signal.cheby2(ORDER, STOPBAND_DB, 2 * math.pi * edge_hz, btype="low", analog=True)


def _relative_db(numerator, denominator, freq):
    _, response = signal.freqs(numerator, denominator, 2 * math.pi * np.atleast_1d(freq))
    _, reference = signal.freqs(numerator, denominator, [2 * math.pi * REFERENCE_HZ])
    return 20 * np.log10(np.abs(response) / abs(reference[0]))


def ideal_edge_hz():
    """Stopband edge at which the gain at the cutoff is CUTOFF_DB relative to REFERENCE_HZ."""
    def error(edge_hz):
        return _relative_db(*_prototype(edge_hz), CUTOFF_HZ)[0] - CUTOFF_DB
    return optimize.brentq(error, 1.2 * CUTOFF_HZ, 10 * CUTOFF_HZ, xtol=1.0)


def ideal_db(freq):
    """Ideal gain relative to REFERENCE_HZ, in dB."""
    return _relative_db(*_prototype(ideal_edge_hz()), freq)


# ---------------------------------------------------------------------------
# Response against the ideal
# ---------------------------------------------------------------------------
def response_figures(freq, magnitude):
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(magnitude <= 0):
        raise MeasureError("response magnitude is not positive")
    for low, high in (PASSBAND_SPAN, STOPBAND_SPAN):
        _inside(freq, low, high)
    reference = log_interpolate(freq, magnitude, REFERENCE_HZ)
    relative = 20 * np.log10(magnitude / reference)
    ideal = ideal_db(freq)

    # Stopband, least attenuation
    stop = (freq >= STOPBAND_SPAN[0]) & (freq <= STOPBAND_SPAN[1])
    if stop.sum() < MIN_POINTS:
        raise MeasureError("too few points from 7 to 40 MHz")
    worst = int(np.argmax(np.where(stop, relative, -np.inf)))
    ideal_worst = float(-np.max(ideal[stop]))

    # Passband, largest deviation
    band = (freq >= PASSBAND_SPAN[0]) & (freq <= PASSBAND_SPAN[1])
    if band.sum() < MIN_POINTS:
        raise MeasureError("too few points from 10 kHz to 2 MHz")
    deviation = np.where(band, relative - ideal, 0.0)
    largest = int(np.argmax(np.abs(deviation)))

    return {
        "gain_2m_db":        20 * math.log10(log_interpolate(freq, magnitude, CUTOFF_HZ) / reference),
        "gain_7m_db":        20 * math.log10(log_interpolate(freq, magnitude, STOPBAND_SPAN[0]) / reference),
        "atten_db":          float(-relative[worst]),
        "atten_worst_mhz":   float(freq[worst] / 1e6),
        "ideal_atten_db":    ideal_worst,
        "deviation_db":      float(deviation[largest]),
        "deviation_mhz":     float(freq[largest] / 1e6),
        "gain_200k_db":      20 * math.log10(reference),
    }


# ---------------------------------------------------------------------------
# Tones
# ---------------------------------------------------------------------------
def tone_figures(path, tone_hz, window_s):
    time, vout = measure.read_table(path, ("time", "vout"))
    start = measure.record_end(time) - window_s
    fundamental = abs(measure.phasor(time, vout, tone_hz, start, window_s))
    return {
        "thd_dbc":   measure.thd_dbc(time, vout, tone_hz, start, window_s, range(2, 10)),
        "vout_mvpp": 2e3 * fundamental,
    }


def im3_figures(path, low_hz, high_hz, window_s):
    time, vout = measure.read_table(path, ("time", "vout"))
    start = measure.record_end(time) - window_s
    level = {freq: abs(measure.phasor(time, vout, freq, start, window_s))
             for freq in (low_hz, high_hz, 2 * low_hz - high_hz, 2 * high_hz - low_hz)}
    tone = math.sqrt(level[low_hz] * level[high_hz])
    if not tone > 0:
        raise MeasureError(f"{path}: no tones at {low_hz:.6g} and {high_hz:.6g} Hz")
    lower = measure.db20(level[2 * low_hz - high_hz] / tone)
    upper = measure.db20(level[2 * high_hz - low_hz] / tone)
    return {
        "tone_mvpp":   2e3 * tone,
        "im3_low_dbc": lower,
        "im3_high_dbc": upper,
        "im3_dbc":     max(lower, upper),
    }
