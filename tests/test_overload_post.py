# ---------------------------------------------------------------------------
# test_overload_post.py   Overload post script on synthetic records
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

import macro_post

STEP        = 10e-9
RECORD      = (14e-6, 50e-6)
BURST       = (16e-6, 22e-6)
PROBE_START = 32e-6
PROBE_V     = 10e-3
QUIESCENT   = {"node1": 3e-3, "node2": -2e-3, "vout": 0.5e-3}
COLUMNS     = ("time", "vin", "vout", "node1", "node2")


def fails(result):
    return result.returncode != 0 and result.stderr.strip() != "" and result.stdout.strip() == ""


def node_record(time, quiescent, start_v, back_s):
    """Held at start_v through the burst, then an exponential that is 1 mV off at back_s."""
    end = BURST[1]
    tau = back_s / math.log(abs(start_v) / 1e-3)
    after = np.clip(time - end, 0.0, None)
    return np.where(time < BURST[0], quiescent, quiescent + start_v * np.exp(-after / tau))


def write_overload(folder, wrdata, back_us=(1.2, 0.4, 0.8), signs=(-1, 1, 1), burst_v=1.0,
                   gain_2m_db=-3.0, meta=None):
    time = RECORD[0] + STEP * np.arange(round((RECORD[1] - RECORD[0]) / STEP) + 1)
    in_burst = (time > BURST[0]) & (time < BURST[1])
    vin = np.where(in_burst, burst_v * np.sin(2 * np.pi * 500e3 * (time - BURST[0])), 0.0)

    # Probes and their response
    gain = {freq: 0.5 for freq in macro_post.TONES_HZ}
    gain[macro_post.CUTOFF_HZ] = 0.5 * 10 ** (gain_2m_db / 20)
    vout_probe = np.zeros_like(time)
    for number, freq in enumerate(macro_post.TONES_HZ):
        tone = np.where(time >= PROBE_START, np.cos(2 * np.pi * freq * time + 0.37 * number), 0.0)
        vin += PROBE_V * tone
        vout_probe += gain[freq] * PROBE_V * np.where(
            time >= PROBE_START, np.cos(2 * np.pi * freq * time + 0.37 * number - 0.2), 0.0)

    nodes = {}
    for (name, quiescent), back, sign in zip(QUIESCENT.items(), back_us, signs):
        nodes[name] = node_record(time, quiescent, sign * 0.3, 1e-6 * back)
    vout = nodes["vout"] + vout_probe
    wrdata(folder / "overload.txt", COLUMNS, time, vin, vout, nodes["node1"], nodes["node2"])

    events = {"burst_start": BURST[0], "burst_end": BURST[1], "probe_start": PROBE_START}
    events.update(meta or {})
    (folder / "overload_meta.txt").write_text(
        "".join(f"{name} {value:g}\n" for name, value in events.items()))
    return folder / "overload.txt"


@pytest.mark.parametrize("back_us, signs", [
    ((1.2, 0.4, 0.8), (-1, 1, 1)),
    ((0.4, 1.6, 0.8), (1, -1, 1)),
    ((0.4, 0.8, 0.6), (1, 1, -1)),
])
def test_overload_figures(tmp_path, wrdata, run_post, figures, back_us, signs):
    write_overload(tmp_path, wrdata, back_us=back_us, signs=signs)
    result = figures(run_post("overload_post.py", tmp_path))
    assert set(result) == {"recover_us", "gain_2m_db", "burst_vpk", "excursion_vpk"}
    assert result["recover_us"] == pytest.approx(max(back_us), abs=0.02)
    assert result["gain_2m_db"] == pytest.approx(-3.0, abs=1e-3)
    assert result["burst_vpk"] == pytest.approx(1.0, abs=1e-3)
    assert result["excursion_vpk"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("gain_2m_db", [-2.5, -3.4])
def test_overload_gain(tmp_path, wrdata, run_post, figures, gain_2m_db):
    write_overload(tmp_path, wrdata, gain_2m_db=gain_2m_db)
    result = figures(run_post("overload_post.py", tmp_path))
    assert result["gain_2m_db"] == pytest.approx(gain_2m_db, abs=1e-3)


@pytest.mark.parametrize("options", [
    {"back_us": (1.2, 30.0, 0.8)},             # node 2 never returns
    {"back_us": (1.2, 0.4, 9.5)},              # node 3 returns just before the probes
    {"burst_v": 0.5},
    {"meta": {"burst_end": 40e-6}},
    {"meta": {"probe_start": 46e-6}},
])
def test_overload_rejects_bad_record(tmp_path, wrdata, run_post, options):
    write_overload(tmp_path, wrdata, **options)
    assert fails(run_post("overload_post.py", tmp_path))


def test_overload_rejects_bad_files(tmp_path, wrdata, run_post):
    path = write_overload(tmp_path, wrdata)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1000] + [" 2.4e-05  x  0  0  0"] + lines[1001:]) + "\n")
    assert fails(run_post("overload_post.py", tmp_path))

    path = write_overload(tmp_path, wrdata)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([" time  vin  vout  node2  node1"] + lines[1:]) + "\n")
    assert fails(run_post("overload_post.py", tmp_path))

    write_overload(tmp_path, wrdata)
    (tmp_path / "overload_meta.txt").write_text("burst_start 1.6e-05\nburst_end 2.2e-05\n")
    assert fails(run_post("overload_post.py", tmp_path))

    (tmp_path / "overload_meta.txt").unlink()
    assert fails(run_post("overload_post.py", tmp_path))


def test_overload_rejects_missing_input(tmp_path, run_post):
    assert fails(run_post("overload_post.py", tmp_path))
    assert fails(run_post("overload_post.py", None))
