# ---------------------------------------------------------------------------
# test_measure.py   Known-answer and failure tests of measure.py
# ---------------------------------------------------------------------------
import cmath
import math

import numpy as np
import pytest

import measure
from measure import MeasureError

STEP = 10e-9


def grid(length, step=STEP, origin=0.0):
    return origin + step * np.arange(round(length / step) + 1)


# ---------------------------------------------------------------------------
# read_table
# ---------------------------------------------------------------------------
def test_read_table_returns_columns(tmp_path, wrdata):
    time = grid(2e-6)
    first = np.sin(2 * np.pi * 1e6 * time)
    second = -3.0 + time * 1e5
    path = wrdata(tmp_path / "a.txt", ("time", "v(first)", "second"), time, first, second)

    read_time, read_first, read_second = measure.read_table(path, ("time", "first", "second"))
    assert np.array_equal(read_time, time)
    assert np.allclose(read_first, first, rtol=0, atol=1e-8)
    assert np.allclose(read_second, second, rtol=1e-8, atol=0)


def test_read_table_ngspice_output(cases):
    # Times printed by ngspice at 1/96 us steps, a 0.1 V peak 1 MHz sine at 30 degrees into 1k and 10p
    time, vin, vout = measure.read_table(cases / "tone.txt", ("time", "vin", "vout"))
    assert len(time) == 385
    start = measure.record_end(time) - 3e-6
    drive = measure.phasor(time, vin, 1e6, start, 3e-6)
    response = measure.phasor(time, vout, 1e6, start, 3e-6)

    # linearize loses a little amplitude, the ratio keeps it
    assert abs(drive) == pytest.approx(0.1, rel=1e-3)
    assert math.degrees(cmath.phase(drive)) == pytest.approx(-60.0, abs=0.01)
    expected = 1 / (1 + 2j * np.pi * 1e6 * 1e3 * 10e-12)
    assert abs(response / drive / expected - 1) < 1e-4
    assert measure.mean_over(time, vin, start, 3e-6) == pytest.approx(0.5, abs=1e-9)


def _good_lines():
    time = grid(100e-9)
    return [" time  a"] + [f" {t:.8e}  {np.sin(t * 1e7):.8e}" for t in time]


def _drop_row(lines):
    return lines[:5] + lines[6:]


def _swap_rows(lines):
    return lines[:5] + [lines[6], lines[5]] + lines[7:]


def _replace(line_number, text):
    def edit(lines):
        return lines[:line_number] + [text] + lines[line_number + 1:]
    return edit


BAD_TABLES = {
    "empty":          lambda lines: [],
    "blank":          lambda lines: ["", "   "],
    "header only":    lambda lines: lines[:1],
    "too short":      lambda lines: lines[:3],
    "no header":      lambda lines: lines[1:],
    "extra column":   lambda lines: [" time  a  b"] + [line + "  1.0" for line in lines[1:]],
    "wrong name":     lambda lines: [" time  b"] + lines[1:],
    "garbled":        _replace(4, " 3.00000000e-08  1.2x4e-01"),
    "nan":            _replace(4, " 3.00000000e-08  nan"),
    "negative nan":   _replace(4, " 3.00000000e-08  -nan"),
    "infinite":       _replace(4, " 3.00000000e-08  inf"),
    "short row":      _replace(4, " 3.00000000e-08"),
    "long row":       _replace(4, " 3.00000000e-08  1.0  2.0"),
    "dropped row":    _drop_row,
    "swapped rows":   _swap_rows,
    "step jitter":    _replace(4, " 3.00100000e-08  0.0"),
    "reversed":       lambda lines: lines[:1] + lines[:0:-1],
    "second header":  lambda lines: lines + lines,
}


@pytest.mark.parametrize("case", BAD_TABLES)
def test_read_table_rejects(tmp_path, case):
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(BAD_TABLES[case](_good_lines())) + "\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, ("time", "a"))


