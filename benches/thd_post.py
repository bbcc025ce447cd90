# ---------------------------------------------------------------------------
# thd_post.py   Harmonic distortion and swing of the 500 kHz tone
# ---------------------------------------------------------------------------
import measure
from measure import MeasureError

TONE_HZ    = 500e3
WINDOW_S   = 10.0e-6
HARMONICS  = range(2, 10)
MIN_TONE_V = 1e-3        # peak at vout


def figures(folder):
    time, vout = measure.read_table(folder / "thd.txt", ("time", "vout"))
    start = measure.record_end(time) - WINDOW_S

    fundamental = abs(measure.phasor(time, vout, TONE_HZ, start, WINDOW_S))
    if fundamental < MIN_TONE_V:
        raise MeasureError(f"thd.txt: vout carries no {TONE_HZ / 1e3:g} kHz tone")

    return {
        "thd_dbc":   measure.thd_dbc(time, vout, TONE_HZ, start, WINDOW_S, HARMONICS),
        "vout_mvpp": 2.0 * fundamental * 1e3,
    }


if __name__ == "__main__":
    measure.run(figures)
