# ---------------------------------------------------------------------------
# test_headroom_post.py   Saturation margin from synthetic show output
# ---------------------------------------------------------------------------
import pytest

from test_posts import fails

# name, vds, vdss, ids, l, w
SIGNAL   = ("n.xdut.x5.nsg13_hv_nm", 1.2, 0.30, 4e-6, 3.3e-6, 2.3e-6)
FOLDED   = ("n.xdut.x44.nsg13_hv_p", -0.62, -0.41, 9e-6, 0.5e-6, 6e-6)
TRIODE   = ("n.xdut.x41.nsg13_hv_p", 0.17, 1.05, 1.2e-5, 1.5e-6, 1.68e-6)
DUMMY    = ("n.xdut.x4.nsg13_hv_nmo", 0.0, 0.28, 0.0, 3.3e-6, 2.3e-6)
BIAS     = ("n.xbias.xm41.nsg13_hv", 0.01, 0.30, 2e-6, 4e-6, 1e-6)
POINTS   = [(vid, vod) for vid in ("0", "0.2", "-0.2") for vod in ("0", "0.2", "-0.2")]


def block(devices, header="PSP103VA: A simulator independent device loaded with OSDI"):
    rows = [f" {header}", "     device " + " ".join(f"{d[0]:>21}" for d in devices),
            "      model " + " ".join(f"{'x:sg13g2_hv':>21}" for _ in devices)]
    for index, row in enumerate(("vds", "vdss", "ids", "l", "w"), 1):
        rows.append(f"{row:>11} " + " ".join(f"{d[index]:>21}" for d in devices))
    return "\n".join(rows) + "\n\n"


def show_text(devices, points=POINTS, capacitor=True):
    text = ""
    for vid, vod in points:
        text += f"point vid {vid} vod {vod}\n"
        if capacitor:
            text += block([("c.xdut.cw1", "?????????", "?????????", "?????????", 0, 1e-5)],
                          header="Capacitor: Fixed capacitor")
        text += block(devices)
    return text


def test_headroom_margin(tmp_path, run_post, figures):
    (tmp_path / "show_op.txt").write_text(show_text([SIGNAL, FOLDED, TRIODE, DUMMY, BIAS]))
    result = figures(run_post("headroom_post.py", tmp_path))
    assert result["sat_margin_v"] == pytest.approx(0.21)


@pytest.mark.parametrize("text", [
    show_text([SIGNAL], points=POINTS[:8]),
    show_text([TRIODE, DUMMY]),
    show_text([BIAS]),
    show_text([SIGNAL]).replace("1.2", "1.2x", 1),
    show_text([SIGNAL]).replace("     ids", "     idx"),
    "",
])
def test_headroom_rejects_bad_record(tmp_path, run_post, text):
    (tmp_path / "show_op.txt").write_text(text)
    assert fails(run_post("headroom_post.py", tmp_path))


def test_headroom_needs_its_file(tmp_path, run_post):
    assert fails(run_post("headroom_post.py", tmp_path))
