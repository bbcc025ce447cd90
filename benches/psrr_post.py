# ---------------------------------------------------------------------------
# psrr_post.py   Supply ripple rejection at the differential output
# ---------------------------------------------------------------------------
import measure
from measure import MeasureError

TONE_HZ      = 1e6
WINDOW_S     = 10.0e-6
MIN_RIPPLE_V = 1e-3      # peak at the supply pin


def figures(folder):
    time, vdd, vout = measure.read_table(folder / "psrr.txt", ("time", "vdd", "vout"))
    start = measure.record_end(time) - WINDOW_S

    ripple = abs(measure.phasor(time, vdd, TONE_HZ, start, WINDOW_S))
    if ripple < MIN_RIPPLE_V:
        raise MeasureError(f"psrr.txt: vdd carries no {TONE_HZ / 1e6:g} MHz ripple")
    output = abs(measure.phasor(time, vout, TONE_HZ, start, WINDOW_S))

    return {"rejection_db": measure.db20(ripple / output)}


if __name__ == "__main__":
    measure.run(figures)
