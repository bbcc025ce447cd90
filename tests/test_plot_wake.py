# ---------------------------------------------------------------------------
# test_plot_wake.py   Phase track and record of the wake picture
# ---------------------------------------------------------------------------
import math
import shutil
import sys

import numpy as np
import pytest

from conftest import ROOT
from measure import MeasureError

sys.path.insert(0, str(ROOT / "doc"))

import plot_wake    # noqa: E402

STEP = 2e-9


def tones(lag_deg, amplitude=0.2, length=6e-6):
    time = STEP * np.arange(round(length / STEP) + 1)
    vref = 0.15 * np.cos(2 * np.pi * 2e6 * time)
    vlp = amplitude * np.cos(2 * np.pi * 2e6 * time + math.radians(lag_deg))
    return time, vref, vlp


@pytest.mark.parametrize("lag", [-45.0, -89.6, -135.0, -200.0, 30.0])
def test_phase_track_gives_the_known_lag(lag):
    time, vref, vlp = tones(lag)
    centres, phases = plot_wake.phase_track(time, vref, vlp, 1e-6)
    assert np.allclose(phases, lag, atol=0.05)
    assert centres[0] == pytest.approx(1.5e-6)
    assert np.allclose(np.diff(centres), plot_wake.STEP_S)


def test_phase_track_catches_a_swapped_sign():
    time, vref, vlp = tones(-89.6)
    _, phases = plot_wake.phase_track(time, vref, -vlp, 1e-6)
    assert np.allclose(phases, 90.4 - 360.0, atol=0.05)


def test_phase_track_leaves_a_gap_without_tone():
    time, vref, vlp = tones(-90.0, amplitude=1e-5)
    _, phases = plot_wake.phase_track(time, vref, vlp, 1e-6)
    assert np.isnan(phases).all()


def test_phase_track_needs_a_window():
    time, vref, vlp = tones(-90.0, length=1.5e-6)
    with pytest.raises(MeasureError):
        plot_wake.phase_track(time, vref, vlp, 1e-6)


def test_locked_case_loads_and_ends_in_quadrature(cases):
    record = plot_wake.load(cases / "wake_locked")
    assert record["release"] == pytest.approx(1.001e-6)
    _, phases = plot_wake.phase_track(record["time"], record["vref"], record["vlp"], record["release"])
    assert phases[-1] == pytest.approx(-89.6, abs=0.05)


def test_missing_lock_record_fails(cases, tmp_path):
    for name in ("wake.txt", "wake_meta.txt"):
        shutil.copy(cases / "wake_locked" / name, tmp_path / name)
    with pytest.raises(MeasureError, match="lock.txt"):
        plot_wake.load(tmp_path)


def test_records_on_different_grids_fail(cases, tmp_path):
    for name in ("wake.txt", "wake_meta.txt", "lock.txt"):
        shutil.copy(cases / "wake_locked" / name, tmp_path / name)
    lines = (tmp_path / "lock.txt").read_text().splitlines()
    (tmp_path / "lock.txt").write_text("\n".join(lines[:-50]) + "\n")
    with pytest.raises(MeasureError, match="different grids"):
        plot_wake.load(tmp_path)


def test_record_names_the_run_and_the_figures(cases):
    figures, reason = plot_wake.bench_figures(cases / "wake_locked")
    assert reason == ""
    text = plot_wake.record_text("build/plots/spec/wake/tt", "signoff sim x", "abc1234", figures, reason)
    assert "Run: signoff sim x, commit abc1234" in text
    assert "settle_us = " in text


def test_record_of_a_parked_loop_gives_the_reason(cases):
    figures, reason = plot_wake.bench_figures(cases / "wake_parked")
    assert figures == {}
    text = plot_wake.record_text("folder", "command", "commit", figures, reason)
    assert "No settling time" in text and "quadrature" in text


def test_ticks_cover_the_range():
    assert plot_wake.ticks(0.0, 45.0, 9) == pytest.approx([0, 5, 10, 15, 20, 25, 30, 35, 40, 45])
    assert plot_wake.ticks(0.0, 2.5) == pytest.approx([0, 0.5, 1.0, 1.5, 2.0, 2.5])
