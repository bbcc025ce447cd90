# ---------------------------------------------------------------------------
# plot_wake.py   Wake-up picture of one wake bench run
# ---------------------------------------------------------------------------
import argparse
import cmath
import datetime
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure                      # noqa: E402
import wake_post                    # noqa: E402
from measure import MeasureError    # noqa: E402

PICTURE      = ROOT / "doc" / "wake.png"
RECORD       = ROOT / "doc" / "records" / "wake_plot.txt"
VIEW         = "gm_cell, cmfb, clamp and the capacitor arrays extracted, the other blocks schematic"
REFERENCE_HZ = 2.0e6
WINDOW_S     = 1.0e-6       # two reference periods
STEP_S       = 0.25e-6
MIN_TONE_V   = 1e-3

# Canvas in layout units (um), drawn at 4 pixels a unit
WIDTH, HEIGHT = 200.0, 140.0
PIXELS        = 4
LEFT, RIGHT   = 24.0, 192.0
PANELS        = ((78.0, 128.0), (18.0, 66.0))     # vc, then the master phase
TEXT          = 3.0
LAYERS        = {"frame": (1, 0x000000), "grid": (2, 0xc8c8c8), "vc": (3, 0x1f4e9c),
                 "phase": (4, 0xb03020), "mark": (5, 0x6a6a6a), "text": (6, 0x000000)}


# ---------------------------------------------------------------------------
# Run records
# ---------------------------------------------------------------------------
def load(folder):
    folder = Path(folder)
    time, vc, idd = measure.read_table(folder / "wake.txt", ("time", "vc", "idd"))
    lock_time, vref, vlp = measure.read_table(folder / "lock.txt", ("time", "vref", "vlp"))
    events = measure.read_keys(folder / "wake_meta.txt", ("release", "preset_end"))
    if len(lock_time) != len(time) or abs(lock_time[-1] - time[-1]) > 1e-12:
        raise MeasureError("wake.txt and lock.txt cover different grids")
    return {"time": time, "vc": vc, "idd": idd, "vref": vref, "vlp": vlp, **events}


def phase_track(time, vref, vlp, start, window=WINDOW_S, step=STEP_S):
    """Master LP output against the reference at 2 MHz, in degrees from -270 to 90, per window."""
    end = measure.record_end(time)
    centres, phases = [], []
    begin = start
    while begin + window <= end + 1e-12:
        clock = measure.phasor(time, vref, REFERENCE_HZ, begin, window)
        master = measure.phasor(time, vlp, REFERENCE_HZ, begin, window)
        centres.append(begin + window / 2)
        if abs(clock) < MIN_TONE_V or abs(master) < MIN_TONE_V:
            phases.append(math.nan)
        else:
            angle = math.degrees(cmath.phase(master / clock))
            phases.append((angle + 270.0) % 360.0 - 270.0)
        begin += step
    if not centres:
        raise MeasureError(f"no {1e6 * window:g} us window after {1e6 * start:g} us")
    return np.array(centres), np.array(phases)


def bench_figures(folder):
    """The wake post script's figures, or the reason it gives none."""
    try:
        return wake_post.figures(Path(folder)), ""
    except MeasureError as error:
        return {}, str(error)


# ---------------------------------------------------------------------------
# Picture
# ---------------------------------------------------------------------------
class Canvas:
    def __init__(self):
        import klayout.db as db
        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("wake")
        self.layers = {name: self.layout.layer(number, 0) for name, (number, _) in LAYERS.items()}
        self.font = db.TextGenerator.default_generator()

    def line(self, layer, points, width=0.3):
        path = self.db.DPath([self.db.DPoint(x, y) for x, y in points], width)
        self.top.shapes(self.layers[layer]).insert(path)

    def dashed(self, layer, start, stop, dash=2.0, width=0.3):
        (x0, y0), (x1, y1) = start, stop
        length = math.hypot(x1 - x0, y1 - y0)
        for first in np.arange(0.0, length, 2 * dash):
            last = min(first + dash, length)
            self.line(layer, [(x0 + (x1 - x0) * first / length, y0 + (y1 - y0) * first / length),
                              (x0 + (x1 - x0) * last / length, y0 + (y1 - y0) * last / length)], width)

    def text(self, words, x, y, align="left", size=TEXT, layer="text"):
        region = self.font.text(words, self.layout.dbu, size / 0.8)
        box = region.bbox()
        width = box.width() * self.layout.dbu
        shift = {"left": 0.0, "centre": -width / 2, "right": -width}[align]
        move = self.db.Trans(round((x + shift) / self.layout.dbu), round(y / self.layout.dbu))
        self.top.shapes(self.layers[layer]).insert(region.transformed(move))

    def save(self, target):
        import klayout.lay as lay
        view = lay.LayoutView()
        view.show_layout(self.layout, False)
        for name, (number, colour) in LAYERS.items():
            node = lay.LayerPropertiesNode()
            node.source = f"{number}/0"
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = 0
            view.insert_layer(view.end_layers(), node)
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("grid-show-ruler", "false")
        view.max_hier()
        box = self.db.DBox(0, 0, WIDTH, HEIGHT)
        view.save_image_with_options(str(target), round(WIDTH * PIXELS), round(HEIGHT * PIXELS),
                                     0, 2, 0, box, False)


def ticks(low, high, count=5):
    raw = (high - low) / count
    unit = 10 ** math.floor(math.log10(raw))
    spacing = next(step * unit for step in (1, 2, 2.5, 5, 10) if step * unit >= raw)
    first = math.ceil(low / spacing - 1e-9) * spacing
    return [first + index * spacing for index in range(int((high - first) / spacing + 1e-9) + 1)]


