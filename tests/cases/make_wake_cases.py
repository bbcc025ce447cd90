#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_wake_cases.py   Writes the locked and parked wake records
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

STEP_S      = 20e-9
LENGTH_S    = 14e-6
RELEASE_S   = 1.001e-6
PRESET_S    = 2.0e-6
REFERENCE_HZ = 2.0e6
IDD_A       = 0.78e-3

CASES = {
    # vc from an 80 % preset into 1.0 V with tau = 1 us, master at -89.6 degrees
    "wake_locked": {"final_v": 1.0, "lag_deg": -89.6, "parked": False},
    # vc climbing from the preset into 2.75 V and held there, master at -118.7 degrees
    "wake_parked": {"final_v": 2.75, "lag_deg": -118.7, "parked": True},
}


def write_table(path, names, *columns):
    """Columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    table = np.column_stack(columns)
    header = "".join(f" {name:<15}" for name in names)
    np.savetxt(path, table, fmt="% .8e", delimiter=" ", header=header, comments="")


def loop_voltage(time, final_v, parked):
    preset_v = 0.8
    elapsed = np.clip(time - PRESET_S, 0.0, None)
    if parked:
        rising = np.minimum(preset_v + 0.5e6 * elapsed, final_v)
        return np.where(time < PRESET_S, preset_v, rising)
    settling = final_v * (1 - (1 - preset_v / final_v) * np.exp(-elapsed / 1e-6))
    return np.where(time < PRESET_S, preset_v, settling)


def main():
    root = Path(__file__).resolve().parent
    time = STEP_S * np.arange(round(LENGTH_S / STEP_S) + 1)
    omega = 2 * np.pi * REFERENCE_HZ
    for name, case in CASES.items():
        folder = root / name
        folder.mkdir(exist_ok=True)

        vc = loop_voltage(time, case["final_v"], case["parked"])
        idd = np.full_like(time, IDD_A)
        # Rounding puts the edge samples exactly at the mid level.
        vref = 0.15 * np.sign(np.round(np.sin(omega * time), 9))
        vlp = 0.17 * np.sin(omega * time + np.radians(case["lag_deg"]))

        write_table(folder / "wake.txt", ("time", "vc", "idd"), time, vc, idd)
        write_table(folder / "lock.txt", ("time", "vref", "vlp"), time, vref, vlp)
        (folder / "wake_meta.txt").write_text(f"release {RELEASE_S:.6e}\npreset_end {PRESET_S:.6e}\n")


if __name__ == "__main__":
    main()
