# ---------------------------------------------------------------------------
# test_sweeps.py   Sweep measurements on synthetic records
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

import sweep_measure
import sweeps
from measure import MeasureError
from conftest import ROOT

LOG_GRID = np.logspace(4, 8, 401)


def write_spectrum(path, names, *columns):
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# Ideal response
# ---------------------------------------------------------------------------
def test_ideal_cutoff_and_reference():
    gains = sweep_measure.ideal_db([sweep_measure.REFERENCE_HZ, sweep_measure.CUTOFF_HZ])
    assert gains[0] == pytest.approx(0.0, abs=1e-9)
    assert gains[1] == pytest.approx(-3.0, abs=1e-3)


def test_ideal_edge_and_zero():
    # Prototype of the ladder scaled to 2.00 MHz: stopband edge 6.0 MHz, zero 6.95 MHz
    assert sweep_measure.ideal_edge_hz() == pytest.approx(6.0e6, rel=0.01)
    freq = np.linspace(6.5e6, 7.5e6, 2001)
    zero = freq[np.argmin(sweep_measure.ideal_db(freq))]
    assert zero == pytest.approx(6.95e6, rel=0.005)


def test_ideal_stopband():
    freq = np.linspace(7e6, 40e6, 5001)
    assert -np.max(sweep_measure.ideal_db(freq)) == pytest.approx(40.0, abs=0.05)


# ---------------------------------------------------------------------------
# Response figures
# ---------------------------------------------------------------------------
def test_response_of_the_ideal():
    magnitude = 0.8 * 10 ** (sweep_measure.ideal_db(LOG_GRID) / 20)
    result = sweep_measure.response_figures(LOG_GRID, magnitude)
    assert result["gain_2m_db"] == pytest.approx(-3.0, abs=0.01)
    assert result["deviation_db"] == pytest.approx(0.0, abs=0.01)
    assert result["atten_db"] == pytest.approx(40.0, abs=0.1)
    assert result["gain_200k_db"] == pytest.approx(20 * math.log10(0.8), abs=1e-3)


@pytest.mark.parametrize("scale", [0.95, 1.05])
def test_response_with_a_shifted_cutoff(scale):
    # A slower filter falls earlier, so its deviation in band is negative.
    magnitude = 10 ** (sweep_measure.ideal_db(LOG_GRID / scale) / 20)
    result = sweep_measure.response_figures(LOG_GRID, magnitude)
    assert math.copysign(1, result["deviation_db"]) == math.copysign(1, scale - 1)
    assert 0.3 < abs(result["deviation_db"]) < 1.5


def test_response_worst_stopband_point():
    magnitude = 10 ** (sweep_measure.ideal_db(LOG_GRID) / 20)
    bump = np.argmin(np.abs(LOG_GRID - 25e6))
    magnitude[bump] = 10 ** (-30 / 20)
    result = sweep_measure.response_figures(LOG_GRID, magnitude)
    assert result["atten_db"] == pytest.approx(30.0, abs=1e-6)
    assert result["atten_worst_mhz"] == pytest.approx(LOG_GRID[bump] / 1e6)


def test_response_too_narrow():
    freq = np.logspace(4, 7, 200)
    with pytest.raises(MeasureError):
        sweep_measure.response_figures(freq, np.ones_like(freq))


# ---------------------------------------------------------------------------
# Noise figures
# ---------------------------------------------------------------------------
def test_white_noise():
    freq = np.logspace(4, math.log10(2e6), 116)
    result = sweep_measure.noise_figures(freq, np.full_like(freq, 100e-9))
    assert result["vn_200k_nv"] == pytest.approx(100.0, rel=1e-9)
    assert result["vn_10k_2m_uv"] == pytest.approx(0.1 * math.sqrt(2e6 - 10e3), rel=1e-6)
    assert result["vn_10k_1m_uv"] == pytest.approx(0.1 * math.sqrt(1e6 - 10e3), rel=1e-6)
    vn = 1e-6 * result["vn_10k_2m_uv"]
    assert result["dr_db"] == pytest.approx(20 * math.log10(0.2 / (2 * math.sqrt(2)) / vn), abs=1e-9)