def panel(canvas, rows, span, x_range, y_range, layer, label, marks=(), y_ticks=None):
    (bottom, top), (x_low, x_high), (y_low, y_high) = rows, x_range, y_range

    def to_x(value):
        return LEFT + (value - x_low) / (x_high - x_low) * (RIGHT - LEFT)

    def to_y(value):
        return bottom + (min(max(value, y_low), y_high) - y_low) / (y_high - y_low) * (top - bottom)

    # Grid and tick labels
    for value in y_ticks or ticks(y_low, y_high):
        canvas.line("grid", [(LEFT, to_y(value)), (RIGHT, to_y(value))], 0.15)
        canvas.text(f"{value:g}", LEFT - 1.5, to_y(value) - TEXT / 2, "right")
    for value in ticks(x_low, x_high, 9):
        canvas.line("grid", [(to_x(value), bottom), (to_x(value), top)], 0.15)
        canvas.text(f"{value:g}", to_x(value), bottom - TEXT - 1.5, "centre")
    canvas.line("frame", [(LEFT, bottom), (RIGHT, bottom), (RIGHT, top), (LEFT, top), (LEFT, bottom)])
    canvas.text(label, LEFT, top + 2.0)

    # Levels and instants
    for kind, value in marks:
        if kind == "level":
            canvas.dashed("mark", (LEFT, to_y(value)), (RIGHT, to_y(value)))
        else:
            canvas.dashed("mark", (to_x(value), bottom), (to_x(value), top))

    # Trace, broken where it has no value
    x_values, y_values = span
    piece = []
    for x, y in zip(x_values, y_values):
        if math.isfinite(y):
            piece.append((to_x(x), to_y(y)))
            continue
        if len(piece) > 1:
            canvas.line(layer, piece, 0.45)
        piece = []
    if len(piece) > 1:
        canvas.line(layer, piece, 0.45)


def thin(time, signal, count=1500):
    """Every n-th sample plus each stretch's extremes, enough for a 700 pixel trace."""
    size = max(1, len(time) // count)
    usable = len(time) // size * size
    blocks = signal[:usable].reshape(-1, size)
    low, high = blocks.argmin(axis=1), blocks.argmax(axis=1)
    picks = np.sort(np.concatenate([np.arange(0, usable, size) + low, np.arange(0, usable, size) + high]))
    return time[picks], signal[picks]


def draw(record, figures, title, target):
    canvas = Canvas()
    time_us = record["time"] * 1e6
    x_range = (0.0, math.ceil(time_us[-1] / 5) * 5)
    release_us = record["release"] * 1e6

    # Loop capacitor
    vc_high = math.ceil(max(record["vc"].max(), 0.1) * 1.15 / 0.5) * 0.5
    marks = [("time", release_us), ("time", record["preset_end"] * 1e6)]
    if figures:
        marks += [("level", figures["vc_v"] * (1 + wake_post.BAND)), ("level", figures["vc_v"] * (1 - wake_post.BAND)),
                  ("time", release_us + figures["settle_us"])]
    panel(canvas, PANELS[0], thin(time_us, record["vc"]), x_range, (0.0, vc_high), "vc",
          "vc (V), loop capacitor", marks)

    # Master against the reference
    centres, phases = phase_track(record["time"], record["vref"], record["vlp"], record["release"])
    panel(canvas, PANELS[1], (centres * 1e6, phases), x_range, (-180.0, 0.0), "phase",
          "master LP output against the reference at 2 MHz (deg)",
          [("level", measure.QUADRATURE), ("time", release_us)], (-180, -135, -90, -45, 0))

    canvas.text("time (us)", (LEFT + RIGHT) / 2, PANELS[1][0] - 2 * TEXT - 4.0, "centre")
    canvas.text(title, LEFT, HEIGHT - TEXT - 1.0, size=TEXT * 1.1)
    canvas.text("dashed: release, end of preset, 1 % band and settling time", RIGHT, PANELS[0][1] + 2.0,
                "right", size=TEXT * 0.8, layer="mark")
    canvas.save(target)


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
def _shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def record_text(folder, command, commit, figures, reason, picture=PICTURE):
    lines = [f"Generated by doc/plot_wake.py on {datetime.datetime.now(datetime.UTC):%Y-%m-%d}, "
             f"from the run in {folder}.",
             f"Run: {command}, commit {commit} ({VIEW}).",
             f"Picture: {_shown(picture)}, vc and the master phase against time; dashed lines "
             "mark the release, the end of the preset, the 1 % band and the settling time.",
             ""]
    if figures:
        lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    else:
        lines.append(f"No settling time: {reason}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="wake-up picture of one wake bench run")
    parser.add_argument("folder", help="the run folder, with wake.txt, lock.txt and wake_meta.txt")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--picture", type=Path, default=PICTURE)
    parser.add_argument("--record", type=Path, default=RECORD)
    args = parser.parse_args()

    try:
        record = load(args.folder)
        figures, reason = bench_figures(args.folder)
        title = f"Wake bench at tt, commit {args.commit}"
        draw(record, figures, title, args.picture)
    except MeasureError as error:
        print(f"plot_wake.py: {error}", file=sys.stderr)
        sys.exit(1)
    except ImportError as error:
        print(f"plot_wake.py: {error}; run it with the Python that has the klayout module", file=sys.stderr)
        sys.exit(1)

    args.record.parent.mkdir(parents=True, exist_ok=True)
    args.record.write_text(record_text(args.folder, args.command, args.commit, figures, reason, args.picture))
    print(args.picture)
    print(args.record)


if __name__ == "__main__":
    main()
