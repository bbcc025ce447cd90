# ---------------------------------------------------------------------------
# test_posts.py   Post scripts run on synthetic bench records
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

import macro_post
import psrr_post

STEP = 1e-9


def grid(length, step=STEP):
    return step * np.arange(round(length / step) + 1)


def read_back(path):
    return np.loadtxt(path, skiprows=1, unpack=True)


def fails(result):
    return result.returncode != 0 and result.stderr.strip() != "" and result.stdout.strip() == ""


# ---------------------------------------------------------------------------
# macro
# ---------------------------------------------------------------------------
PROBE_V = 10e-3


def macro_record(attenuation_db, length=12e-6, step=STEP, skip=()):
    """vin and vout with 0.5 V/V at 200 kHz, -3 dB at 2 MHz and the given stopband losses."""
    time = grid(length, step)
    gain = {macro_post.REFERENCE_HZ: 0.5, macro_post.CUTOFF_HZ: 0.5 * 10 ** (-3.0 / 20)}
    for freq, loss in zip(macro_post.STOPBAND_HZ, attenuation_db):
        gain[freq] = 0.5 * 10 ** (-loss / 20)
    vin = np.zeros_like(time)
    vout = np.zeros_like(time)
    for number, freq in enumerate(macro_post.TONES_HZ):
        if freq in skip:
            continue
        phase = 0.37 * number
        lag = -0.11 * number
        vin += PROBE_V * np.cos(2 * np.pi * freq * time + phase)
        vout += gain[freq] * PROBE_V * np.cos(2 * np.pi * freq * time + phase + lag)
    return time, vin, vout


def write_lock(folder, wrdata, lag_deg=-91.5, length=12e-6, step=STEP, vc=1.35):
    """Square reference of 0.15 V, a master output lagging by lag_deg and vc with ripple."""
    time = grid(length, step)
    omega = 2 * np.pi * macro_post.CUTOFF_HZ
    # Edges fall on samples, where sign() gives the mid level.
    vref = 0.15 * np.sign(np.round(np.sin(omega * time), 9))
    vlp = 0.17 * np.sin(omega * time + np.radians(lag_deg)) + 0.01 * np.sin(3 * omega * time)
    loop = vc + 2e-3 * np.cos(2 * omega * time)
    return wrdata(folder / "lock.txt", ("time", "vref", "vlp", "vc"), time, vref, vlp, loop)


def write_macro(folder, wrdata, **options):
    losses = options.pop("losses", [45.0 + number for number in range(13)])
    lag_deg = options.pop("lag_deg", -91.5)
    time, vin, vout = macro_record(losses, **options)
    write_lock(folder, wrdata, lag_deg)
    return wrdata(folder / "macro.txt", ("time", "vin", "vout"), time, vin, vout)


