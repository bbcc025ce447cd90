# Tests of layout/merge_fingers.py on a made-up extracted cell
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers" / "extracted.spice"


def devices(lines):
    found = {}
    for line in lines:
        device = merge_fingers.parse_device(line)
        if device:
            name, d, g, s, b, model, params = device
            found[name] = (d, g, s, b, model, {k: merge_fingers.value(v) for k, v in params.items()
                                               if k != "l" and k != "pre_layout"}, params["l"])
    return found


def test_fingers_merge_with_their_areas():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines()))
    d, g, s, b, model, params, length = merged["X0"]
    assert (d, g, s, b, model, length) == ("vdd", "g", "a", "vdd", "sg13_hv_pmos", "0.5u")
    # X1 has its drain on a, which is X0's source: its ad adds to as.
    assert params["w"] == pytest.approx(4e-6)
    assert params["ng"] == 2
    assert params["ad"] == pytest.approx(1e-12 + 1e-12)
    assert params["as"] == pytest.approx(2e-12 + 3e-12)
    assert params["ps"] == pytest.approx(6e-6 + 8e-6)
    assert params["pd"] == pytest.approx(4e-6 + 4e-6)


def test_dummy_dropped_and_other_lengths_kept():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines()))
    assert sorted(merged) == ["X0", "X3", "X4"]
    assert merged["X3"][6] == "1u" and merged["X4"][6] == "2u"


def test_other_lines_kept_in_place():
    lines = merge_fingers.merge(CASE.read_text().splitlines())
    assert lines[3].startswith(".subckt pair")
    assert "Cw0 a b 1.5e-15" in lines
    assert lines[-1] == ".ends"


def test_broken_device_line_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X9 a g b vss sg13_hv_nmos w=1u l=1u ad=1p as=1p pd=4u"])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X9 a g b vss sg13_hv_nmos w=1x l=1u ad=1p as=1p pd=4u ps=4u"])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X9 a g b vss sg13_hv_nmos w=1u l=1u ad=1p as=1p pd=4u pd=4u ps=4u"])


def test_command_fails_without_devices(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt none a\nCw0 a 0 1f\n.ends\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(empty),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no MOS device" in result.stderr
    assert not (tmp_path / "out.spice").exists()
