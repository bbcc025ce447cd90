# ---------------------------------------------------------------------------
# wake_post.py   Loop settling and supply current after power-down release
# ---------------------------------------------------------------------------
import measure
from measure import MeasureError

FINAL_S       = 2.0e-6
BAND          = 0.01
DRIFT         = 0.1        # of the band, between the halves of the final window


def lock_phase(folder):
    """Master LP output against the reference over the final window, in degrees."""
    time, vref, vlp = measure.read_table(folder / "lock.txt", ("time", "vref", "vlp"))
    start = measure.record_end(time) - FINAL_S
    return measure.lock_phase(time, vref, vlp, start, FINAL_S)


def figures(folder):
    time, vc, idd = measure.read_table(folder / "wake.txt", ("time", "vc", "idd"))
    events = measure.read_keys(folder / "wake_meta.txt", ("release", "preset_end"))
    start = measure.record_end(time) - FINAL_S

    final = measure.mean_over(time, vc, start, FINAL_S)
    if not final > 0:
        raise MeasureError(f"wake.txt: final vc of {final:.6g} V is not positive")

    # A settling time counts only with the master in quadrature.
    phase = lock_phase(folder)
    measure.check_quadrature(phase, final)

    # A record cut short takes its final value from a moving vc and reports early settling.
    # vc must therefore hold still across the final window.
    half = FINAL_S / 2
    drift = measure.mean_over(time, vc, start + half, half) - measure.mean_over(time, vc, start, half)
    if abs(drift) > DRIFT * BAND * final:
        raise MeasureError(f"wake.txt: vc drifts {1e3 * drift:.3g} mV across the final "
                           f"{1e6 * FINAL_S:g} us")

    settle = measure.settling_time(time, vc, events["release"], final, BAND)
    preset = measure.value_before(time, vc, events["preset_end"])
    ripple = measure.peak_to_peak(time, vc, start, FINAL_S)

    # A negative mean would meet the current limit, so it means a sign error in the bench.
    current = measure.mean_over(time, idd, start, FINAL_S)
    if not current > 0:
        raise MeasureError(f"wake.txt: idd of {current:.6g} A does not flow into the macro")

    return {
        "settle_us":      settle * 1e6,
        "preset_err_pct": 100.0 * (preset - final) / final,
        "ripple_pct":     100.0 * ripple / final,
        "idd_ma":         current * 1e3,
        "vc_v":           final,
        "lock_phase_deg": phase,
    }


if __name__ == "__main__":
    measure.run(figures)
