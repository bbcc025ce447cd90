# ---------------------------------------------------------------------------
# measure.py   Waveform measurements for the bench post scripts
# ---------------------------------------------------------------------------
import cmath
import math
import os
import sys
from decimal import Decimal
from pathlib import Path

import numpy as np

STEP_TOLERANCE  = 1e-6      # of the time step, between rows of a file
GRID_TOLERANCE  = 1e-3      # of the time step, when placing an instant
CYCLE_TOLERANCE = 1e-6      # periods, for a whole-period window
MIN_ROWS        = 3
SETTLE_MARGIN   = 1e-6      # s of record needed after settling
TONE_FLOOR      = 1e-9      # of the largest sample
REFERENCE_HZ    = 2.0e6
QUADRATURE      = -90.0     # deg, master LP output against the reference
LOCK_DEG        = 3.0
MIN_LOCK_V      = 1e-3      # fundamental of the reference and the master output
DRIFT_V         = 1e-3      # vc, between the halves of a locked window


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Input files
# ---------------------------------------------------------------------------
def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def _read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None


def _bare_name(name):
    name = name.lower()
    if len(name) > 3 and name[1] == "(" and name[-1] == ")" and name[0] in "vi":
        return name[2:-1]
    return name


def _resolution(field):
    # One unit in the last printed digit, so that the rounding of two printed times is not
    # taken for a step error.
    value = Decimal(field)
    if value == 0:
        return 0.0
    return 10.0 ** value.as_tuple().exponent


def read_lines(path):
    """Numbered, split, non-empty lines of a text file."""
    text = _read_text(Path(path))
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    return lines


def parse_rows(path, rows, width):
    """Numeric, finite rows of exactly width values, at least MIN_ROWS of them."""
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} rows of data, too short")
    data = np.empty((len(rows), width))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != width:
            raise MeasureError(f"{path}: line {number} holds {len(fields)} values, "
                               f"expected {width}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        number = rows[int(np.argmin(finite))][0]
        raise MeasureError(f"{path}: line {number} holds a value that is not finite")
    return data


def read_table(path, columns):
    """Read a wrdata file (wr_singlescale, wr_vecnames) into one array per column."""
    path = Path(path)
    lines = read_lines(path)

    # Header
    _, header = lines[0]
    if len(header) != len(columns):
        raise MeasureError(f"{path}: header names {len(header)} columns ({' '.join(header)}), "
                           f"expected {len(columns)} ({' '.join(columns)})")
    # A v() or i() around a name is accepted, because wrdata writes node vectors that way.
    named = [_bare_name(name) for name in header]
    if named != [name.lower() for name in columns]:
        raise MeasureError(f"{path}: header names {' '.join(header)}, expected {' '.join(columns)}")

    # Rows
    rows = lines[1:]
    data = parse_rows(path, rows, len(columns))

    # Time axis
    time = data[:, 0]
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0:
        raise MeasureError(f"{path}: time does not advance")
    slack = STEP_TOLERANCE * step + max(_resolution(rows[0][1][0]), _resolution(rows[-1][1][0]))
    deviation = np.abs(np.diff(time) - step)
    worst = int(np.argmax(deviation))
    if deviation[worst] > slack:
        raise MeasureError(f"{path}: time step is not uniform at line {rows[worst + 1][0]} "
                           f"({time[worst + 1] - time[worst]:.6g} s against {step:.6g} s)")

    # Times go back onto the grid that the file rounds.
    data[:, 0] = time[0] + step * np.arange(len(time))
    return tuple(data[:, column].copy() for column in range(len(columns)))


def read_keys(path, keys):
    """Read lines 'key value' and return the named keys as floats."""
    path = Path(path)
    text = _read_text(path)
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}: line {number} is not 'name value'")
        name, field = fields
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        if name in found:
            raise MeasureError(f"{path}: {name} is given twice")
        found[name] = value
    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return {key: found[key] for key in keys}