def test_read_table_accepts_good_lines(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("\n".join(_good_lines()) + "\n")
    time, values = measure.read_table(path, ("time", "a"))
    assert len(time) == 11


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        measure.read_table(tmp_path / "absent.txt", ("time", "a"))


def test_read_table_swapped_columns(tmp_path, wrdata):
    time = grid(1e-6)
    path = wrdata(tmp_path / "a.txt", ("time", "vout", "vin"), time, time, time)
    with pytest.raises(MeasureError, match="expected time vin vout"):
        measure.read_table(path, ("time", "vin", "vout"))


# ---------------------------------------------------------------------------
# read_keys
# ---------------------------------------------------------------------------
def test_read_keys(tmp_path):
    path = tmp_path / "meta.txt"
    path.write_text("release 5.0e-06\n\npreset_end 6.25e-06\n")
    assert measure.read_keys(path, ("release", "preset_end")) == {
        "release": 5.0e-6, "preset_end": 6.25e-6}


@pytest.mark.parametrize("text", [
    "",
    "release 5e-6\n",
    "release 5e-6\npreset_end\n",
    "release 5e-6\npreset_end six\n",
    "release 5e-6\npreset_end nan\n",
    "release 5e-6\npreset_end 6e-6 s\n",
    "release 5e-6\nrelease 6e-6\npreset_end 6e-6\n",
])
def test_read_keys_rejects(tmp_path, text):
    path = tmp_path / "meta.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_keys(path, ("release", "preset_end"))


def test_read_keys_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_keys(tmp_path / "absent.txt", ("release",))


# ---------------------------------------------------------------------------
# Windows
# ---------------------------------------------------------------------------
def test_window_is_half_open():
    time = grid(1e-6)
    times, values = measure.window(time, 2 * time, 200e-9, 300e-9)
    assert len(times) == 30
    assert times[0] == pytest.approx(200e-9)
    assert times[-1] == pytest.approx(490e-9)
    assert np.array_equal(values, 2 * times)


def test_window_between_samples():
    time = grid(1e-6)
    times, _ = measure.window(time, time, 205e-9, 100e-9)
    assert times[0] == pytest.approx(210e-9)
    assert times[-1] == pytest.approx(300e-9)


def test_window_may_end_on_the_last_sample():
    time = grid(1e-6)
    times, _ = measure.window(time, time, 0.0, 1e-6)
    assert len(times) == 100


@pytest.mark.parametrize("start, length", [(-10e-9, 100e-9), (950e-9, 100e-9), (0.5e-6, 0.0),
                                           (0.5e-6, -1e-7), (2e-6, 1e-7)])
def test_window_outside_record(start, length):
    time = grid(1e-6)
    with pytest.raises(MeasureError):
        measure.window(time, time, start, length)


def test_window_rejects_uneven_time():
    time = grid(1e-6)
    time[40] += 0.3 * STEP
    with pytest.raises(MeasureError, match="uniform"):
        measure.window(time, time, 0.0, 500e-9)


def test_window_rejects_length_mismatch():
    time = grid(1e-6)
    with pytest.raises(MeasureError):
        measure.window(time, time[:-1], 0.0, 500e-9)


def test_mean_and_peak_to_peak():
    time = grid(3e-6)
    signal = 1.45 + 0.2 * np.cos(2 * np.pi * 2e6 * time)
    assert measure.mean_over(time, signal, 1e-6, 2e-6) == pytest.approx(1.45, abs=1e-12)
    assert measure.peak_to_peak(time, signal, 1e-6, 2e-6) == pytest.approx(0.4, abs=1e-12)

    ramp = 5.0 - 1e6 * time
    assert measure.mean_over(time, ramp, 1e-6, 1e-6) == pytest.approx(5.0 - 1.495, abs=1e-12)
    assert measure.peak_to_peak(time, ramp, 1e-6, 1e-6) == pytest.approx(0.99, abs=1e-12)


def test_value_before():
    time = grid(1e-6)
    ramp = 1e6 * time
    assert measure.value_before(time, ramp, 300e-9) == pytest.approx(0.29)
    assert measure.value_before(time, ramp, 305e-9) == pytest.approx(0.30)
    assert measure.value_before(time, ramp, 1e-6) == pytest.approx(0.99)
    for instant in (0.0, -1e-9, 1.1e-6):
        with pytest.raises(MeasureError):
            measure.value_before(time, ramp, instant)


# ---------------------------------------------------------------------------
# Phasor
# ---------------------------------------------------------------------------
def test_phasor_cosine_and_sine():
    time = grid(6e-6)
    omega = 2 * np.pi * 1e6
    cosine = measure.phasor(time, 0.3 * np.cos(omega * time), 1e6, 1e-6, 4e-6)
    sine = measure.phasor(time, 0.3 * np.sin(omega * time), 1e6, 1e-6, 4e-6)
    assert abs(cosine - 0.3) < 1e-12
    assert abs(sine - (-0.3j)) < 1e-12


def test_phasor_exact_amid_other_tones():
    time = grid(12e-6)
    omega = 2 * np.pi * 200e3
    signal = (1.45 + 0.01 * np.cos(omega * time + 0.7) + 0.5 * np.cos(10 * omega * time)
              + 0.2 * np.sin(3 * omega * time) + 0.05 * np.cos(175 * omega * time))
    value = measure.phasor(time, signal, 200e3, 2e-6, 10e-6)
    assert abs(value - 0.01 * cmath.exp(0.7j)) < 1e-13
    third = measure.phasor(time, signal, 600e3, 2e-6, 10e-6)
    assert abs(third - (-0.2j)) < 1e-13


def test_phasor_refers_to_absolute_time():
    time = grid(6e-6)
    signal = np.cos(2 * np.pi * 1e6 * time - 0.4)
    early = measure.phasor(time, signal, 1e6, 0.25e-6, 2e-6)
    late = measure.phasor(time, signal, 1e6, 3.0e-6, 3e-6)
    assert abs(early - cmath.exp(-0.4j)) < 1e-12
    assert abs(late - cmath.exp(-0.4j)) < 1e-12


def test_phasor_rejects_part_periods():
    time = grid(12e-6)
    signal = np.cos(2 * np.pi * 250e3 * time)
    with pytest.raises(MeasureError, match="whole number"):
        measure.phasor(time, signal, 250e3, 2e-6, 10e-6)


def test_phasor_rejects_window_of_part_steps():
    time = grid(12e-6, step=3e-9)
    signal = np.cos(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasureError, match="time steps"):
        measure.phasor(time, signal, 1e6, 1.9e-6, 10e-6)


@pytest.mark.parametrize("freq", [0.0, -1e6, 50e6, 60e6])
def test_phasor_rejects_out_of_band(freq):
    time = grid(2e-6)
    with pytest.raises(MeasureError):
        measure.phasor(time, np.zeros_like(time), freq, 0.0, 1e-6)


def test_phasor_rejects_short_record():
    time = grid(8e-6)
    with pytest.raises(MeasureError, match="not inside"):
        measure.phasor(time, np.zeros_like(time), 1e6, measure.record_end(time) - 10e-6, 10e-6)


# ---------------------------------------------------------------------------
# THD
# ---------------------------------------------------------------------------
def test_thd_known_harmonics():
    time = grid(12e-6)
    omega = 2 * np.pi * 500e3
    signal = (0.1 * np.cos(omega * time) + 0.01 * np.cos(2 * omega * time + 0.3)
              + 0.005 * np.sin(3 * omega * time) + 0.05 * np.cos(10 * omega * time) + 1.45)
    expected = 10 * math.log10((0.01 ** 2 + 0.005 ** 2) / 0.1 ** 2)
    assert measure.thd_dbc(time, signal, 500e3, 2e-6, 10e-6) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(-19.03, abs=0.01)

    everything = 10 * math.log10((0.01 ** 2 + 0.005 ** 2 + 0.05 ** 2) / 0.1 ** 2)
    assert measure.thd_dbc(time, signal, 500e3, 2e-6, 10e-6, range(2, 11)) == \
        pytest.approx(everything, abs=1e-9)


def test_thd_refuses_harmonics_at_half_sample_rate():
    time = grid(12e-6, step=200e-9)
    signal = np.cos(2 * np.pi * 500e3 * time) + 0.01 * np.cos(2 * np.pi * 1e6 * time)
    assert measure.thd_dbc(time, signal, 500e3, 2e-6, 10e-6, range(2, 5)) == \
        pytest.approx(-40.0, abs=1e-9)
    with pytest.raises(MeasureError, match="half the sample rate"):
        measure.thd_dbc(time, signal, 500e3, 2e-6, 10e-6, range(2, 6))


def test_thd_rejects_part_periods():
    time = grid(12e-6)
    signal = np.cos(2 * np.pi * 450e3 * time)
    with pytest.raises(MeasureError):
        measure.thd_dbc(time, signal, 450e3, 2e-6, 10e-6)


def test_thd_rejects_missing_tone():
    time = grid(12e-6)
    with pytest.raises(MeasureError):
        measure.thd_dbc(time, np.full_like(time, 1.45), 500e3, 2e-6, 10e-6)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("final", [1.2, -0.8])
@pytest.mark.parametrize("side", [1.0, -1.0])
def test_settling_of_exponential(final, side):
    time = grid(40e-6)
    release, tau = 5.003e-6, 4e-6
    elapsed = np.clip(time - release, 0.0, None)
    signal = final * (1 - side * 0.5 * np.exp(-elapsed / tau))
    expected = tau * math.log(50)
    settled = measure.settling_time(time, signal, release, final, 0.01)
    assert settled == pytest.approx(expected, abs=1e-11)


def test_settling_takes_the_last_entry():
    # Error of +5 % falling through the band to -3 % at 4 us, back to zero at 10 us: it enters
    # the 1 % band at 2 us and last leaves it at 8 us.
    time = grid(20e-6)
    release = 1e-6
    for sign in (1.0, -1.0):
        error = sign * np.interp(time - release, [0, 4e-6, 10e-6], [0.05, -0.03, 0.0])
        signal = 2.0 * (1 + error)
        assert measure.settling_time(time, signal, release, 2.0, 0.01) == \
            pytest.approx(8e-6, abs=1e-12)


def test_settling_already_inside():
    time = grid(10e-6)
    signal = np.full_like(time, 1.0)
    signal[:100] = 0.0
    assert measure.settling_time(time, signal, 2e-6, 1.0, 0.01) == 0.0


def test_settling_never_settles():
    time = grid(20e-6)
    signal = 1.0 - 0.5 * np.exp(-time / 20e-6)
    with pytest.raises(MeasureError, match="never settles"):
        measure.settling_time(time, signal, 0.0, 1.0, 0.01)


def test_settling_needs_record_after():
    tau = 1e-6
    expected = tau * math.log(50)
    for length, fails in ((expected + 0.5e-6, True), (expected + 1.5e-6, False)):
        time = grid(round(length / STEP) * STEP)
        signal = 1.0 - 0.5 * np.exp(-time / tau)
        if fails:
            with pytest.raises(MeasureError, match="record ends"):
                measure.settling_time(time, signal, 0.0, 1.0, 0.01)
        else:
            assert measure.settling_time(time, signal, 0.0, 1.0, 0.01) == \
                pytest.approx(expected, abs=1e-11)


@pytest.mark.parametrize("start, final, band", [(-1e-6, 1.0, 0.01), (11e-6, 1.0, 0.01),
                                                (1e-6, 0.0, 0.01), (1e-6, 1.0, 0.0)])
def test_settling_rejects(start, final, band):
    time = grid(10e-6)
    with pytest.raises(MeasureError):
        measure.settling_time(time, np.ones_like(time), start, final, band)


# ---------------------------------------------------------------------------
# Decibels
# ---------------------------------------------------------------------------
def test_db20():
    assert measure.db20(100.0) == pytest.approx(40.0)
    assert measure.db20(0.5) == pytest.approx(-6.0206, abs=1e-4)
    for ratio in (0.0, -1.0, math.inf, math.nan):
        with pytest.raises(MeasureError):
            measure.db20(ratio)
