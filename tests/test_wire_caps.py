# ---------------------------------------------------------------------------
# test_wire_caps.py   Tests of layout/wire_caps.py on a tiny netlist
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import wire_caps  # noqa: E402

CASE = ROOT / "tests" / "cases" / "wire_caps" / "tiny.spice"


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "wire_caps.py"), str(path)],
                          capture_output=True, text=True, timeout=30)


def test_known_capacitances():
    caps = wire_caps.read(CASE.read_text().splitlines())
    assert wire_caps.figures(caps, "outp") == pytest.approx((3.75e-15, 2e-15, 0.5e-15))
    assert wire_caps.figures(caps, "outn") == pytest.approx((2.75e-15, 1.75e-15, 0.0))


def test_table_gives_the_sign_of_the_difference():
    caps = wire_caps.read(CASE.read_text().splitlines())
    rows = wire_caps.table(caps, (("outp", "outn"),)).splitlines()
    assert rows[1].split() == ["outp", "3.75", "2.00", "0.50"]
    assert rows[2].split() == ["outn", "2.75", "1.75", "0.00"]
    assert float(rows[3].split()[2]) == pytest.approx(36.4, abs=0.1)
    swapped = wire_caps.table(caps, (("outn", "outp"),)).splitlines()
    assert float(swapped[3].split()[2]) == pytest.approx(-26.7, abs=0.1)


def test_net_without_capacitor_fails():
    caps = wire_caps.read(CASE.read_text().splitlines())
    with pytest.raises(wire_caps.CapError):
        wire_caps.table(caps, (("outp", "s1"),))


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.spice")
    assert result.returncode != 0
    assert "wire_caps.py" in result.stderr


@pytest.mark.parametrize("text", [
    "",
    ".subckt tiny outp vss\nCw0 outp vss 2f\n",
    ".subckt tiny outp vss\nCw0 outp vss 2x\n.ends\n",
    ".subckt tiny outp vss\nCw0 outp vss\n.ends\n",
    ".subckt tiny outp vss\nX0 outp outp vss vss sg13_hv_nmos w=1u l=1u\n.ends\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""
