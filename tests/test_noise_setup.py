# ---------------------------------------------------------------------------
# test_noise_setup.py   .noise set-up against resistor thermal noise
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import pytest

import sweep_measure
from conftest import CASES

KELVIN = 300.15
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
IDEAL_OHM = 10e3
IDEAL_FARAD = 15.9155e-12
RPPD_FARAD = 10e-12


@pytest.fixture(scope="module")
def noise_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not on the path")
    if not os.path.isfile(SPICEINIT):
        pytest.fail(f"{SPICEINIT} is missing")
    folder = tmp_path_factory.mktemp("noise_rc")
    shutil.copy(CASES / "noise_rc.sp", folder)
    shutil.copy(SPICEINIT, folder)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    result = subprocess.run(["ngspice", "-b", "noise_rc.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert not re.search(r"^\s*(error|fatal)", result.stdout, re.IGNORECASE | re.MULTILINE), result.stdout
    found = re.search(r"^rppd_ohm = (\S+)", result.stdout, re.MULTILINE)
    assert found, result.stdout
    return folder, float(found.group(1))


def test_ideal_resistor(noise_run):
    folder, _ = noise_run
    freq, density = sweep_measure.read_spectrum(folder / "noise_ideal.txt", ("frequency", "onoise_spectrum"))
    assert density[0] == pytest.approx(sweep_measure.thermal_density(IDEAL_OHM, KELVIN), rel=0.01)
    expected = sweep_measure.rc_rms(IDEAL_OHM, IDEAL_FARAD, KELVIN, 10e3, 2e6)
    assert sweep_measure.integrated_rms(freq, density, 10e3, 2e6) == pytest.approx(expected, rel=0.01)


def test_rppd_resistor(noise_run):
    # The kit's rppd must show its thermal noise, which KLU and a wrong model both lose.
    folder, resistance = noise_run
    assert 9e3 < resistance < 12e3
    freq, density = sweep_measure.read_spectrum(folder / "noise_rppd.txt", ("frequency", "onoise_spectrum"))
    assert density[0] == pytest.approx(sweep_measure.thermal_density(resistance, KELVIN), rel=0.01)
    expected = sweep_measure.rc_rms(resistance, RPPD_FARAD, KELVIN, 10e3, 1e6)
    assert sweep_measure.integrated_rms(freq, density, 10e3, 1e6) == pytest.approx(expected, rel=0.03)
