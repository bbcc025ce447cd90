# ---------------------------------------------------------------------------
# test_model_fit.py   Fit of the gm_cell model on synthetic sweeps
# ---------------------------------------------------------------------------
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import fit
from fit import FitError

ITUNES = [2.5e-6, 3.5e-6, 5e-6, 7e-6, 10e-6, 14e-6]
VDD    = 3.3

# A cell near the extracted one at the typical corner
KNOWN = {
    "beta_mirror": 380e-6, "vt_mirror": 0.62, "r_vb": 30e3, "n_vb": 0.84, "m_vb": -0.03, "c_vb": 90e-15,
    "k_quad": 27e-6, "v_range": 0.5, "tau_out": 1.0e-9, "g_out": 4e-9, "c_out": 18e-15,
    "c_in": 4e-15, "g_cmc": 29e-6, "v_cmc0": 0.92,
    "i_ref": fit.I_REF, "i_tail": fit.I_TAIL, "v_smooth": fit.V_SMOOTH, "vout_cm": fit.VOUT_CM,
}
RECOVERED = ["beta_mirror", "vt_mirror", "r_vb", "n_vb", "c_vb", "k_quad", "v_range", "tau_out",
             "g_out", "c_out", "c_in", "g_cmc", "v_cmc0"]
AC_NAMES = ["i(vop)", "i(von)", "i(vmp)", "i(vmn)"]


# ---------------------------------------------------------------------------
# Synthetic cell
# ---------------------------------------------------------------------------
def tune_vsg(p, itune):
    return p["vt_mirror"] + np.sqrt(2 * fit.MIRROR_RATIO * np.asarray(itune) / p["beta_mirror"])


def write_ac(path, wrdata, frequency, columns):
    parts = []
    for column in columns:
        parts += [np.real(column), np.imag(column)]
    wrdata(path, fit.ac_columns(AC_NAMES), frequency, *parts, digits=12)


def write_cell(folder, wrdata, p=KNOWN, g_scale=1.0, transfer_scale=1.0, offset=0.0):
    """Every sweep file of the cell bench, from the model's own equations."""
    vcmc = np.arange(0.3, 1.5001, 0.01)
    sink = p["g_cmc"] * (vcmc - p["v_cmc0"])
    wrdata(folder / "cell_cm", ["v-sweep", "v(cmc)", "i(vop)", "i(von)"],
           vcmc, vcmc, -sink, -sink, digits=12)

    itune = np.arange(2e-6, 16.0001e-6, 0.25e-6)
    wrdata(folder / "cell_tune", ["i-sweep", "v(vdd)", "v(vtune)"],
           itune, np.full(itune.size, VDD), VDD - tune_vsg(p, itune), digits=12)

    frequency = 20e3 * 10 ** (np.arange(16) / 5)
    omega = 2 * np.pi * frequency
    vid = np.round(np.arange(-1.5, 1.5001, 0.05), 12)
    zero = np.zeros(frequency.size)
    for k, value in enumerate(ITUNES):
        current = fit.mirror_current(p, tune_vsg(p, value))
        i_od = transfer_scale * fit.cell_transfer(p, current, vid) + offset
        wrdata(folder / f"cell_dc_{k}", ["v-sweep", "v(id)", "i(vop)", "i(von)"],
               vid, vid, 0.5 * i_od, -0.5 * i_od, digits=12)
        g = g_scale * fit.cell_g(p, current, frequency)
        y_in = 1j * omega * p["c_in"]
        write_ac(folder / f"cell_acin_{k}", wrdata, frequency,
                 [0.5 * g, -0.5 * g, 0.5 * y_in, -0.5 * y_in])
        y_out = p["g_out"] + 1j * omega * p["c_out"]
        write_ac(folder / f"cell_acout_{k}", wrdata, frequency,
                 [-0.5 * y_out, 0.5 * y_out, zero, zero])
    return folder


@pytest.fixture
def cell(tmp_path, wrdata):
    return write_cell(tmp_path, wrdata)


