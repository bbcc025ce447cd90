# ---------------------------------------------------------------------------
# sweep_plots.py   Response and THD pictures of the sweep runs
# ---------------------------------------------------------------------------
import math
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import numpy as np

import sweep_measure
from measure import MeasureError

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": (0, 90, 200), "ss_cold": (0, 150, 60), "ff_hot": (210, 60, 0),
           "ideal": (0, 0, 0), "limit": (150, 150, 150)}
WIDTH, HEIGHT = 640, 400
LEFT, RIGHT, TOP, BOTTOM = 70, 20, 44, 50
SCALE = 2                      # pixels per font dot

# ---------------------------------------------------------------------------
# Font
# ---------------------------------------------------------------------------
# 3 x 5 dots, rows from the top
GLYPHS = {
    "0": "### #.# #.# #.# ###", "1": ".#. ##. .#. .#. ###", "2": "### ..# ### #.. ###",
    "3": "### ..# ### ..# ###", "4": "#.# #.# ### ..# ..#", "5": "### #.. ### ..# ###",
    "6": "### #.. ### #.# ###", "7": "### ..# ..# ..# ..#", "8": "### #.# ### #.# ###",
    "9": "### #.# ### ..# ###", "A": ".#. #.# ### #.# #.#", "B": "##. #.# ##. #.# ##.",
    "C": ".## #.. #.. #.. .##", "D": "##. #.# #.# #.# ##.", "E": "### #.. ##. #.. ###",
    "F": "### #.. ##. #.. #..", "G": ".## #.. #.# #.# .##", "H": "#.# #.# ### #.# #.#",
    "I": "### .#. .#. .#. ###", "J": "..# ..# ..# #.# .#.", "K": "#.# #.# ##. #.# #.#",
    "L": "#.. #.. #.. #.. ###", "M": "#.# ### ### #.# #.#", "N": "##. #.# #.# #.# #.#",
    "O": ".#. #.# #.# #.# .#.", "P": "##. #.# ##. #.. #..", "Q": ".#. #.# #.# ##. .##",
    "R": "##. #.# ##. #.# #.#", "S": ".## #.. .#. ..# ##.", "T": "### .#. .#. .#. .#.",
    "U": "#.# #.# #.# #.# ###", "V": "#.# #.# #.# #.# .#.", "W": "#.# #.# ### ### #.#",
    "X": "#.# #.# .#. #.# #.#", "Y": "#.# #.# .#. .#. .#.", "Z": "### ..# .#. #.. ###",
    ".": "... ... ... ... .#.", "-": "... ... ### ... ...", "+": "... .#. ### .#. ...",
    "(": "..# .#. .#. .#. ..#", ")": "#.. .#. .#. .#. #..", "/": "..# ..# .#. #.. #..",
    "_": "... ... ... ... ###", ",": "... ... ... .#. #..", " ": "... ... ... ... ...",
    "%": "#.. ..# .#. #.. ..#", "=": "... ### ... ### ...",
}


class Canvas:
    def __init__(self, width=WIDTH, height=HEIGHT):
        self.pixels = np.full((height, width, 3), 255, dtype=np.uint8)

    def dot(self, x, y, colour, size=1):
        height, width, _ = self.pixels.shape
        x, y = int(round(x)), int(round(y))
        self.pixels[max(y, 0):max(min(y + size, height), 0), max(x, 0):max(min(x + size, width), 0)] = colour

    def line(self, start, end, colour, size=2, dash=0):
        (x0, y0), (x1, y1) = start, end
        steps = max(int(math.hypot(x1 - x0, y1 - y0)), 1)
        for step in range(steps + 1):
            if dash and (step // dash) % 2:
                continue
            share = step / steps
            self.dot(x0 + share * (x1 - x0), y0 + share * (y1 - y0), colour, size)

    def text(self, x, y, words, colour=(0, 0, 0), anchor="left"):
        width = len(words) * 4 * SCALE
        if anchor == "centre":
            x -= width / 2
        elif anchor == "right":
            x -= width
        for index, letter in enumerate(words.upper()):
            rows = GLYPHS.get(letter, GLYPHS[" "]).split()
            for row, dots in enumerate(rows):
                for column, mark in enumerate(dots):
                    if mark == "#":
                        self.dot(x + (4 * index + column) * SCALE, y + row * SCALE, colour, SCALE)

    def png(self, path):
        height, width, _ = self.pixels.shape
        raw = b"".join(b"\x00" + self.pixels[row].tobytes() for row in range(height))

        def chunk(kind, data):
            body = kind + data
            return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)

        header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
        Path(path).write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header)
                               + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