def test_flicker_and_rc_shapes():
    freq = np.logspace(4, math.log10(2e6), 116)
    flicker = 1e-6 / np.sqrt(freq)
    assert sweep_measure.integrated_rms(freq, flicker, 10e3, 2e6) == pytest.approx(
        1e-6 * math.sqrt(math.log(200)), rel=1e-6)
    resistance, capacitance = 10e3, 15.9155e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    density = sweep_measure.thermal_density(resistance, 300.15) / np.sqrt(1 + (freq / corner) ** 2)
    assert sweep_measure.integrated_rms(freq, density, 10e3, 2e6) == pytest.approx(
        sweep_measure.rc_rms(resistance, capacitance, 300.15, 10e3, 2e6), rel=2e-3)


def test_density_at_one_point_interpolated():
    freq = np.array([1e5, 1e6])
    assert sweep_measure.log_interpolate(freq, [1e-7, 1e-8], math.sqrt(1e11)) == pytest.approx(
        math.sqrt(1e-15), rel=1e-9)


@pytest.mark.parametrize("density", [np.full(5, -1e-8), np.array([1e-8, 1e-8, 0, 1e-8, 1e-8])])
def test_noise_not_positive(density):
    with pytest.raises(MeasureError):
        sweep_measure.noise_figures(np.logspace(4, math.log10(2e6), 5), density)


def test_noise_span_outside_table():
    freq = np.logspace(4, 6, 50)
    with pytest.raises(MeasureError):
        sweep_measure.noise_figures(freq, np.full_like(freq, 1e-8))


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def test_read_spectrum(tmp_path):
    path = write_spectrum(tmp_path / "n.txt", ("frequency", "onoise_spectrum"), LOG_GRID, np.ones(401))
    freq, density = sweep_measure.read_spectrum(path, ("frequency", "onoise_spectrum"))
    assert len(freq) == 401 and density[0] == 1.0


@pytest.mark.parametrize("text", [
    "",
    "frequency onoise_spectrum\n1e4 1e-8\n2e4 1e-8\n",
    "frequency magnitude\n1e4 1e-8\n2e4 1e-8\n3e4 1e-8\n",
    "frequency onoise_spectrum\n1e4 1e-8\n2e4 x\n3e4 1e-8\n",
    "frequency onoise_spectrum\n1e4 1e-8\n2e4 nan\n3e4 1e-8\n",
    "frequency onoise_spectrum\n1e4 1e-8\n3e4 1e-8\n2e4 1e-8\n",
    "frequency onoise_spectrum\n1e4 1e-8\n2e4 1e-8 5\n3e4 1e-8\n",
])
def test_read_spectrum_rejects(tmp_path, text):
    path = tmp_path / "n.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        sweep_measure.read_spectrum(path, ("frequency", "onoise_spectrum"))


def test_read_spectrum_missing(tmp_path):
    with pytest.raises(MeasureError):
        sweep_measure.read_spectrum(tmp_path / "none.txt", ("frequency", "magnitude"))


# ---------------------------------------------------------------------------
# Tones
# ---------------------------------------------------------------------------
def tone_grid():
    return 5e-9 * np.arange(round(15e-6 / 5e-9) + 1)


def test_tone_thd(tmp_path, wrdata):
    time = tone_grid()
    omega = 2 * np.pi * 500e3
    vout = 0.1 * np.sin(omega * time) + 1e-3 * np.sin(2 * omega * time) + 2e-3 * np.sin(3 * omega * time)
    wrdata(tmp_path / "tone.txt", ("time", "vout"), time, vout)
    result = sweep_measure.tone_figures(tmp_path / "tone.txt", 500e3, 10e-6)
    assert result["vout_mvpp"] == pytest.approx(200.0, rel=1e-4)
    assert result["thd_dbc"] == pytest.approx(10 * math.log10(5e-4), abs=0.01)


