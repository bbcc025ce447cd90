# ---------------------------------------------------------------------------
# clock_pause_post.py   Loop-capacitor error and recovery after clock pauses
# ---------------------------------------------------------------------------
import measure
from measure import MeasureError

BEFORE_S = 2.0e-6
BAND     = 0.01
DRIFT    = 0.1        # of the band, between the halves of the window before a pause
PAUSES   = (("first_stop", "first_return"), ("second_stop", "second_return"))


def pause_figures(time, vc, stop, back, end):
    """Largest error and recovery time of vc for one pause, up to end."""
    if not stop < back < end:
        raise MeasureError(f"pause from {stop:.6g} s to {back:.6g} s does not end before {end:.6g} s")

    # vc must be at rest before the pause, or there is nothing to hold.
    start = stop - BEFORE_S
    before = measure.mean_over(time, vc, start, BEFORE_S)
    if not before > 0:
        raise MeasureError(f"pause.txt: vc of {before:.6g} V before the pause at {stop:.6g} s")
    half = BEFORE_S / 2
    drift = measure.mean_over(time, vc, start + half, half) - measure.mean_over(time, vc, start, half)
    if abs(drift) > DRIFT * BAND * before:
        raise MeasureError(f"pause.txt: vc drifts {1e3 * drift:.3g} mV before the pause at "
                           f"{stop:.6g} s")

    after_time, after_vc = measure.window(time, vc, stop, end - stop)
    error = max(abs(after_vc - before)) / before
    recover = measure.settling_time(after_time, after_vc, back, before, BAND)
    return error, recover


def figures(folder):
    (time, vc) = measure.read_table(folder / "pause.txt", ("time", "vc"))
    keys = [key for pair in PAUSES for key in pair]
    events = measure.read_keys(folder / "pause_meta.txt", keys)

    # The master is locked before the first pause and back in quadrature at the end,
    # or the loop has nothing to hold and nothing to return to.
    lock_time, vref, vlp, lock_vc = measure.read_table(folder / "lock.txt",
                                                       ("time", "vref", "vlp", "vc"))
    measure.locked_window(lock_time, vref, vlp, lock_vc, events[PAUSES[0][0]] - BEFORE_S, BEFORE_S)
    final = measure.record_end(lock_time) - BEFORE_S
    phase = measure.lock_phase(lock_time, vref, vlp, final, BEFORE_S)
    measure.check_quadrature(phase, measure.mean_over(lock_time, lock_vc, final, BEFORE_S))

    # Each pause is judged up to the start of the next one.
    ends = [events[stop] for stop, _ in PAUSES[1:]] + [measure.record_end(time)]
    results = [pause_figures(time, vc, events[stop], events[back], end)
               for (stop, back), end in zip(PAUSES, ends)]

    return {
        "error_pct":  100.0 * max(error for error, _ in results),
        "recover_us": 1e6 * max(recover for _, recover in results),
    }


if __name__ == "__main__":
    measure.run(figures)
