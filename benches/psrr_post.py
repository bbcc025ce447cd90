# ---------------------------------------------------------------------------
# psrr_post.py   Supply ripple rejection at the differential output
# ---------------------------------------------------------------------------
import measure
from measure import MeasureError

TONE_HZ      = 1e6
PROBE_HZ     = 750e3
WINDOW_S     = 4.0e-6
MIN_RIPPLE_V = 1e-3      # peak at the supply pin
MIN_PROBE_V  = 1e-3      # peak at vin
PASSBAND_DB  = 3.0       # probe gain about 0 dB


def figures(folder):
    time, vsupply, vin, vout = measure.read_table(folder / "psrr.txt",
                                                  ("time", "vsupply", "vin", "vout"))
    start = measure.record_end(time) - WINDOW_S

    ripple = abs(measure.phasor(time, vsupply, TONE_HZ, start, WINDOW_S))
    if ripple < MIN_RIPPLE_V:
        raise MeasureError(f"psrr.txt: vsupply carries no {TONE_HZ / 1e6:g} MHz ripple")
    output = abs(measure.phasor(time, vout, TONE_HZ, start, WINDOW_S))

    # A latched or dead slave shows a large rejection, so the figure counts only
    # while the slave passes the in-band probe and the master is locked.
    drive = abs(measure.phasor(time, vin, PROBE_HZ, start, WINDOW_S))
    if drive < MIN_PROBE_V:
        raise MeasureError(f"psrr.txt: vin carries no {PROBE_HZ / 1e3:g} kHz probe")
    probe_db = measure.db20(abs(measure.phasor(time, vout, PROBE_HZ, start, WINDOW_S)) / drive)
    if abs(probe_db) > PASSBAND_DB:
        raise MeasureError(f"psrr.txt: the slave passes the {PROBE_HZ / 1e3:g} kHz probe at "
                           f"{probe_db:.3g} dB, not within {PASSBAND_DB:g} dB of 0 dB")

    time, vref, vlp, vc = measure.read_table(folder / "lock.txt", ("time", "vref", "vlp", "vc"))
    start = measure.record_end(time) - WINDOW_S
    phase, loop = measure.locked_window(time, vref, vlp, vc, start, WINDOW_S)

    return {
        "rejection_db":   measure.db20(ripple / output),
        "probe_gain_db":  probe_db,
        "lock_phase_deg": phase,
        "vc_v":           loop,
    }


if __name__ == "__main__":
    measure.run(figures)
