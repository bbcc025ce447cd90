# ---------------------------------------------------------------------------
# test_wake.py   Wake post script on the stored locked and parked records
# ---------------------------------------------------------------------------
import math
import shutil

import pytest


def fails(result):
    return result.returncode != 0 and result.stderr.strip() != "" and result.stdout.strip() == ""


def test_locked_run_gives_settling(cases, run_post, figures):
    result = figures(run_post("wake_post.py", cases / "wake_locked"))
    # 0.999 us of preset after release, then 20 % of 1.0 V decaying with tau = 1 us
    assert result["settle_us"] == pytest.approx(0.999 + math.log(20), abs=0.03)
    assert result["lock_phase_deg"] == pytest.approx(-89.6, abs=0.05)
    assert result["vc_v"] == pytest.approx(1.0, abs=1e-4)
    assert result["preset_err_pct"] == pytest.approx(-20.0, abs=0.01)


def test_parked_run_gives_no_figure(cases, run_post):
    result = run_post("wake_post.py", cases / "wake_parked")
    assert fails(result)
    assert "quadrature" in result.stderr


def test_locked_run_without_lock_record_fails(cases, tmp_path, run_post):
    for name in ("wake.txt", "wake_meta.txt"):
        shutil.copy(cases / "wake_locked" / name, tmp_path / name)
    assert fails(run_post("wake_post.py", tmp_path))


def test_locked_run_with_garbled_lock_record_fails(cases, tmp_path, run_post):
    for name in ("wake.txt", "wake_meta.txt", "lock.txt"):
        shutil.copy(cases / "wake_locked" / name, tmp_path / name)
    lines = (tmp_path / "lock.txt").read_text().splitlines()
    lines[200] = lines[200].replace("e-", "x-", 1)
    (tmp_path / "lock.txt").write_text("\n".join(lines) + "\n")
    assert fails(run_post("wake_post.py", tmp_path))