# ---------------------------------------------------------------------------
# Time grid and windows
# ---------------------------------------------------------------------------
def _grid(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("record holds fewer than two samples")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0:
        raise MeasureError("time does not advance")
    nominal = time[0] + step * np.arange(len(time))
    if np.max(np.abs(time - nominal)) > GRID_TOLERANCE * step:
        raise MeasureError("time is not on a uniform grid")
    return time[0], step


def _values(time, signal):
    signal = np.asarray(signal, dtype=float)
    if signal.shape != np.shape(time):
        raise MeasureError("signal and time differ in length")
    return signal


def record_end(time):
    origin, step = _grid(time)
    return origin + step * (len(time) - 1)


def _span(time, start, length):
    origin, step = _grid(time)
    end = origin + step * (len(time) - 1)
    if not length > 0:
        raise MeasureError(f"window length {length:.6g} s is not positive")
    first = (start - origin) / step
    last = (start + length - origin) / step
    if first < -GRID_TOLERANCE or last > len(time) - 1 + GRID_TOLERANCE:
        raise MeasureError(f"window {start:.6g} s to {start + length:.6g} s is not inside "
                           f"the record, {origin:.6g} s to {end:.6g} s")
    begin = math.ceil(first - GRID_TOLERANCE)
    stop = math.ceil(last - GRID_TOLERANCE)
    if stop <= begin:
        raise MeasureError(f"window {start:.6g} s to {start + length:.6g} s holds no sample")
    return begin, stop, origin, step


def window(time, signal, start, length):
    """Samples in [start, start + length)."""
    signal = _values(time, signal)
    begin, stop, _, _ = _span(time, start, length)
    return np.asarray(time, dtype=float)[begin:stop], signal[begin:stop]


def value_before(time, signal, instant):
    """The last sample strictly before instant."""
    signal = _values(time, signal)
    origin, step = _grid(time)
    position = (instant - origin) / step
    index = math.ceil(position - GRID_TOLERANCE) - 1
    if index < 0 or position > len(time) - 1 + GRID_TOLERANCE:
        raise MeasureError(f"no sample before {instant:.6g} s in the record")
    return float(signal[index])


def mean_over(time, signal, start, length):
    return float(np.mean(window(time, signal, start, length)[1]))


def peak_to_peak(time, signal, start, length):
    values = window(time, signal, start, length)[1]
    return float(np.max(values) - np.min(values))


# ---------------------------------------------------------------------------
# Tones
# ---------------------------------------------------------------------------
def _check_periods(freq, length, span):
    cycles = freq * length
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > CYCLE_TOLERANCE:
        raise MeasureError(f"window of {length:.6g} s holds {cycles:.9g} periods of {freq:.6g} Hz, "
                           f"not a whole number")
    if abs(freq * span - whole) > CYCLE_TOLERANCE:
        raise MeasureError(f"window of {length:.6g} s is not a whole number of time steps")


def phasor(time, signal, freq, start, length):
    """Peak complex amplitude A of the tone, x = Re(A exp(j 2 pi freq t)), t absolute."""
    signal = _values(time, signal)
    begin, stop, origin, step = _span(time, start, length)
    count = stop - begin
    if not 0 < freq < 0.5 / step:
        raise MeasureError(f"tone {freq:.6g} Hz is not between zero and half the sample rate")
    _check_periods(freq, length, count * step)

    # Instants from the grid, because printed times carry rounding
    instants = origin + step * np.arange(begin, stop)
    return complex(2.0 / count * np.sum(signal[begin:stop] * np.exp(-2j * np.pi * freq * instants)))


def thd_dbc(time, signal, freq, start, length, harmonics=range(2, 10)):
    _, step = _grid(time)
    orders = list(harmonics)
    if not orders:
        raise MeasureError("no harmonics to sum")
    for order in orders:
        if order != int(order) or order < 2:
            raise MeasureError(f"harmonic order {order} is not an integer of 2 or more")
        if order * freq >= 0.5 / step:
            raise MeasureError(f"harmonic {order} of {freq:.6g} Hz is at or above half the sample rate")

    # A fundamental at rounding level is no tone at all.
    fundamental = abs(phasor(time, signal, freq, start, length))
    if fundamental <= TONE_FLOOR * np.max(np.abs(window(time, signal, start, length)[1])):
        raise MeasureError(f"no tone at {freq:.6g} Hz")
    power = sum(abs(phasor(time, signal, order * freq, start, length)) ** 2 for order in orders)
    if power == 0:
        raise MeasureError(f"no harmonic power at {freq:.6g} Hz")
    return 10.0 * math.log10(power / fundamental ** 2)


def db20(ratio):
    if not (math.isfinite(ratio) and ratio > 0):
        raise MeasureError(f"ratio {ratio!r} has no decibel value")
    return 20.0 * math.log10(ratio)


# ---------------------------------------------------------------------------
# Master lock
# ---------------------------------------------------------------------------
def lock_phase(time, vref, vlp, start, length):
    """Master LP output against the reference square wave, in degrees."""
    clock = phasor(time, vref, REFERENCE_HZ, start, length)
    master = phasor(time, vlp, REFERENCE_HZ, start, length)
    if abs(clock) < MIN_LOCK_V or abs(master) < MIN_LOCK_V:
        raise MeasureError("no 2 MHz fundamental on vref or vlp")
    return math.degrees(cmath.phase(master / clock))


def check_quadrature(phase, loop):
    # A loop parked at a range limit holds vc as still as a lock does, and a dead
    # master gives no phase at all, so every locked figure needs this.
    if abs(phase - QUADRATURE) > LOCK_DEG:
        raise MeasureError(f"master at {phase:.2f} degrees with vc at {loop:.4g} V, "
                           f"not within {LOCK_DEG:g} degrees of quadrature")


def locked_window(time, vref, vlp, vc, start, length):
    """Lock phase and mean vc over a window in which the master is locked and vc holds still."""
    loop = mean_over(time, vc, start, length)
    if not loop > 0:
        raise MeasureError(f"loop-capacitor voltage of {loop:.6g} V is not positive")
    phase = lock_phase(time, vref, vlp, start, length)
    check_quadrature(phase, loop)
    half = length / 2
    drift = mean_over(time, vc, start + half, half) - mean_over(time, vc, start, half)
    if abs(drift) > DRIFT_V:
        raise MeasureError(f"vc drifts {1e3 * drift:.3g} mV across the locked window "
                           f"from {1e6 * start:.4g} us")
    return phase, loop


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
def settling_time(time, signal, t0, final, band):
    """Time from t0 after which |x - final| <= band |final| for the rest of the record."""
    signal = _values(time, signal)
    origin, step = _grid(time)
    end = origin + step * (len(time) - 1)
    limit = band * abs(final)
    if not limit > 0:
        raise MeasureError("settling band is zero")
    first = math.ceil((t0 - origin) / step - GRID_TOLERANCE)
    if first < 0 or first > len(time) - 1:
        raise MeasureError(f"start {t0:.6g} s is not inside the record, {origin:.6g} s to {end:.6g} s")

    # Last excursion, then the band crossing between its two samples
    excess = np.abs(signal[first:] - final) - limit
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        settled = origin + step * first
    else:
        last = int(outside[-1])
        if first + last == len(time) - 1:
            raise MeasureError(f"signal never settles within {100 * band:g} % of {final:.6g}")
        above, below = excess[last], excess[last + 1]
        settled = origin + step * (first + last + above / (above - below))

    if end - settled < SETTLE_MARGIN:
        raise MeasureError(f"record ends {1e6 * (end - settled):.3g} us after settling, "
                           f"less than {1e6 * SETTLE_MARGIN:g} us")
    return max(settled - t0, 0.0)


# ---------------------------------------------------------------------------
# Script entry
# ---------------------------------------------------------------------------
def run(figures):
    """Call figures(folder) and print its results, or fail with a message."""
    script = Path(sys.argv[0]).name
    try:
        results = figures(signoff_dir())
        lines = []
        for name, value in results.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
            lines.append(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))
