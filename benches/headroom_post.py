# ---------------------------------------------------------------------------
# headroom_post.py   Smallest saturation margin of the cell under test
# ---------------------------------------------------------------------------
import math

import measure
from measure import MeasureError

POINTS       = 9              # vid and vod each at 0 and +/-0.2 V
CELL_PREFIX  = "n.xdut."
OFF_CURRENT  = 1e-9           # A, dummies and idle devices
# The V_B triode devices run in triode by design.
TRIODE_W     = 1.68e-6
TRIODE_L     = 1.5e-6
ROWS         = ("device", "model", "vds", "vdss", "ids", "l", "w")


def _number(field, where):
    try:
        value = float(field)
    except ValueError:
        raise MeasureError(f"{where}: '{field}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: '{field}' is not finite")
    return value


def _blocks(text):
    """Yield (point, {row: fields}) for each device block of show output."""
    point = None
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "point":
            point = " ".join(fields[1:])
            continue
        if fields[0] in ROWS:
            rows[fields[0]] = (fields[1:], number)
            if fields[0] == "w":
                yield point, rows
                rows = {}


def devices(text):
    """Return (point, name, vds, vdss, ids, w, l) of every MOS of the cell under test."""
    found = []
    points = set()
    for point, rows in _blocks(text):
        if "device" not in rows:
            raise MeasureError("show_op.txt: device block without its names")
        names, line = rows["device"]
        if not any(name.startswith(CELL_PREFIX) for name in names):
            continue
        if point is None:
            raise MeasureError(f"show_op.txt:{line}: device block before any point")
        for row in ROWS[2:]:
            if row not in rows or len(rows[row][0]) != len(names):
                raise MeasureError(f"show_op.txt:{line}: row {row} does not match the devices")
        for column, name in enumerate(names):
            if not name.startswith(CELL_PREFIX):
                continue
            where = f"show_op.txt:{line}"
            values = [_number(rows[row][0][column], where) for row in ("vds", "vdss", "ids", "w", "l")]
            found.append((point, name, *values))
            points.add(point)
    if len(points) != POINTS:
        raise MeasureError(f"show_op.txt: {len(points)} operating points of the cell, expected {POINTS}")
    return found


def figures(folder):
    text = measure._read_text(folder / "show_op.txt")
    margin = math.inf
    for point, name, vds, vdss, ids, width, length in devices(text):
        if abs(ids) < OFF_CURRENT:
            continue
        if math.isclose(width, TRIODE_W, rel_tol=1e-3) and math.isclose(length, TRIODE_L, rel_tol=1e-3):
            continue
        margin = min(margin, abs(vds) - abs(vdss))
    if not math.isfinite(margin):
        raise MeasureError("show_op.txt: no conducting device of the cell under test")
    return {"sat_margin_v": margin}


if __name__ == "__main__":
    measure.run(figures)