# ---------------------------------------------------------------------------
# Recovery
# ---------------------------------------------------------------------------
def test_known_cell_recovered(cell):
    p, quality = fit.fit(fit.read_sweeps(cell, ITUNES))
    for name in RECOVERED:
        assert p[name] == pytest.approx(KNOWN[name], rel=0.03), name
    assert p["m_vb"] == pytest.approx(KNOWN["m_vb"], abs=0.003)
    assert quality["fit_rms_pct"] < 0.5
    assert quality["fit_phase_err_deg"] < 0.05
    assert quality["offset_pct"] < 1e-6


def test_model_card_lists_every_parameter(cell):
    p, _ = fit.fit(fit.read_sweeps(cell, ITUNES))
    card = fit.model_card(p)
    assert card.startswith(".model gm_cell_fit gm_cell\n")
    for name in fit.MODEL_PARAMETERS:
        assert f"+ {name:<12} = " in card


# ---------------------------------------------------------------------------
# Faulty data
# ---------------------------------------------------------------------------
def test_ac_gain_doubled_is_flagged(tmp_path, wrdata):
    folder = write_cell(tmp_path, wrdata, g_scale=2.0)
    with pytest.raises(FitError, match="dc slope and G"):
        fit.fit(fit.read_sweeps(folder, ITUNES))


def test_transfer_halved_is_flagged(tmp_path, wrdata):
    folder = write_cell(tmp_path, wrdata, transfer_scale=0.5)
    with pytest.raises(FitError, match="dc slope and G"):
        fit.fit(fit.read_sweeps(folder, ITUNES))


def test_swapped_outputs_are_flagged(tmp_path, wrdata):
    folder = write_cell(tmp_path, wrdata, g_scale=-1.0, transfer_scale=-1.0)
    with pytest.raises(FitError, match="not positive"):
        fit.fit(fit.read_sweeps(folder, ITUNES))


def test_offset_is_reported(tmp_path, wrdata):
    folder = write_cell(tmp_path, wrdata, offset=0.5e-6)
    sweeps = fit.read_sweeps(folder, ITUNES)
    largest = max(np.max(np.abs(current)) for _, current in sweeps["transfer"][:1])
    _, quality = fit.fit(sweeps)
    assert quality["offset_pct"] == pytest.approx(100 * 0.5e-6 / largest, rel=1e-3)


def test_out_of_range_parameter_is_flagged(tmp_path, wrdata):
    wrong = dict(KNOWN, c_vb=5e-12)
    folder = write_cell(tmp_path, wrdata, p=wrong)
    with pytest.raises(FitError, match="c_vb"):
        fit.fit(fit.read_sweeps(folder, ITUNES))


# ---------------------------------------------------------------------------
# Sweep files
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["cell_cm", "cell_tune", "cell_dc_3", "cell_acin_0", "cell_acout_5"])
def test_missing_sweep_raises(cell, name):
    (cell / name).unlink()
    with pytest.raises(FitError, match="missing"):
        fit.read_sweeps(cell, ITUNES)


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def set_word(path, line, index, word):
    lines = path.read_text().splitlines()
    words = lines[line].split()
    words[index] = word
    lines[line] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def test_unreadable_number_raises(cell):
    set_word(cell / "cell_dc_2", 5, 2, "1.2.3e-06")
    with pytest.raises(FitError, match="unreadable"):
        fit.read_sweeps(cell, ITUNES)


def test_nan_raises(cell):
    set_word(cell / "cell_acin_1", 3, 1, "nan")
    with pytest.raises(FitError, match="not finite"):
        fit.read_sweeps(cell, ITUNES)


def test_wrong_columns_raise(cell):
    garble(cell / "cell_acout_2", "i(vmp)", "i(vxx)")
    with pytest.raises(FitError, match="columns"):
        fit.read_sweeps(cell, ITUNES)


def test_short_row_raises(cell):
    path = cell / "cell_tune"
    lines = path.read_text().splitlines()
    lines[4] = " ".join(lines[4].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError):
        fit.read_sweeps(cell, ITUNES)


def test_empty_sweep_raises(cell):
    path = cell / "cell_cm"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(FitError, match="no data"):
        fit.read_sweeps(cell, ITUNES)


def test_fit_command_exits_nonzero_without_sweeps(tmp_path, capsys):
    assert fit.main([str(tmp_path)] + [str(value) for value in ITUNES]) == 1
    assert "missing" in capsys.readouterr().err
