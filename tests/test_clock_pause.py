# ---------------------------------------------------------------------------
# test_clock_pause.py   Clock-pause post script on synthetic records
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

VC_V   = 1.3
TAU_S  = 0.5e-6
META   = ("first_stop 24.0e-6\nfirst_return 25.25e-6\n"
          "second_stop 31.25e-6\nsecond_return 32.5e-6\n")


def fails(result):
    return result.returncode != 0 and result.stderr.strip() != "" and result.stdout.strip() == ""


def dip(time, stop, back, depth):
    """vc falling by depth during the pause and returning with TAU_S after it."""
    falling = np.clip((time - stop) / (back - stop), 0.0, 1.0)
    returning = np.exp(-np.clip(time - back, 0.0, None) / TAU_S)
    return -depth * np.where(time < back, falling, returning) * (time >= stop)


def write_pause(folder, wrdata, first=0.10, second=0.20, length=38e-6, meta=META,
                lag_deg=-90.3):
    time = 10e-9 * np.arange(round(length / 10e-9) + 1)
    omega = 2 * np.pi * 2e6
    vref = 0.15 * np.sign(np.round(np.sin(omega * time), 9))
    vlp = 0.17 * np.sin(omega * time + np.radians(lag_deg))
    wrdata(folder / "lock.txt", ("time", "vref", "vlp", "vc"), time, vref, vlp,
           np.full_like(time, VC_V))
    vc = VC_V * (1 + dip(time, 24.0e-6, 25.25e-6, first) + dip(time, 31.25e-6, 32.5e-6, second))
    vc += 1e-4 * np.cos(2 * np.pi * 2e6 * time)
    if meta is not None:
        (folder / "pause_meta.txt").write_text(meta)
    return wrdata(folder / "pause.txt", ("time", "vc"), time, vc)


@pytest.mark.parametrize("first, second", [(0.10, 0.20), (0.20, 0.10)])
def test_worst_pause(tmp_path, wrdata, run_post, figures, first, second):
    write_pause(tmp_path, wrdata, first, second)
    result = figures(run_post("clock_pause_post.py", tmp_path))
    assert result["recover_us"] == pytest.approx(0.5 * math.log(20), abs=0.02)
    assert result["error_pct"] == pytest.approx(20.0, abs=0.02)


def test_held_loop_recovers_at_once(tmp_path, wrdata, run_post, figures):
    write_pause(tmp_path, wrdata, 0.002, 0.004)
    result = figures(run_post("clock_pause_post.py", tmp_path))
    assert result["recover_us"] == pytest.approx(0.0, abs=1e-6)
    assert result["error_pct"] == pytest.approx(0.4, abs=0.02)


@pytest.mark.parametrize("options", [
    {"meta": None},
    {"meta": META.replace("second_return 32.5e-6\n", "")},
    {"meta": META.replace("32.5e-6", "31.0e-6")},
    {"meta": META + "first_stop 24.0e-6\n"},
    {"length": 33e-6},
    {"lag_deg": -97.0},
    {"lag_deg": 0.0},
])
def test_rejects_bad_record(tmp_path, wrdata, run_post, options):
    write_pause(tmp_path, wrdata, **options)
    assert fails(run_post("clock_pause_post.py", tmp_path))


def test_rejects_garbled_record(tmp_path, wrdata, run_post):
    path = write_pause(tmp_path, wrdata)
    lines = path.read_text().splitlines()
    lines[1000] = " 9.99000000e-06  1.3x"
    path.write_text("\n".join(lines) + "\n")
    assert fails(run_post("clock_pause_post.py", tmp_path))
    path.unlink()
    assert fails(run_post("clock_pause_post.py", tmp_path))


def test_loop_moving_before_pause_fails(tmp_path, wrdata, run_post):
    time = 10e-9 * np.arange(3801)
    vc = VC_V * (1 + 0.05 * time / 38e-6)
    (tmp_path / "pause_meta.txt").write_text(META)
    wrdata(tmp_path / "pause.txt", ("time", "vc"), time, vc)
    assert fails(run_post("clock_pause_post.py", tmp_path))
