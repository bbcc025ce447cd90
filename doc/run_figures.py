# ---------------------------------------------------------------------------
# run_figures.py   Row figures of a sign-off run, by corner
# ---------------------------------------------------------------------------
import argparse
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
DIGITS  = 4

# A models configuration says this of every row whose bench holds an undrawn block, so the
# view is stated beside the table and the words are left out of the status.
ON_SCHEMATIC = " on the schematic"


class RunError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RunError(f"{path}: cannot be read ({error.strerror})") from None


def _number(path, number, field):
    try:
        value = float(field)
    except ValueError:
        raise RunError(f"{path}: line {number} is not numeric") from None
    if not math.isfinite(value):
        raise RunError(f"{path}: line {number} holds a value that is not finite")
    return value


def rows_of(config, root, seen=None):
    """The [[spec]] rows of the files a configuration includes, then its own."""
    seen = set() if seen is None else seen
    path = Path(config)
    if path in seen:
        return []
    seen.add(path)
    try:
        data = tomllib.loads(_read(path))
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None
    includes = data.get("include", [])
    found = []
    for name in [includes] if isinstance(includes, str) else includes:
        found.extend(rows_of(Path(root) / name, root, seen))
    found.extend(data.get("spec", []))
    for row in found:
        if "name" not in row or not ("min" in row or "max" in row):
            raise RunError(f"{path}: row {row.get('name', '?')} has no name or no limit")
    return found


def read_values(path):
    """values.csv as {row: [(where, value)]}."""
    text = _read(path).splitlines()
    table = list(csv.reader(text))
    if not table or table[0][:3] != ["row", "where", "value"]:
        raise RunError(f"{path}: header is not row, where, value")
    values = {}
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) < 3:
            raise RunError(f"{path}: line {number} holds {len(fields)} fields")
        values.setdefault(fields[0], []).append((fields[1], _number(path, number, fields[2])))
    return values


def read_report(path):
    try:
        report = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: {error}") from None
    if "verdict" not in report or "spec" not in report.get("checks", {}):
        raise RunError(f"{path}: no verdict or no spec check")
    return report


def read_printed(path):
    """The 'name = number' lines of a bench's post output."""
    found = {}
    for number, line in enumerate(_read(path).splitlines(), start=1):
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split("=")]
        if len(fields) != 2 or not fields[0]:
            raise RunError(f"{path}: line {number} is not 'name = number'")
        found[fields[0]] = _number(path, number, fields[1])
    if not found:
        raise RunError(f"{path}: no figure")
    return found


def sample_figures(folder, bench, corner):
    """{sample: figures} of every mismatch sample of one bench at one corner."""
    runs = Path(folder) / "spec" / bench
    found = {}
    for path in sorted(runs.glob(f"{corner}_sample_*")):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name)
        if match:
            found[int(match[1])] = read_printed(path / "post.log")
    if len(found) < 2:
        raise RunError(f"{runs}: fewer than two samples at {corner}")
    return dict(sorted(found.items()))


def spread(samples, name):
    values = []
    for sample, figures in samples.items():
        if name not in figures:
            raise RunError(f"sample {sample} printed no {name}")
        values.append(figures[name])
    return min(values), max(values), statistics.fmean(values), statistics.stdev(values)


# ---------------------------------------------------------------------------
# Figures and verdicts
# ---------------------------------------------------------------------------
def margin(row, value):
    bars = [value - row["min"]] if "min" in row else []
    bars += [row["max"] - value] if "max" in row else []
    return min(bars)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def number(value):
    return f"{value:.{DIGITS}g}"


def at_corner(row, values, corner):
    """The figure of a row at one corner: its value, the worst sample, or a statistic's range."""
    own = [(where, value) for where, value in values
           if where == corner or where.startswith(corner + " ") or where.startswith(corner + ",")]
    if not own:
        return ""
    if row.get("statistic", "worst") != "worst":
        numbers = sorted(value for _, value in own)
        return " to ".join(number(value) for value in numbers) if len(numbers) > 1 else number(numbers[0])
    return number(min((value for _, value in own), key=lambda value: margin(row, value)))


def status_of(row, report):
    spec = report["checks"]["spec"]
    if row.get("stretch"):
        prefix = f"stretch row {row['name']}, "
        for note in spec.get("notes", []):
            if note.startswith(prefix):
                return note[len(prefix):].split(":")[0].removesuffix(ON_SCHEMATIC) + " (stretch)"
        return "not judged"
    items = [item for item in spec.get("items", []) if item.get("name") == row["name"]]
    if not items:
        return "not judged"
    if any(item["status"] == "error" for item in items):
        word = "no figure"
    elif all(item["status"] == "pass" for item in items):
        return "met"
    else:
        word = "missed"
    return word + ", pending" * any("pending" in item for item in items)


def table(config, folder, root="."):
    folder = Path(folder)
    report = read_report(folder / "report.json")
    values = read_values(folder / "spec" / "values.csv")
    lines = []
    rows = rows_of(config, root)
    if not rows:
        raise RunError(f"{config}: no [[spec]] row")
    for row in rows:
        mine = values.get(row["name"], [])
        named = row.get("corners") or (["tt"] if row.get("samples") else CORNERS)
        cells = [at_corner(row, mine, corner) or ("no figure" if corner in named else "n/a")
                 for corner in CORNERS]
        status = status_of(row, report)
        if not mine and status.startswith("missed"):
            status = "no figure" + status.removeprefix("missed")
        lines.append([row["name"], limit_text(row), *cells, row.get("unit", ""), status])
    return report["verdict"], lines


def rst(lines):
    header = ["Row", "Limit", *CORNERS, "Unit", "Status"]
    widths = [max(len(line[column]) for line in [header, *lines]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    head = "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip()
    return "\n".join([rule, head, rule, *body, rule])


def main():
    parser = argparse.ArgumentParser(description="row figures of a sign-off run, by corner")
    parser.add_argument("config", help="the configuration that the run judged")
    parser.add_argument("folder", help="the run's output folder, with report.json and spec/values.csv")
    parser.add_argument("--samples", nargs=2, metavar=("BENCH", "CORNER"),
                        help="also the spread of every figure over the mismatch samples of one bench")
    args = parser.parse_args()
    try:
        verdict, lines = table(args.config, args.folder)
        samples = sample_figures(args.folder, *args.samples) if args.samples else {}
        names = list(next(iter(samples.values()))) if samples else []
        spreads = {name: spread(samples, name) for name in names}
    except RunError as error:
        print(f"run_figures.py: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"verdict {verdict}")
    print(rst(lines))
    for name, (low, high, mean, sigma) in spreads.items():
        print(f"{args.samples[0]}.{name} over {len(samples)} samples at {args.samples[1]}: "
              f"{number(low)} to {number(high)}, mean {number(mean)}, sigma {number(sigma)}")


if __name__ == "__main__":
    main()