# ---------------------------------------------------------------------------
# Axes
# ---------------------------------------------------------------------------
class Plot:
    def __init__(self, x_range, y_range, x_log, title, x_label, y_label):
        self.canvas = Canvas()
        self.x_range, self.y_range, self.x_log = x_range, y_range, x_log
        self.right = WIDTH - RIGHT
        self.bottom = HEIGHT - BOTTOM
        self.canvas.text(WIDTH / 2, 6, title, anchor="centre")
        self.canvas.text((LEFT + self.right) / 2, HEIGHT - 18, x_label, anchor="centre")
        self.canvas.text(8, TOP - 16, y_label)
        self.legend = 0

    def place(self, x, y):
        low, high = self.x_range
        if self.x_log:
            share = (math.log10(x) - math.log10(low)) / (math.log10(high) - math.log10(low))
        else:
            share = (x - low) / (high - low)
        bottom, top = self.y_range
        rise = (y - bottom) / (top - bottom)
        return LEFT + share * (self.right - LEFT), self.bottom - rise * (self.bottom - TOP)

    def grid(self, x_ticks, y_ticks, x_format, y_format):
        grey = (225, 225, 225)
        for x in x_ticks:
            px, _ = self.place(x, self.y_range[0])
            self.canvas.line((px, TOP), (px, self.bottom), grey, 1)
            self.canvas.text(px, self.bottom + 8, x_format(x), anchor="centre")
        for y in y_ticks:
            _, py = self.place(self.x_range[0], y)
            self.canvas.line((LEFT, py), (self.right, py), grey, 1)
            self.canvas.text(LEFT - 6, py - 5, y_format(y), anchor="right")
        for start, end in (((LEFT, TOP), (self.right, TOP)), ((LEFT, self.bottom), (self.right, self.bottom)),
                           ((LEFT, TOP), (LEFT, self.bottom)), ((self.right, TOP), (self.right, self.bottom))):
            self.canvas.line(start, end, (0, 0, 0), 1)

    def series(self, x, y, colour, name, dash=0, marks=False):
        bottom, top = self.y_range
        points = [self.place(a, min(max(b, bottom), top)) for a, b in zip(x, y)]
        for start, end in zip(points[:-1], points[1:]):
            self.canvas.line(start, end, colour, 2, dash)
        if marks:
            for px, py in points:
                self.canvas.dot(px - 3, py - 3, colour, 7)
        self.canvas.text(self.right - 8, TOP + 8 + 16 * self.legend, name, colour, anchor="right")
        self.legend += 1


# ---------------------------------------------------------------------------
# Pictures
# ---------------------------------------------------------------------------
def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError("git describe failed")
    return result.stdout.strip()


def response_picture(runs, target):
    plot = Plot((10e3, 100e6), (-70, 10), True, "SLAVE RESPONSE AT HELD TUNING AGAINST THE IDEAL",
                "FREQUENCY (HZ)", "GAIN REL. 200 KHZ (DB)")
    plot.grid([10 ** power for power in range(4, 9)], range(-70, 11, 10),
              lambda x: {4: "10K", 5: "100K", 6: "1M", 7: "10M", 8: "100M"}[round(math.log10(x))], str)
    freq = np.logspace(4, 8, 801)
    plot.series(freq, sweep_measure.ideal_db(freq), COLOURS["ideal"], "ideal", dash=6)
    for corner in CORNERS:
        path = runs / "spec" / "sweep_response" / corner / "response" / "response.txt"
        freq, magnitude = sweep_measure.read_spectrum(path, ("frequency", "magnitude"))
        reference = sweep_measure.log_interpolate(freq, magnitude, sweep_measure.REFERENCE_HZ)
        plot.series(freq, 20 * np.log10(magnitude / reference), COLOURS[corner], corner)
    plot.canvas.png(target)


def thd_picture(runs, target):
    plot = Plot((0, 450), (-100, -20), False, "THD AT 500 KHZ AGAINST OUTPUT SWING",
                "OUTPUT (MVPP DIFFERENTIAL)", "THD (DBC)")
    plot.grid(range(0, 451, 50), range(-100, -19, 10), str, str)
    plot.series([0, 450], [-38, -38], COLOURS["limit"], "row limit -38 dBc", dash=6)
    for corner in CORNERS:
        path = runs / "spec" / "sweep_thd" / corner / "thd_points.txt"
        try:
            rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
            table = np.array(rows, dtype=float)
        except (OSError, ValueError) as error:
            raise MeasureError(f"{path}: cannot be read ({error})") from None
        if table.ndim != 2 or table.shape[1] != 4:
            raise MeasureError(f"{path}: not four columns")
        points = table[np.isclose(table[:, 0], 500e3)]
        if len(points) < 2:
            raise MeasureError(f"{path}: fewer than two 500 kHz points")
        points = points[np.argsort(points[:, 2])]
        plot.series(points[:, 2], points[:, 3], COLOURS[corner], corner, marks=True)
    plot.canvas.png(target)


def main(argv):
    if len(argv) != 4 or argv[2] not in ("model", "transistor"):
        print("usage: sweep_plots.py RUNS model|transistor DOC", file=sys.stderr)
        return 2
    runs, cells, doc = Path(argv[1]), argv[2], Path(argv[3])
    suffix = "_transistor" if cells == "transistor" else ""
    try:
        revision = commit()
        for name, draw, run in (("response", response_picture, "sweep_response"),
                                ("thd_amplitude", thd_picture, "sweep_thd")):
            target = doc / f"{name}.png"
            folder = runs / f"{run}_{cells}"
            draw(folder, target)
            line = (f"\nPicture {target} drawn by benches/sweep_plots.py from {folder} "
                    f"(corners {', '.join(CORNERS)}, {cells} cells), commit {revision}.\n")
            with open(doc / "records" / f"{run}{suffix}.txt", "a") as stream:
                stream.write(line)
            print(line.strip())
    except MeasureError as error:
        print(f"sweep_plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
