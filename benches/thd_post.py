# ---------------------------------------------------------------------------
# thd_post.py   Harmonic distortion and swing of the 500 kHz tone
# ---------------------------------------------------------------------------
import measure
from measure import MeasureError

TONE_HZ    = 500e3
WINDOW_S   = 4.0e-6
HARMONICS  = range(2, 10)
MIN_TONE_V = 1e-3        # peak at vout


def figures(folder):
    time, vout = measure.read_table(folder / "thd.txt", ("time", "vout"))
    start = measure.record_end(time) - WINDOW_S

    fundamental = abs(measure.phasor(time, vout, TONE_HZ, start, WINDOW_S))
    if fundamental < MIN_TONE_V:
        raise MeasureError(f"thd.txt: vout carries no {TONE_HZ / 1e3:g} kHz tone")
    thd = measure.thd_dbc(time, vout, TONE_HZ, start, WINDOW_S, HARMONICS)

    time, vref, vlp, vc = measure.read_table(folder / "lock.txt", ("time", "vref", "vlp", "vc"))
    start = measure.record_end(time) - WINDOW_S
    phase, _ = measure.locked_window(time, vref, vlp, vc, start, WINDOW_S)

    return {
        "thd_dbc":        thd,
        "vout_mvpp":      2.0 * fundamental * 1e3,
        "lock_phase_deg": phase,
    }


if __name__ == "__main__":
    measure.run(figures)
