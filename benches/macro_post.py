# ---------------------------------------------------------------------------
# macro_post.py   Passband gain and stopband attenuation of the slave
# ---------------------------------------------------------------------------
import measure
from measure import MeasureError

# Probe tones
# The tone sources of macro.sp carry the same list, so change both together.
REFERENCE_HZ = 200e3
CUTOFF_HZ    = 2.0e6
STOPBAND_HZ  = (7e6, 8e6, 9e6, 10e6, 11e6, 12e6, 14e6, 16e6, 20e6, 25e6, 30e6, 35e6, 40e6)
TONES_HZ     = (REFERENCE_HZ, CUTOFF_HZ) + STOPBAND_HZ

WINDOW_S     = 5.0e-6
MIN_PROBE    = 1e-3      # of the largest probe at vin


def figures(folder):
    time, vin, vout = measure.read_table(folder / "macro.txt", ("time", "vin", "vout"))
    start = measure.record_end(time) - WINDOW_S

    # Probes at the slave input
    drive = {freq: measure.phasor(time, vin, freq, start, WINDOW_S) for freq in TONES_HZ}
    largest = max(abs(value) for value in drive.values())
    for freq, value in drive.items():
        if not (largest > 0 and abs(value) >= MIN_PROBE * largest):
            raise MeasureError(f"macro.txt: vin carries no probe at {freq / 1e6:g} MHz")

    # Slave response
    gain = {freq: abs(measure.phasor(time, vout, freq, start, WINDOW_S) / drive[freq])
            for freq in TONES_HZ}
    for freq, value in gain.items():
        if value == 0:
            raise MeasureError(f"macro.txt: vout carries nothing at {freq / 1e6:g} MHz")
    reference = gain[REFERENCE_HZ]
    attenuation = {freq: measure.db20(reference / gain[freq]) for freq in STOPBAND_HZ}
    worst = min(STOPBAND_HZ, key=attenuation.get)

    # Master at lock
    time, vref, vlp, vc = measure.read_table(folder / "lock.txt", ("time", "vref", "vlp", "vc"))
    start = measure.record_end(time) - WINDOW_S
    lag, loop = measure.locked_window(time, vref, vlp, vc, start, WINDOW_S)
    swing = measure.peak_to_peak(time, vref, start, WINDOW_S)

    return {
        "gain_2m_db":      measure.db20(gain[CUTOFF_HZ] / reference),
        "atten_db":        attenuation[worst],
        "atten_worst_mhz": worst / 1e6,
        "gain_200k_db":    measure.db20(reference),
        "lock_phase_deg":  lag,
        "ref_mvpk":        0.5e3 * swing,
        "vc_v":            loop,
    }


if __name__ == "__main__":
    measure.run(figures)