@pytest.mark.parametrize("losses, worst_db, worst_mhz", [
    ([36.0] + [40.0 + number for number in range(12)], 36.0, 7.0),
    ([60.0 - number for number in range(12)] + [37.5], 37.5, 40.0),
    ([50.0] * 6 + [35.2] + [50.0] * 6, 35.2, 14.0),
])
def test_macro_figures(tmp_path, wrdata, run_post, figures, losses, worst_db, worst_mhz):
    write_macro(tmp_path, wrdata, losses=losses)
    result = figures(run_post("macro_post.py", tmp_path))
    assert set(result) == {"gain_2m_db", "atten_db", "atten_worst_mhz", "gain_200k_db",
                           "lock_phase_deg", "ref_mvpk", "vc_v"}
    assert result["gain_2m_db"] == pytest.approx(-3.0, abs=1e-3)
    assert result["atten_db"] == pytest.approx(worst_db, abs=2e-3)
    assert result["atten_worst_mhz"] == worst_mhz
    assert result["gain_200k_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert result["ref_mvpk"] == pytest.approx(150.0, abs=1e-6)
    assert result["vc_v"] == pytest.approx(1.35, abs=1e-6)


def test_macro_tones_are_whole_periods():
    for freq in macro_post.TONES_HZ:
        cycles = freq * macro_post.WINDOW_S
        assert abs(cycles - round(cycles)) < 1e-9
    assert len(set(macro_post.TONES_HZ)) == 15


def _garble(path, line_number, text):
    lines = path.read_text().splitlines()
    lines[line_number] = text
    path.write_text("\n".join(lines) + "\n")


def _drop(path, line_number):
    lines = path.read_text().splitlines()
    del lines[line_number]
    path.write_text("\n".join(lines) + "\n")


MACRO_FAULTS = {
    "empty":          lambda path: path.write_text(""),
    "header only":    lambda path: path.write_text(path.read_text().splitlines()[0] + "\n"),
    "garbled":        lambda path: _garble(path, 500, " 4.99000000e-07  1.0e-03  x"),
    "nan":            lambda path: _garble(path, 9000, " 8.99900000e-06  nan  1.0e-03"),
    "short row":      lambda path: _garble(path, 9000, " 8.99900000e-06  1.0e-03"),
    "dropped row":    lambda path: _drop(path, 7000),
    "swapped header": lambda path: _garble(path, 0, " time  vout  vin"),
}


@pytest.mark.parametrize("fault", MACRO_FAULTS)
def test_macro_rejects_bad_file(tmp_path, wrdata, run_post, fault):
    path = write_macro(tmp_path, wrdata)
    MACRO_FAULTS[fault](path)
    assert fails(run_post("macro_post.py", tmp_path))


@pytest.mark.parametrize("options", [
    {"length": 4e-6},
    {"step": 3e-9},
    {"skip": (25e6,)},
])
def test_macro_rejects_bad_record(tmp_path, wrdata, run_post, options):
    write_macro(tmp_path, wrdata, **options)
    assert fails(run_post("macro_post.py", tmp_path))


@pytest.mark.parametrize("lag_deg", [-88.25, -92.5])
def test_macro_lock_phase(tmp_path, wrdata, run_post, figures, lag_deg):
    write_macro(tmp_path, wrdata, lag_deg=lag_deg)
    result = figures(run_post("macro_post.py", tmp_path))
    # The square wave's fundamental keeps the phase of its edges.
    assert result["lock_phase_deg"] == pytest.approx(lag_deg, abs=0.05)


@pytest.mark.parametrize("lag_deg", [-95.0, -84.0, -150.0])
def test_macro_rejects_unlocked_master(tmp_path, wrdata, run_post, lag_deg):
    write_macro(tmp_path, wrdata, lag_deg=lag_deg)
    result = run_post("macro_post.py", tmp_path)
    assert fails(result)
    assert "quadrature" in result.stderr


def test_macro_rejects_moving_loop(tmp_path, wrdata, run_post):
    write_macro(tmp_path, wrdata)
    time, vref, vlp, vc = read_back(tmp_path / "lock.txt")
    wrdata(tmp_path / "lock.txt", ("time", "vref", "vlp", "vc"), time, vref, vlp, vc + 1e3 * time)
    result = run_post("macro_post.py", tmp_path)
    assert fails(result)
    assert "drifts" in result.stderr


def test_macro_rejects_bad_lock_file(tmp_path, wrdata, run_post):
    write_macro(tmp_path, wrdata)
    _garble(tmp_path / "lock.txt", 0, " time  vlp  vref  vc")
    assert fails(run_post("macro_post.py", tmp_path))
    write_macro(tmp_path, wrdata)
    _garble(tmp_path / "lock.txt", 0, " time  vref  vlp")
    assert fails(run_post("macro_post.py", tmp_path))
    write_lock(tmp_path, wrdata, vc=-0.2)
    assert fails(run_post("macro_post.py", tmp_path))
    (tmp_path / "lock.txt").unlink()
    assert fails(run_post("macro_post.py", tmp_path))


def test_macro_rejects_missing_input(tmp_path, run_post):
    assert fails(run_post("macro_post.py", tmp_path))
    assert fails(run_post("macro_post.py", None))


# ---------------------------------------------------------------------------
# thd
# ---------------------------------------------------------------------------
def write_thd(folder, wrdata, amplitude=0.1, length=12e-6, step=10e-9, lag_deg=-90.4):
    time = grid(length, step)
    write_lock(folder, wrdata, lag_deg, length, step)
    omega = 2 * np.pi * 500e3
    vout = (amplitude * np.sin(omega * time) + 1e-3 * np.cos(2 * omega * time)
            + 0.5e-3 * np.cos(3 * omega * time + 1.0) + 2e-3 * np.cos(2 * np.pi * 2e6 * 5 * time))
    return wrdata(folder / "thd.txt", ("time", "vout"), time, vout)


def test_thd_figures(tmp_path, wrdata, run_post, figures):
    write_thd(tmp_path, wrdata)
    result = figures(run_post("thd_post.py", tmp_path))
    expected = 10 * math.log10((1e-3 ** 2 + 0.5e-3 ** 2) / 0.1 ** 2)
    assert result["thd_dbc"] == pytest.approx(expected, abs=1e-3)
    assert result["vout_mvpp"] == pytest.approx(200.0, abs=1e-3)
    assert result["lock_phase_deg"] == pytest.approx(-90.4, abs=0.05)


@pytest.mark.parametrize("options", [
    {"length": 3e-6},
    {"step": 3e-9},
    {"step": 200e-9},
    {"amplitude": 0.0},
    {"lag_deg": -100.0},
])
def test_thd_rejects_bad_record(tmp_path, wrdata, run_post, options):
    write_thd(tmp_path, wrdata, **options)
    assert fails(run_post("thd_post.py", tmp_path))


def test_thd_rejects_missing_file(tmp_path, run_post):
    assert fails(run_post("thd_post.py", tmp_path))


# ---------------------------------------------------------------------------
# psrr
# ---------------------------------------------------------------------------
def write_psrr(folder, wrdata, ripple=0.05, length=12e-6, probe=10e-3, gain=1.0, offset=0.0,
               lag_deg=-89.7):
    """1 MHz ripple reaching vout 40 dB down, the 2 MHz reference spur and the probe."""
    time = grid(length, 10e-9)
    write_lock(folder, wrdata, lag_deg, length, 10e-9)
    omega = 2 * np.pi * 1e6
    probe_omega = 2 * np.pi * psrr_post.PROBE_HZ
    vsupply = 3.3 + ripple * np.cos(omega * time)
    vin = probe * np.sin(probe_omega * time)
    vout = (offset + 0.5e-3 * np.sin(omega * time - 0.2) + 0.02 * np.cos(2 * omega * time)
            + gain * probe * np.sin(probe_omega * time - 0.3))
    return wrdata(folder / "psrr.txt", ("time", "vsupply", "vin", "vout"), time, vsupply, vin, vout)


def test_psrr_figures(tmp_path, wrdata, run_post, figures):
    write_psrr(tmp_path, wrdata)
    result = figures(run_post("psrr_post.py", tmp_path))
    assert result["rejection_db"] == pytest.approx(40.0, abs=1e-3)
    assert result["probe_gain_db"] == pytest.approx(0.0, abs=1e-3)
    assert result["lock_phase_deg"] == pytest.approx(-89.7, abs=0.05)
    assert result["vc_v"] == pytest.approx(1.35, abs=1e-6)


@pytest.mark.parametrize("options", [
    {"ripple": 0.0},
    {"length": 3e-6},
    {"probe": 0.0},
    {"gain": 0.5},
    {"gain": 1.6},
    {"lag_deg": -120.0},
])
def test_psrr_rejects_bad_record(tmp_path, wrdata, run_post, options):
    write_psrr(tmp_path, wrdata, **options)
    assert fails(run_post("psrr_post.py", tmp_path))


def test_psrr_rejects_dead_filter(tmp_path, wrdata, run_post):
    # A latched output at -2.9 V carrying 2 uV of the reference once gave 264 dB.
    path = write_psrr(tmp_path, wrdata, gain=0.0, offset=-2.9)
    time, vsupply, vin, vout = read_back(path)
    vout = -2.9 + 2e-6 * np.cos(2 * np.pi * 2e6 * time)
    wrdata(path, ("time", "vsupply", "vin", "vout"), time, vsupply, vin, vout)
    result = run_post("psrr_post.py", tmp_path)
    assert fails(result)
    assert "probe" in result.stderr


def test_psrr_rejects_garbled_file(tmp_path, wrdata, run_post):
    path = write_psrr(tmp_path, wrdata)
    _garble(path, 300, " 2.99000000e-06  3.3  1.0e-03  -nan")
    assert fails(run_post("psrr_post.py", tmp_path))
    write_psrr(tmp_path, wrdata)
    (tmp_path / "lock.txt").unlink()
    assert fails(run_post("psrr_post.py", tmp_path))


# ---------------------------------------------------------------------------
# wake
# ---------------------------------------------------------------------------
FINAL_V  = 1.2
RELEASE  = 5e-6
PRESET   = 6e-6
TAU      = 3e-6


def write_wake(folder, wrdata, tau=TAU, length=50e-6, current=0.8e-3,
               meta="release 5.0e-06\npreset_end 6.0e-06\n", lag_deg=-90.5):
    """vc held at 70 % until the preset ends, then stepping to 80 % and settling."""
    time = grid(length, 10e-9)
    omega = 2 * np.pi * 2e6
    # Rounding puts the edge samples exactly at the mid level.
    vref = 0.15 * np.sign(np.round(np.sin(omega * time), 9))
    vlp = 0.17 * np.sin(omega * time + np.radians(lag_deg))
    wrdata(folder / "lock.txt", ("time", "vref", "vlp"), time, vref, vlp)
    elapsed = np.clip(time - PRESET, 0.0, None)
    vc = np.where(time < PRESET, 0.7 * FINAL_V, FINAL_V * (1 - 0.2 * np.exp(-elapsed / tau)))
    reference = np.cos(2 * np.pi * 2e6 * time)
    vc += np.where(time > 40e-6, 1e-3 * FINAL_V * reference, 0.0)
    idd = current + 0.1e-3 * reference
    if meta is not None:
        (folder / "wake_meta.txt").write_text(meta)
    return wrdata(folder / "wake.txt", ("time", "vc", "idd"), time, vc, idd)


def test_wake_figures(tmp_path, wrdata, run_post, figures):
    write_wake(tmp_path, wrdata)
    result = figures(run_post("wake_post.py", tmp_path))
    assert result["settle_us"] == pytest.approx(1.0 + 3.0 * math.log(20), abs=1e-3)
    assert result["preset_err_pct"] == pytest.approx(-30.0, abs=1e-3)
    assert result["ripple_pct"] == pytest.approx(0.2, abs=1e-3)
    assert result["idd_ma"] == pytest.approx(0.8, abs=1e-6)
    assert result["vc_v"] == pytest.approx(FINAL_V, abs=1e-6)
    assert result["lock_phase_deg"] == pytest.approx(-90.5, abs=0.05)


@pytest.mark.parametrize("options", [
    {"meta": None},
    {"meta": ""},
    {"meta": "release 5.0e-06\n"},
    {"meta": "release 5.0e-06\npreset_end 6.0e-06 7.0e-06\n"},
    {"meta": "release 5.0e-06\npreset_end 9.0e-05\n"},
    {"tau": 30e-6},
    {"length": 15e-6},
    {"current": -0.8e-3},
    {"lag_deg": -94.0},
    {"lag_deg": -86.0},
    {"lag_deg": 90.0},
])
def test_wake_rejects_bad_record(tmp_path, wrdata, run_post, options):
    write_wake(tmp_path, wrdata, **options)
    assert fails(run_post("wake_post.py", tmp_path))


def test_wake_rejects_missing_record(tmp_path, run_post):
    (tmp_path / "wake_meta.txt").write_text("release 5.0e-06\npreset_end 6.0e-06\n")
    assert fails(run_post("wake_post.py", tmp_path))
