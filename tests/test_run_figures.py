# ---------------------------------------------------------------------------
# test_run_figures.py   Row figures of a stored sign-off report
# ---------------------------------------------------------------------------
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))

import run_figures    # noqa: E402
from run_figures import RunError    # noqa: E402

CASE   = "tests/cases/run_report"
CONFIG = f"{CASE}/config.toml"


def rows_by_name(folder=ROOT / CASE):
    verdict, lines = run_figures.table(ROOT / CONFIG, folder, ROOT)
    return verdict, {line[0]: line[1:] for line in lines}


def copy_case(tmp_path):
    target = tmp_path / "run"
    shutil.copytree(ROOT / CASE, target)
    return target


def test_rows_follow_the_included_file_first():
    _, lines = run_figures.table(ROOT / CONFIG, ROOT / CASE, ROOT)
    assert [line[0] for line in lines] == ["gain", "rejection", "current", "model",
                                           "spread", "wake_late", "thd_stretch"]


def test_corner_figures_and_verdicts():
    verdict, rows = rows_by_name()
    assert verdict == "OPEN"
    assert rows["gain"] == ["-3.6 to -2.4", "-2.996", "-3.195", "-2.697", "dB", "met"]
    assert rows["current"] == ["at most 1", "1.022", "n/a", "n/a", "mA", "missed, pending"]
    assert rows["wake_late"][1:4] == ["n/a", "10.91", "n/a"]
    assert rows["thd_stretch"][-1] == "met (stretch)"


def test_worst_sample_whichever_its_place():
    # The lowest sample is first at tt and last at ss_cold.
    _, rows = rows_by_name()
    assert rows["rejection"][1:4] == ["41.5", "44.25", "n/a"]


def test_worst_of_a_max_row_is_the_largest():
    row = {"name": "idd", "max": 1.0}
    values = [("tt sample 1", 0.93), ("tt sample 2", 1.2), ("tt sample 3", 0.5)]
    assert run_figures.at_corner(row, values, "tt") == "1.2"
    assert run_figures.at_corner(row, list(reversed(values)), "tt") == "1.2"


def test_statistic_gives_its_range_in_order():
    _, rows = rows_by_name()
    assert rows["spread"][1] == "-4.106 to -1.823"


def test_row_without_values_says_so():
    _, rows = rows_by_name()
    assert rows["model"][1:4] == ["no figure"] * 3
    assert rows["model"][-1] == "no figure, pending"


def test_corner_prefix_does_not_match_another_corner():
    row = {"name": "gain", "min": -3.6, "max": -2.4}
    assert run_figures.at_corner(row, [("tt_low", -3.0)], "tt") == ""


def test_missing_report_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(RunError, match="report.json"):
        run_figures.table(ROOT / CONFIG, folder, ROOT)


def test_garbled_values_fail(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("-3.195", "-3.1x5"))
    with pytest.raises(RunError, match="line 3 is not numeric"):
        run_figures.table(ROOT / CONFIG, folder, ROOT)


def test_values_without_header_fail(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(RunError, match="header"):
        run_figures.table(ROOT / CONFIG, folder, ROOT)


def test_truncated_report_fails_from_the_command_line(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "report.json"
    path.write_text(path.read_text()[:200])
    result = subprocess.run([sys.executable, "doc/run_figures.py", CONFIG, str(folder)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "report.json" in result.stderr


def test_table_is_aligned_rst():
    _, lines = run_figures.table(ROOT / CONFIG, ROOT / CASE, ROOT)
    text = run_figures.rst(lines).splitlines()
    assert text[0] == text[2] == text[-1]
    starts = [index for index, char in enumerate(text[0]) if char == "=" and (index == 0 or text[0][index - 1] == " ")]
    for line in text[3:-1]:
        for start in starts[1:]:
            assert line[start - 1] == " "


def test_sample_spread():
    samples = run_figures.sample_figures(ROOT / CASE, "macro", "tt")
    assert list(samples) == [1, 2, 3]
    low, high, mean, sigma = run_figures.spread(samples, "gain_2m_db")
    assert (low, high) == (-3.68, -2.45)
    assert mean == pytest.approx(-3.0333, abs=1e-4)
    assert sigma == pytest.approx(0.61744, abs=1e-4)


def test_sample_with_garbled_output_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "spec/macro/tt_sample_2/post.log").write_text("gain_2m_db = \nlock_phase_deg = -89.2\n")
    with pytest.raises(RunError, match="line 1 is not numeric"):
        run_figures.sample_figures(folder, "macro", "tt")


def test_sample_missing_a_figure_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "spec/macro/tt_sample_3/post.log").write_text("lock_phase_deg = -88.9\n")
    samples = run_figures.sample_figures(folder, "macro", "tt")
    with pytest.raises(RunError, match="sample 3 printed no gain_2m_db"):
        run_figures.spread(samples, "gain_2m_db")


def test_one_sample_is_no_spread(tmp_path):
    folder = copy_case(tmp_path)
    for sample in (2, 3):
        shutil.rmtree(folder / f"spec/macro/tt_sample_{sample}")
    with pytest.raises(RunError, match="fewer than two samples"):
        run_figures.sample_figures(folder, "macro", "tt")


def test_command_line_prints_the_spread():
    result = subprocess.run([sys.executable, "doc/run_figures.py", CONFIG, CASE, "--samples", "macro", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "macro.gain_2m_db over 3 samples at tt: -3.68 to -2.45, mean -3.033, sigma 0.6174" in result.stdout


def test_row_whose_run_broke_gives_no_figure():
    report = {"checks": {"spec": {"items": [{"name": "gain", "status": "error", "text": "time-out"}]}}}
    assert run_figures.status_of({"name": "gain", "min": -3.6}, report) == "no figure"
