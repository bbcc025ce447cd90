# ---------------------------------------------------------------------------
# overload_post.py   Node recovery after the burst and gain after it
# ---------------------------------------------------------------------------
import numpy as np

import measure
from macro_post import CUTOFF_HZ, MIN_PROBE, REFERENCE_HZ, TONES_HZ, WINDOW_S
from measure import MeasureError

NODES         = ("node1", "node2", "vout")
QUIESCENT_S   = 2.0e-6      # before the burst, four reference periods
BAND_V        = 1.0e-3
MIN_BURST_V   = 0.9         # peak differential at the input
SETTLE_MARGIN = 1.0e-6      # quiet record needed after the last excursion


def recovery_time(time, signal, quiescent, start, stop):
    """Time from start after which |x - quiescent| <= BAND_V up to stop."""
    span_time, values = measure.window(time, signal, start, stop - start)
    excess = np.abs(values - quiescent) - BAND_V
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == len(values) - 1:
        raise MeasureError(f"not back within {1e3 * BAND_V:g} mV by {1e6 * stop:g} us")

    # Band crossing between the last sample outside and the next one
    above, below = excess[last], excess[last + 1]
    step = span_time[1] - span_time[0]
    returned = span_time[last] + step * above / (above - below)
    if stop - returned < SETTLE_MARGIN:
        raise MeasureError(f"back only {1e6 * (stop - returned):.3g} us before {1e6 * stop:g} us, "
                           f"less than {1e6 * SETTLE_MARGIN:g} us")
    return max(returned - start, 0.0)


def figures(folder):
    time, vin, vout, node1, node2 = measure.read_table(
        folder / "overload.txt", ("time", "vin", "vout", "node1", "node2"))
    events = measure.read_keys(folder / "overload_meta.txt",
                               ("burst_start", "burst_end", "probe_start"))
    start, end, probe = events["burst_start"], events["burst_end"], events["probe_start"]
    if not start < end < probe:
        raise MeasureError("overload_meta.txt: burst and probe times are out of order")

    # Burst at the slave input
    burst = np.max(np.abs(measure.window(time, vin, start, end - start)[1]))
    if burst < MIN_BURST_V:
        raise MeasureError(f"overload.txt: the burst reaches only {burst:.3g} V at the input")

    # Recovery of every node
    signals = {"node1": node1, "node2": node2, "vout": vout}
    recovery = {}
    excursion = 0.0
    for name in NODES:
        signal = signals[name]
        quiescent = measure.mean_over(time, signal, start - QUIESCENT_S, QUIESCENT_S)
        excursion = max(excursion, np.max(np.abs(
            measure.window(time, signal, start, end - start)[1] - quiescent)))
        try:
            recovery[name] = recovery_time(time, signal, quiescent, end, probe)
        except MeasureError as error:
            raise MeasureError(f"overload.txt: {name} {error}") from None

    # Locked gain after the burst
    window = measure.record_end(time) - WINDOW_S
    if window < probe:
        raise MeasureError("overload.txt: the probe window starts before the probes")
    drive = {freq: measure.phasor(time, vin, freq, window, WINDOW_S) for freq in TONES_HZ}
    largest = max(abs(value) for value in drive.values())
    for freq in (REFERENCE_HZ, CUTOFF_HZ):
        if not (largest > 0 and abs(drive[freq]) >= MIN_PROBE * largest):
            raise MeasureError(f"overload.txt: vin carries no probe at {freq / 1e6:g} MHz")
    gain = {freq: abs(measure.phasor(time, vout, freq, window, WINDOW_S) / drive[freq])
            for freq in (REFERENCE_HZ, CUTOFF_HZ)}
    if gain[REFERENCE_HZ] == 0:
        raise MeasureError("overload.txt: vout carries nothing at 0.2 MHz")

    return {
        "recover_us":     1e6 * max(recovery.values()),
        "gain_2m_db":     measure.db20(gain[CUTOFF_HZ] / gain[REFERENCE_HZ]),
        "burst_vpk":      burst,
        "excursion_vpk":  excursion,
    }


if __name__ == "__main__":
    measure.run(figures)