@pytest.mark.parametrize("lower, upper", [(3e-4, 1e-4), (1e-4, 3e-4)])
def test_im3_worst_side(tmp_path, wrdata, lower, upper):
    time = tone_grid()
    tone = 0.05
    vout = (tone * np.sin(2 * np.pi * 1.6e6 * time) + tone * np.sin(2 * np.pi * 1.8e6 * time)
            + lower * np.sin(2 * np.pi * 1.4e6 * time) + upper * np.sin(2 * np.pi * 2.0e6 * time))
    wrdata(tmp_path / "tone.txt", ("time", "vout"), time, vout)
    result = sweep_measure.im3_figures(tmp_path / "tone.txt", 1.6e6, 1.8e6, 10e-6)
    assert result["tone_mvpp"] == pytest.approx(100.0, rel=1e-4)
    assert result["im3_low_dbc"] == pytest.approx(20 * math.log10(lower / tone), abs=0.01)
    assert result["im3_high_dbc"] == pytest.approx(20 * math.log10(upper / tone), abs=0.01)
    assert result["im3_dbc"] == pytest.approx(20 * math.log10(3e-4 / tone), abs=0.01)


def test_tone_garbled(tmp_path):
    (tmp_path / "tone.txt").write_text("time vout\n0 1\n1e-9 zz\n2e-9 1\n")
    with pytest.raises(MeasureError):
        sweep_measure.tone_figures(tmp_path / "tone.txt", 500e3, 10e-6)


def test_tone_missing(tmp_path):
    with pytest.raises(MeasureError):
        sweep_measure.im3_figures(tmp_path / "tone.txt", 1.6e6, 1.8e6, 10e-6)


# ---------------------------------------------------------------------------
# Driver
# ---------------------------------------------------------------------------
def run_driver(arguments, extra):
    env = {name: value for name, value in os.environ.items() if not name.startswith(("SIGNOFF_", "SWEEP_"))}
    env.update(extra)
    return subprocess.run([sys.executable, "benches/sweeps.py", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_driver_needs_signoff(tmp_path):
    result = run_driver(["thd"], {})
    assert result.returncode != 0 and result.stdout == ""


def test_driver_unknown_sweep(tmp_path):
    assert run_driver(["spectrum"], {"SIGNOFF_DIR": str(tmp_path)}).returncode != 0


def test_driver_model_without_cell(tmp_path):
    # A netlist without gm_cell leaves nothing to fit, so the run must stop.
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    result = run_driver(["thd"], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                                  "SIGNOFF_NETLIST": str(header), "SWEEP_CELLS": "model"})
    assert result.returncode != 0 and "model fit" in result.stderr and result.stdout == ""


def test_driver_unknown_cells(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    result = run_driver(["thd"], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                                  "SIGNOFF_NETLIST": str(header), "SWEEP_CELLS": "behavioural"})
    assert result.returncode != 0 and "cell mode" in result.stderr


# ---------------------------------------------------------------------------
# Pictures
# ---------------------------------------------------------------------------
def test_png_writer(tmp_path):
    import sweep_plots
    import zlib

    canvas = sweep_plots.Canvas(40, 30)
    canvas.line((0, 0), (39, 29), (255, 0, 0), 1)
    canvas.text(2, 2, "1M", (0, 0, 255))
    canvas.png(tmp_path / "a.png")
    data = (tmp_path / "a.png").read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert (width, height) == (40, 30)
    start = data.index(b"IDAT") + 4
    length = int.from_bytes(data[start - 8:start - 4], "big")
    raw = zlib.decompress(data[start:start + length])
    assert len(raw) == 30 * (1 + 40 * 3)
    rows = np.frombuffer(raw, dtype=np.uint8).reshape(30, 121)
    assert rows[0, 1:4].tolist() == [255, 0, 0] and rows[29, -3:].tolist() == [255, 0, 0]


def test_thd_picture_needs_points(tmp_path):
    import sweep_plots

    with pytest.raises(MeasureError):
        sweep_plots.thd_picture(tmp_path, tmp_path / "thd.png")
