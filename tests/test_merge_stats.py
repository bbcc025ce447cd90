# ---------------------------------------------------------------------------
# test_merge_stats.py   Spread comparison of merged and per-finger netlists
# ---------------------------------------------------------------------------
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import merge_stats    # noqa: E402
from merge_stats import StatsError    # noqa: E402


def make_run(folder, sigmas, text="g_sigma_pct = {}\n"):
    for number, sigma in enumerate(sigmas, start=1):
        sample = folder / "spec" / "gm_mismatch" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text("g_mean_us = 19.9\n" + text.format(sigma) + "phase_deg = -3.1\n")
    return folder


def test_equal_runs_give_ratio_one_inside_the_interval(tmp_path):
    merged = make_run(tmp_path / "merged", [1.2, 1.3, 1.1])
    fingers = make_run(tmp_path / "fingers", [1.2, 1.3, 1.1])
    ratio, low, high = merge_stats.ratio_interval(
        list(merge_stats.sample_sigmas(merged).values()),
        list(merge_stats.sample_sigmas(fingers).values()))
    assert ratio == pytest.approx(1.0)
    assert low < 0.95 and high > 1.05


def test_interval_narrows_with_samples():
    _, low_few, high_few = merge_stats.ratio_interval([1.2] * 4, [1.2] * 4)
    _, low_many, high_many = merge_stats.ratio_interval([1.2] * 24, [1.2] * 24)
    assert high_many - low_many < high_few - low_few


def test_pooled_is_root_mean_square():
    assert merge_stats.pooled([3.0, 4.0]) == pytest.approx((12.5) ** 0.5)


def test_report_lists_every_sample(tmp_path):
    merged = make_run(tmp_path / "merged", [1.0, 1.2])
    fingers = make_run(tmp_path / "fingers", [1.1])
    text = merge_stats.report(merged, fingers)
    assert "     2    1.2000             -" in text
    assert "over 2 samples" in text and "over 1 samples" in text


def test_run_without_figure_fails(tmp_path):
    run = make_run(tmp_path / "run", [1.0], text="ngspice stopped {}\n")
    with pytest.raises(StatsError, match="0 lines"):
        merge_stats.sample_sigmas(run)


def test_run_without_mismatch_fails(tmp_path):
    run = make_run(tmp_path / "run", [0.0])
    with pytest.raises(StatsError, match="no mismatch"):
        merge_stats.sample_sigmas(run)


def test_empty_run_fails(tmp_path):
    with pytest.raises(StatsError, match="no gm_mismatch samples"):
        merge_stats.sample_sigmas(tmp_path)
